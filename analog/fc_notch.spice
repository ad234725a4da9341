* fc_notch: SC notch ripple filter after the chopper, sg13_hv MOS and cmim
* Two banks of two capacitors Cs take turns. While a bank samples, its A capacitor follows OUT
* from the middle of phase B to the middle of phase A (NQ_L low) and its B capacitor from the
* middle of phase A to the middle of phase B (NQ_L high); each opens at a quarter point, away
* from the chop edges. While a bank holds, its two capacitors are joined to OUTN, whose load
* CL takes their mean at k = CL / (2 Cs + CL) a chop period: the chop ripple, odd over a half
* period, leaves the mean of an A and the next B sample. NB_L chooses the bank (low: bank 0
* samples), NS_L low opens both banks and joins OUTN to OUT (tracking).
* The first period after a release primes: all four capacitors join OUTN, which still tracks
* OUT, so none keeps a stale charge that would kick OUT as it first samples. At NB_L's first
* rise the latch "primed" ends it: bank 0 then holds OUT's value at that quarter point, and
* bank 1 samples.
* The decode is mostly in the switches: a sampling path is a series of CMOS switches, one for
* each line it depends on. Each line's level shifter gives its two phases, each falling at once
* and rising slowly through a weak load, so they never overlap: every switch opens before its
* successor closes. Nothing is drawn from VDD but switching charge; ENH low holds each shifter
* low, VDL absent too, and NS_L's low opens both banks and tracks. The device count is kept low
* on purpose: each hv MOS costs every bench of the channel simulation time.

* ---- level shifter VDL to VDD, as fc_ls's: MN1 gate-driven, MN2 source-driven, so both edges
* see the same VGS. P1 is high while IN is high, P0 while IN is low; each falls at once and
* rises through its weak load, about 3 ns to mid supply into its switch gates at tt, so P1 and
* P0 are non-overlapping phases. P1B and P0B are their complements for the switches' PMOS.
.subckt fc_notch_ls VDD VSS VDL IN P1 P1B P0 P0B
XMN1 P0 IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; 4u as fc_ls's, which flips in time at sf with VDL 1.08 V
XMN2 P1 VDL IN VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u   ; same size and VGS as MN1
XMP1 P0 P1 VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; weak load: its slow rise is the non-overlap, longer than NQ_L's and NB_L's skew
XMP2 P1 P0 VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; mirror of MP1
XI1 P1B P1 VDD VSS fc_notch_inv
XI0 P0B P0 VDD VSS fc_notch_inv
.ends fc_notch_ls

* ---- gates at VDD: each drives two to six switch gates of 0.5u to 4u
.subckt fc_notch_inv Y A VDD VSS
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u   ; twice the NMOS: about equal edges
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
.ends fc_notch_inv

* ---- CMOS switches, charge balanced: the PMOS twice the NMOS's width, as the modulator's, so
* their channel charges nearly cancel at mid supply. Sampling, 1u/2u: three in series settle Cs
* in about 50 ns against a window of 2 us. Holding, 0.5u/1u: OUTN is left with CL alone for the
* non-overlap after a bank opens, so what the opening switches inject steps OUTN until the other
* bank closes; the share itself settles in about 0.1 us.
.subckt fc_notch_sw A B G GB VDD VSS
XN A G B VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XP A GB B VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
.ends fc_notch_sw

.subckt fc_notch_swh A B G GB VDD VSS
XN A G B VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XP A GB B VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
.ends fc_notch_swh

* tracking: 2u/4u, so OUTN with its 10 pF follows OUT about 15 ns behind
.subckt fc_notch_swt A B G GB VDD VSS
XN A G B VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XP A GB B VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u
.ends fc_notch_swt

.subckt fc_notch VDD VSS VDL NQ_L NB_L NS_L ENH ENHB OUT OUTN
* lines to VDD, each as two non-overlapping phases: q1 while NQ_L is high (B capacitors), q0
* while low (A capacitors); b1 while NB_L is high (bank 1 samples, bank 0 holds), b0 while low;
* s while NS_L is high
XLQ VDD VSS VDL NQ_L q1 q1b q0 q0b fc_notch_ls
XLB VDD VSS VDL NB_L b1 b1b b0 b0b fc_notch_ls
XLS VDD VSS VDL NS_L s sn sb sbn fc_notch_ls
XRS s ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; while disabled (VDL absent too) holds NS_L's shifter low
XRQ q1 ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; as XRS for NQ_L's shifter: with VDL absent both its NMOS are off
XRB b1 ENHB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u   ; as XRS for NB_L's shifter, so no shifter floats to mid supply
* primed = s and (b1 or primed), set at NB_L's first rise after a release and cleared while
* NS_L is low; its complement trk is the tracking switch's gate. The latch takes b1 restored by
* two inverters (b1r), a sharp edge: b1 itself rises slowly through its weak load, and the latch
* flipping on that ramp stopped ngspice in notch runs (design failure notes, entry 42).
XBR b1r b1b VDD VSS fc_notch_inv
XPR trk b1r primed s VDD VSS fc_notch_oai21
XPI primed trk VDD VSS fc_notch_inv
* bank 0 holds while NB_L is high and while priming: h0 = b1 or (s and trk)
XH0 h0b s trk b1 VDD VSS fc_notch_aoi21
XH0I h0 h0b VDD VSS fc_notch_inv
* bank 1 holds while NB_L is low and NS_L high, once primed or while priming: h1 = s and (b0 or trk)
XH1 h1b b0 trk s VDD VSS fc_notch_oai21
XH1I h1 h1b VDD VSS fc_notch_inv
* sampling: OUT, NS_L's switch, the bank's switch, the capacitor's switch
XSS OUT m s sn VDD VSS fc_notch_sw
XSB0 m n0 b0 b0b VDD VSS fc_notch_sw
XSB1 m n1 b1 b1b VDD VSS fc_notch_sw
XSA0 n0 ca0 q0 q0b VDD VSS fc_notch_sw
XSC0 n0 cb0 q1 q1b VDD VSS fc_notch_sw
XSA1 n1 ca1 q0 q0b VDD VSS fc_notch_sw
XSC1 n1 cb1 q1 q1b VDD VSS fc_notch_sw
* holding
XHA0 OUTN ca0 h0 h0b VDD VSS fc_notch_swh
XHB0 OUTN cb0 h0 h0b VDD VSS fc_notch_swh
XHA1 OUTN ca1 h1 h1b VDD VSS fc_notch_swh
XHB1 OUTN cb1 h1 h1b VDD VSS fc_notch_swh
* tracking
XST OUT OUTN trk primed VDD VSS fc_notch_swt
* capacitors
XCA0 ca0 VSS cap_cmim w=81.6u l=81.6u   ; Cs = 10 pF: k = 1/3 into the ADC's 10 pF, and one Cs on OUT as the direct mode's load
XCB0 cb0 VSS cap_cmim w=81.6u l=81.6u   ; Cs = 10 pF
XCA1 ca1 VSS cap_cmim w=81.6u l=81.6u   ; Cs = 10 pF
XCB1 cb1 VSS cap_cmim w=81.6u l=81.6u   ; Cs = 10 pF
.ends fc_notch

* Y = NOT((A1 or A2) and B1)
.subckt fc_notch_oai21 Y A1 A2 B1 VDD VSS
XPA1 pm A1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; two in series
XPA2 Y A2 pm VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u
XPB1 Y B1 VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 as=1p ad=1p ps=5u pd=5u
XNA1 Y A1 nm VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XNA2 Y A2 nm VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XNB1 nm B1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
.ends fc_notch_oai21

* Y = NOT((A1 and A2) or B1)
.subckt fc_notch_aoi21 Y A1 A2 B1 VDD VSS
XPA1 Y A1 pm VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u
XPA2 Y A2 pm VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u
XPB1 pm B1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=2p ad=2p ps=9u pd=9u   ; in series with either: twice the inverter's width
XNA1 Y A1 nm VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u   ; two in series
XNA2 nm A2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XNB1 Y B1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
.ends fc_notch_aoi21
