* fc_core: input modulator and complementary rail-to-rail input pairs, the core that is drawn
* The device on INA drains into DN1 and DP1, the one on INB into DN2 and DP2; fc_fold takes
* DN1/DP1 to its output branch in phase A and DN2/DP2 in phase B, so OUT rises with IP - IM in
* both phases.

.subckt fc_core VDD VSS IP IM PHA PHAB PHB PHBB VBN VBP DN1 DN2 DP1 DP2

* ---- modulator: four CMOS transmission gates, all the same size so IP and IM see equal
* switch capacitance. Wp = 2 Wn at equal L balances the NMOS and PMOS channel charge at VDD/2.
* Near either end of the common-mode range only one device of each gate carries channel
* charge, and what each edge leaves at the pins becomes offset through their unequal source
* resistances. We therefore use the kit's least width. Charge times Ron is fixed at one L, so Ron
* rises to 9.3 kOhm at VDD/2 at tt (4.5 to 13 kOhm over the range and corners), and two in series
* add 17.5 nV/rtHz, which the noise rows still hold.
* phase A, straight
XSA1N IP  PHA  INA VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSA1P IP  PHAB INA VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
XSA2N IM  PHA  INB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSA2P IM  PHAB INB VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
* phase B, crossed
XSB1N IP  PHB  INB VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSB1P IP  PHBB INB VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u
XSB2N IM  PHB  INA VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XSB2P IM  PHBB INA VDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.3p ad=0.3p ps=2.2u pd=2.2u

* ---- NMOS pair, conducts from about 1.1 V input common mode up to VDD - 0.2 V.
* 20 uA each at W/L = 40: gm/Id about 15 (moderate, near weak inversion) for low thermal
* noise. 160 um2 of gate each, four times the first cut's 40u x 1u, halves the pair's share
* of the raw offset (3 mV at 3 sigma); L = 2u also halves its drain conductance at the top
* folding nodes, which turns the PMOS cascodes' mismatch into unchopped offset.
XMN1 DN1 INA TN VSS sg13_hv_nmos w=80u l=2u ng=8 as=25p ad=20p ps=105u pd=84u
XMN2 DN2 INB TN VSS sg13_hv_nmos w=80u l=2u ng=8 as=25p ad=20p ps=105u pd=84u
* NMOS tail: 40 uA = 8 NU units in width at L = 2u (mirrors VBN)
XMNT TN  VBN VSS VSS sg13_hv_nmos w=32u l=2u ng=4 as=12p ad=8p ps=51u pd=34u

* ---- PMOS pair, conducts from 0.2 V up to about VDD - 1.1 V. Bulk tied to the tail node
* in its own n-well: no body effect, no body-effect mismatch, lower VSG at the low end.
* 20 uA each at W/L = 80: gm/Id about 12; four times the first cut's gate area, as the NMOS pair.
XMP1 DP1 INA TP TP sg13_hv_pmos w=160u l=2u ng=16 as=45p ad=40p ps=189u pd=168u
XMP2 DP2 INB TP TP sg13_hv_pmos w=160u l=2u ng=16 as=45p ad=40p ps=189u pd=168u
* PMOS tail: 40 uA = 8 PU units in width at L = 2u (mirrors VBP)
XMPT TP  VBP VDD VDD sg13_hv_pmos w=80u l=2u ng=8 as=25p ad=20p ps=105u pd=84u

.ends fc_core
