* fc_ls: level shifters from VDL to VDD and the chop drive, sg13_hv MOS, rppd and cmim
* Every event of a chop edge is keyed on the level shifter's fast falling edge through
* mirror-image paths, so each phase departs from half the period by at most 0.26 ns. The old
* demodulator pair is released only once the new one conducts, through a resistor into its gate
* load, which sets the 0.6 to 0.8 ns overlap at every corner.

.subckt fc_ls VDD VSS VDL PH_L EN_L PHA PHAB PHB PHBB DA DAB DB DBB ENH ENHB
* enable, no latch: a missing VDL leaves EN_L at 0 and so ENH low
XMEN xen EN_L VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; pulls xen down from EN_L at 1.08 V, -40 C, against the weak pull-up
XMENP xen VSS VDD VDD sg13_hv_pmos w=0.3u l=30u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; weak pull-up, about 0.5 uA while enabled, none while disabled
XMEHP ENH xen VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; ENH driver (fc_bias, fc_out gates and wire, about 100 fF)
XMEHN ENH xen VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ENH driver (fc_bias, fc_out gates and wire, about 100 fF)
XMEBP ENHB ENH VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; ENHB driver
XMEBN ENHB ENH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ENHB driver
* ---- level shifter PH_L to VDD: cross-coupled PMOS; MN1 gate-driven by PH_L, MN2 source-driven
* (gate at VDL, source at PH_L), so both chop edges see the same VGS and one device delay.
* n1 is low in phase A, n2 low in phase B; each falls fast (pulled by MN1, MN2) and rises slowly.
XMN1 n1 PH_L VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; pulls n1 low while PH_L is high (phase A)
XMN2 n2 VDL PH_L VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; pulls n2 into PH_L while PH_L is low (phase B); same size and VGS as MN1
XMP1 n1 n2 VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; cross-coupled load, weak: with 0.5u/0.6u MN2 held PH_L at 79 mV through the kit buffer and flipped 180 ns late at sf (-40 C, 3.6 V, VDL 1.08 V)
XMP2 n2 n1 VDD VDD sg13_hv_pmos w=0.3u l=1.5u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; cross-coupled load, mirror of MP1
XMNR n2 ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; while disabled (VDL absent too) holds phase B: n2 low
XMNRD n1 VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; dummy: loads n1 as MNR loads n2
* ---- phase A's request, keyed on n1 falling (B to A): sa1 rises slowly through a long PMOS into
* a cmim (about 4 ns), and is reset at once by n1 rising; three restorers give ra0, then the
* sharp ra1 (high: A requested) and ra1n that set the demodulators.
XA1P sa1 n1 VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow pull-up
XA1N sa1 n1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; reset
XCA1 sa1 VSS cap_cmim w=4.2u l=4.2u   ; 26 fF
XA2P ra0 sa1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restorer of the slow ramp, light load
XA2N ra0 sa1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restorer of the slow ramp, light load
XA3P ra1 ra0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; ra1: sets DAB, starts sa2
XA3N ra1 ra0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ra1: sets DAB, starts sa2
XA6P ra1n ra1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; ra1n: sets DA
XA6N ra1n ra1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ra1n: sets DA
* ---- modulator A: sa2 falls slowly from ra1 (long NMOS into a cmim, about 16 ns) and rises at
* once when n2 falls (A to B); PHA follows it, PHAB is PHA's complement
XA4P sa2 n2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; turns the modulator off at once (n2 falls at A to B)
XA4N sa2 ra1 VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow pull-down: the modulator's turn-on
XCA2 sa2 VSS cap_cmim w=9.4u l=9.4u   ; 133 fF
XPAP PHA sa2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHA driver: two 1u NMOS switch gates and wire, about 60 fF
XPAN PHA sa2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; PHA driver: two 1u NMOS switch gates and wire, about 60 fF
XPABP PHAB PHA VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; PHAB driver: two 2u PMOS switch gates and wire, about 80 fF
XPABN PHAB PHA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHAB driver: two 2u PMOS switch gates and wire, about 80 fF
* ---- demodulator A, NMOS switches' gate DA = NAND(ra1n, DB): set at once when ra1n falls;
* released only once DB is up and ra1n is high, through RDA (5.5 kOhm) into DA's load
XDAS DA ra1n VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; set: two 3u NMOS demodulator gates and wire, about 70 fF
XDAK DA DB VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; keeper: holds DA high between ra1n rising and DB rising
XRDA DA da1 VSS rppd w=0.5u l=10.5u   ; the release's time constant with DA's load: the overlap
XDAX da1 ra1n da2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; release only while A is not requested
XDAD da2 DB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; release only once DB conducts
* ---- demodulator A, PMOS switches' gate DAB = NOR(ra1, DBB): set at once when ra1 rises;
* released only once DBB is down and ra1 is low, through RDAB (3.4 kOhm)
XDABS DAB ra1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u   ; set: two 8u PMOS demodulator gates and wire, about 120 fF
XDABK DAB DBB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; keeper: holds DAB low between ra1 falling and DBB falling
XRDAB dab1 DAB VSS rppd w=0.5u l=6.5u   ; the release's time constant with DAB's load: the overlap
XDABX dab1 ra1 dab2 VDD sg13_hv_pmos w=12u l=0.4u ng=1 as=6p ad=6p ps=25u pd=25u   ; release only while A is not requested; wide, so the resistor sets the time
XDABD dab2 DBB VDD VDD sg13_hv_pmos w=12u l=0.4u ng=1 as=6p ad=6p ps=25u pd=25u   ; release only once DBB conducts; wide, so the resistor sets the time
* ---- phase B: the mirror of phase A (n2 for n1, B for A)
XB1P sb1 n2 VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow pull-up
XB1N sb1 n2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; reset
XCB1 sb1 VSS cap_cmim w=4.2u l=4.2u   ; 26 fF
XB2P rb0 sb1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restorer of the slow ramp, light load
XB2N rb0 sb1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restorer of the slow ramp, light load
XB3P rb1 rb0 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; rb1: sets DBB, starts sb2
XB3N rb1 rb0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; rb1: sets DBB, starts sb2
XB6P rb1n rb1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; rb1n: sets DB
XB6N rb1n rb1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; rb1n: sets DB
XB4P sb2 n1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; turns the modulator off at once (n1 falls at B to A)
XB4N sb2 rb1 VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow pull-down: the modulator's turn-on
XCB2 sb2 VSS cap_cmim w=9.4u l=9.4u   ; 133 fF
XPBP PHB sb2 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHB driver, mirror of PHA
XPBN PHB sb2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; PHB driver, mirror of PHA
XPBBP PHBB PHB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; PHBB driver, mirror of PHAB
XPBBN PHBB PHB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHBB driver, mirror of PHAB
XDBS DB rb1n VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; set, mirror of XDAS
XDBK DB DA VDD VDD sg13_hv_pmos w=0.3u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; keeper, mirror of XDAK
XRDB DB db1 VSS rppd w=0.5u l=10.5u   ; mirror of RDA
XDBX db1 rb1n db2 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; mirror of XDAX
XDBD db2 DA VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; mirror of XDAD
XDBBS DBB rb1 VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u   ; set, mirror of XDABS
XDBBK DBB DAB VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; keeper, mirror of XDABK
XRDBB dbb1 DBB VSS rppd w=0.5u l=6.5u   ; mirror of RDAB
XDBBX dbb1 rb1 dbb2 VDD sg13_hv_pmos w=12u l=0.4u ng=1 as=6p ad=6p ps=25u pd=25u   ; mirror of XDABX
XDBBD dbb2 DAB VDD VDD sg13_hv_pmos w=12u l=0.4u ng=1 as=6p ad=6p ps=25u pd=25u   ; mirror of XDABD
.ends fc_ls
