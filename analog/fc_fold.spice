* fc_fold: folded cascode with a demodulator between each active load and its cascodes
* The demodulators sit below the cascodes, so the cascodes, the floating source and the Miller
* caps see baseband while the folding sources' and the mirror's offset and 1/f noise are chopped
* with the pairs'. The cascodes are not chopped: their VGS mismatch times the folding nodes'
* conductance is the static part of the residual offset. VBN is unused here.

.subckt fc_fold VDD VSS DN1 DN2 DP1 DP2 DA DAB DB DBB VBP VCP VCN VBN VABN VABP GP GN CP CN

* ---- PMOS folding sources: about 50 uA, W/L = 50 as 10 PU units, but at L = 4u: four times
* the gate area for the raw offset, and a third of the drain conductance at the top folding
* nodes. The longer L gives about 5 % less current than the PU units at the same VBP.
XMPS1 DN1 VBP VDD VDD sg13_hv_pmos w=200u l=4u ng=10 as=60p ad=50p ps=246u pd=205u
XMPS2 DN2 VBP VDD VDD sg13_hv_pmos w=200u l=4u ng=10 as=60p ad=50p ps=246u pd=205u

* ---- top demodulator, PMOS switches (VSG about 3 V, Ron about 0.65 kOhm, 20 to 33 mV at
* 30 to 50 uA, taken from the sources' headroom); small so their channel charge (about
* 25 fC) stays small at each edge.
XDA1 DN1 DAB CP  VDD sg13_hv_pmos w=8u l=0.4u ng=1 as=4p ad=4p ps=17u pd=17u
XDA2 DN2 DAB CPM VDD sg13_hv_pmos w=8u l=0.4u ng=1 as=4p ad=4p ps=17u pd=17u
XDB1 DN1 DBB CPM VDD sg13_hv_pmos w=8u l=0.4u ng=1 as=4p ad=4p ps=17u pd=17u
XDB2 DN2 DBB CP  VDD sg13_hv_pmos w=8u l=0.4u ng=1 as=4p ad=4p ps=17u pd=17u

* ---- PMOS cascodes: 15 PC units (W=20u L=2u each): at 30 to 50 uA their VSG stays below
* the unit's at 5 uA, so the sources keep the recipe's 0.3 V less the switch drop even at
* the 50 uA of the low common-mode end. The cascodes are not chopped: a VSG mismatch moves
* CP against CPM, and the folding nodes' conductance turns that into offset, so they get four
* times the first cut's gate area (half the mismatch).
XMPC  GP  VCP CP  VDD sg13_hv_pmos w=300u l=2u ng=20 as=82.5p ad=75p ps=341u pd=310u
XMPCM GPM VCP CPM VDD sg13_hv_pmos w=300u l=2u ng=20 as=82.5p ad=75p ps=341u pd=310u

* ---- floating current source in the mirror branch: the same devices as fc_out's class-AB
* control (MPAB W=12u L=1u, MNAB W=6u L=1u), so both branches carry the same stack.
XMPABM GNM VABP GPM VDD sg13_hv_pmos w=12u l=1u ng=2 as=6p ad=3p ps=26u pd=13u
XMNABM GPM VABN GNM VSS sg13_hv_nmos w=6u l=1u ng=2 as=3p ad=1.5p ps=14u pd=7u

* ---- NMOS cascodes: W/L = 60 as 15 NC units (W=8u L=2u each) for 30 to 70 uA, but at L = 4u.
* Their VGS mismatch was the largest part of the residual offset (CN against CNM, times the
* mirror's drain conductance), so they have 16 times the first cut's gate area. L = 4u also
* halves their drain conductance, which matters near the low end of the common mode, where the
* output and mirror branches part by about 80 mV at GN and GNM. The held static term at 0.2 V
* drops from -13.7 to -7.2 uV (tt, nominal). VCN's replica stays an NC unit at L = 2u, which
* leaves the mirror's drain 7 mV higher.
XMNC  GN  VCN CN  VSS sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u
XMNCM GNM VCN CNM VSS sg13_hv_nmos w=240u l=4u ng=12 as=70p ad=60p ps=287u pd=246u

* ---- bottom demodulator, NMOS switches (VGS about 3 V, Ron about 0.3 kOhm)
XDA3 DP1 DA CN  VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XDA4 DP2 DA CNM VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XDB3 DP1 DB CNM VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u
XDB4 DP2 DB CN  VSS sg13_hv_nmos w=3u l=0.45u ng=1 as=1.5p ad=1.5p ps=7u pd=7u

* ---- NMOS mirror (active load): W/L = 20 at L = 4u for 30 to 70 uA (50 uA at mid common
* mode), gates at the mirror branch's cascode drain GNM. The HV NMOS has a poor output
* resistance 0.1 to 0.2 V above saturation, and the mirror's drain conductance sets the
* bottom folding nodes' conductance: L = 4u halves it against L = 2u and gives 2.7 times the
* gate area. The lower gm also lowers its share of the raw offset and of the noise.
XMNM1 DP1 GNM VSS VSS sg13_hv_nmos w=80u l=4u ng=8 as=25p ad=20p ps=105u pd=84u
XMNM2 DP2 GNM VSS VSS sg13_hv_nmos w=80u l=4u ng=8 as=25p ad=20p ps=105u pd=84u

.ends fc_fold
