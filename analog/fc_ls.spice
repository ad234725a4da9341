* fc_ls: level shifters from VDL (1.2 V) to VDD and the non-overlapping chop drive of the
* fatchop channel (fatchop architecture, section "Blocks", leaf fc_ls). sg13_hv MOS and cmim only.
*
* Ports: VDD VSS VDL PH_L EN_L PHA PHAB PHB PHBB DA DAB DB DBB ENH ENHB
*   PH_L, EN_L   from fc_ctrl at VDL; PH_L = 1 is phase A
*   PHA/PHAB     modulator, phase A (NMOS and PMOS gates); PHB/PHBB phase B
*   DA/DAB       demodulators, phase A; DB/DBB phase B
*   ENH/ENHB     enable at VDD levels: ENH = EN_L, and low whenever VDL is absent
* At each chop edge (either direction, through mirror-image paths): the old modulator phase
* turns off at once; about 10 ns later (one delay stage) the demodulators swap with a gap of
* about 1 ns (interlocked NORs); about 20 ns after the edge (two stages) the new modulator phase
* turns on. So the demodulators switch inside the modulator's dead time (design review R2).
* Enable: a ratioed stage with no latch: ENH is high only while EN_L is driven high, so a
* missing VDL (EN_L at 0) gives ENH low; MNR then holds the level shifter in phase B and every
* phase is static in B. It draws about 0.5 uA only while enabled, nothing while disabled.
* Junction areas: single finger as = ad = W * 0.5u, ps = pd = 2 (W + 0.5u).

.subckt fc_ls VDD VSS VDL PH_L EN_L PHA PHAB PHB PHBB DA DAB DB DBB ENH ENHB
* ---- enable: ENH high only while EN_L is driven high (VDL present); no latch, so a missing VDL
* (EN_L at 0) can only give ENH low. The weak pull-up draws current only while enabled.
XMEN xen EN_L VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; pulls xen down from EN_L at 1.08 V, -40 C, against the weak pull-up
XMENP xen VSS VDD VDD sg13_hv_pmos w=0.3u l=30u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; weak pull-up, about 0.5 uA while enabled, none while disabled
XMEHP ENH xen VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; ENH driver (fc_bias, fc_out gates and wire, about 100 fF)
XMEHN ENH xen VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ENH driver (fc_bias, fc_out gates and wire, about 100 fF)
XMEBP ENHB ENH VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; ENHB driver
XMEBN ENHB ENH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ENHB driver
* ---- level shifter PH_L to VDD: cross-coupled PMOS; MN1 gate-driven by PH_L, MN2 source-driven
* (gate at VDL, source at PH_L), so both chop edges see the same VGS and one device delay.
XMN1 n1 PH_L VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; pulls n1 low while PH_L is high (phase A)
XMN2 n2 VDL PH_L VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; pulls n2 into PH_L while PH_L is low (phase B); same size and VGS as MN1
XMP1 n1 n2 VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; cross-coupled load, weak so that MN1 wins at sf, -40 C, VDL 1.08 V
XMP2 n2 n1 VDD VDD sg13_hv_pmos w=0.5u l=0.6u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; cross-coupled load, mirror of MP1
XMNR n2 ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; while disabled (VDL absent too) holds phase B: n2 low
XMNRD n1 VSS VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; dummy: loads n1 as MNR loads n2
* ---- requests: ra high in phase A, rb in phase B; each falls on the fast (pull-down) edge
XMRA0P ran n2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ran = not n2
XMRA0N ran n2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; ran = not n2
XMRA1P ra ran VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; ra follows n2: falls fast when n2 is pulled down (phase B starts)
XMRA1N ra ran VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; ra follows n2: falls fast when n2 is pulled down (phase B starts)
XMRB0P rbn n1 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; rbn = not n1
XMRB0N rbn n1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; rbn = not n1
XMRB1P rb rbn VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; rb follows n1: falls fast when n1 is pulled down (phase A starts)
XMRB1N rb rbn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; rb follows n1: falls fast when n1 is pulled down (phase A starts)
* ---- identical delay chains: d1 (about 10 ns) times the demodulators' swap, d2 (about 20 ns)
* the modulator's turn-on; each stage non-inverting
XDA1AP da1_a ra VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XDA1AN da1_a ra VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XCDA1A da1_a VSS cap_cmim w=5u l=5u   ; 38 fF: with the long devices, about 3 ns
XDA1BP da1_b da1_a VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2: each edge passes one NMOS and one PMOS slow stage, so rise and fall delays match at every corner
XDA1BN da1_b da1_a VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2
XCDA1B da1_b VSS cap_cmim w=5u l=5u   ; 38 fF
XDA1RP da1_c da1_b VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge
XDA1RN da1_c da1_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge
XDA1QP ra1 da1_c VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge, non-inverting stage
XDA1QN ra1 da1_c VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge, non-inverting stage
XDA2AP da2_a ra1 VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XDA2AN da2_a ra1 VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XCDA2A da2_a VSS cap_cmim w=5u l=5u   ; 38 fF: with the long devices, about 3 ns
XDA2BP da2_b da2_a VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2: each edge passes one NMOS and one PMOS slow stage, so rise and fall delays match at every corner
XDA2BN da2_b da2_a VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2
XCDA2B da2_b VSS cap_cmim w=5u l=5u   ; 38 fF
XDA2RP da2_c da2_b VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge
XDA2RN da2_c da2_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge
XDA2QP ra2 da2_c VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge, non-inverting stage
XDA2QN ra2 da2_c VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge, non-inverting stage
XDB1AP db1_a rb VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XDB1AN db1_a rb VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XCDB1A db1_a VSS cap_cmim w=5u l=5u   ; 38 fF: with the long devices, about 3 ns
XDB1BP db1_b db1_a VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2: each edge passes one NMOS and one PMOS slow stage, so rise and fall delays match at every corner
XDB1BN db1_b db1_a VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2
XCDB1B db1_b VSS cap_cmim w=5u l=5u   ; 38 fF
XDB1RP db1_c db1_b VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge
XDB1RN db1_c db1_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge
XDB1QP rb1 db1_c VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge, non-inverting stage
XDB1QN rb1 db1_c VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge, non-inverting stage
XDB2AP db2_a rb1 VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XDB2AN db2_a rb1 VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 1 into a cmim
XCDB2A db2_a VSS cap_cmim w=5u l=5u   ; 38 fF: with the long devices, about 3 ns
XDB2BP db2_b db2_a VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2: each edge passes one NMOS and one PMOS slow stage, so rise and fall delays match at every corner
XDB2BN db2_b db2_a VSS VSS sg13_hv_nmos w=0.3u l=6u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; slow inverter 2
XCDB2B db2_b VSS cap_cmim w=5u l=5u   ; 38 fF
XDB2RP db2_c db2_b VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge
XDB2RN db2_c db2_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge
XDB2QP rb2 db2_c VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; restores the edge, non-inverting stage
XDB2QN rb2 db2_c VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; restores the edge, non-inverting stage
* ---- modulator: on = request and its d2-delayed copy (late), off = request gone (early)
XMNAPA pan ra VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase A gate
XMNAPB pan ra2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase A gate
XMNANA pan ra mna_m VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase A gate
XMNANB mna_m ra2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase A gate
XMPAP PHA pan VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHA driver: two 1u NMOS switch gates and wire, about 60 fF
XMPAN PHA pan VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; PHA driver: two 1u NMOS switch gates and wire, about 60 fF
XMPAB0P pai pan VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; predriver for PHAB: PHAB = pan = not PHA
XMPAB0N pai pan VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; predriver for PHAB: PHAB = pan = not PHA
XMPABP PHAB pai VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; PHAB driver: two 2u PMOS switch gates and wire, about 80 fF
XMPABN PHAB pai VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHAB driver: two 2u PMOS switch gates and wire, about 80 fF
XMNBPA pbn rb VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase B gate, mirror of A
XMNBPB pbn rb2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase B gate, mirror of A
XMNBNA pbn rb mnb_m VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase B gate, mirror of A
XMNBNB mnb_m rb2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; phase B gate, mirror of A
XMPBP PHB pbn VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHB driver, mirror of PHA
XMPBN PHB pbn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; PHB driver, mirror of PHA
XMPBB0P pbi pbn VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u   ; predriver for PHBB: PHBB = pbn = not PHB
XMPBB0N pbi pbn VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; predriver for PHBB: PHBB = pbn = not PHB
XMPBBP PHBB pbi VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; PHBB driver, mirror of PHAB
XMPBBN PHBB pbi VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; PHBB driver, mirror of PHAB
* ---- demodulators: interlocked NOR pair on the d1-delayed requests, gap of about one NOR and
* two inverters (about 1 ns); the swap falls inside the modulator's dead time
XMXAPA mxa_m rb1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; xa = A demodulator request, held off until DB is low
XMXAPB xa DB mxa_m VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; xa = A demodulator request, held off until DB is low
XMXANA xa rb1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; xa = A demodulator request, held off until DB is low
XMXANB xa DB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; xa = A demodulator request, held off until DB is low
XMXBPA mxb_m ra1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; xb = B demodulator request, held off until DA is low
XMXBPB xb DA mxb_m VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; xb = B demodulator request, held off until DA is low
XMXBNA xb ra1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; xb = B demodulator request, held off until DA is low
XMXBNB xb DA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; xb = B demodulator request, held off until DA is low
XMDABP DAB xa VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1 as=4p ad=4p ps=17u pd=17u   ; DAB driver: two 8u PMOS demodulator gates and wire, about 120 fF
XMDABN DAB xa VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; DAB driver: two 8u PMOS demodulator gates and wire, about 120 fF
XMDAP DA DAB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; DA driver: two 3u NMOS demodulator gates and wire, about 70 fF
XMDAN DA DAB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; DA driver: two 3u NMOS demodulator gates and wire, about 70 fF
XMDBBP DBB xb VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1 as=4p ad=4p ps=17u pd=17u   ; DBB driver, mirror of DAB
XMDBBN DBB xb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; DBB driver, mirror of DAB
XMDBP DB DBB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; DB driver, mirror of DA
XMDBN DB DBB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; DB driver, mirror of DA
.ends fc_ls
