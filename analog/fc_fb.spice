* fc_fb: gain network, RG and RF = 39 RG from one rppd unit

* Unit rppd W 2u L 116u, about 15.0 kOhm at tt (58 squares); W 2u keeps the ratio's mismatch
* under 0.3 % at 3 sigma. RF is 39 units in series so that the units' own substrate capacitance
* is spread along it and its distributed pole is simulated. Drawn as one row of 40 units with RG
* in the middle and a dummy at each end. The 39 RF lines are typed out by scripts/fc_fb_rf_units.py.
.subckt fc_fb OUTF FB REF VSS
* RG
XRG  FB REF VSS rppd w=2u l=116u
* RF
XRF01 OUTF rf1 VSS rppd w=2u l=116u
XRF02 rf1 rf2 VSS rppd w=2u l=116u
XRF03 rf2 rf3 VSS rppd w=2u l=116u
XRF04 rf3 rf4 VSS rppd w=2u l=116u
XRF05 rf4 rf5 VSS rppd w=2u l=116u
XRF06 rf5 rf6 VSS rppd w=2u l=116u
XRF07 rf6 rf7 VSS rppd w=2u l=116u
XRF08 rf7 rf8 VSS rppd w=2u l=116u
XRF09 rf8 rf9 VSS rppd w=2u l=116u
XRF10 rf9 rf10 VSS rppd w=2u l=116u
XRF11 rf10 rf11 VSS rppd w=2u l=116u
XRF12 rf11 rf12 VSS rppd w=2u l=116u
XRF13 rf12 rf13 VSS rppd w=2u l=116u
XRF14 rf13 rf14 VSS rppd w=2u l=116u
XRF15 rf14 rf15 VSS rppd w=2u l=116u
XRF16 rf15 rf16 VSS rppd w=2u l=116u
XRF17 rf16 rf17 VSS rppd w=2u l=116u
XRF18 rf17 rf18 VSS rppd w=2u l=116u
XRF19 rf18 rf19 VSS rppd w=2u l=116u
XRF20 rf19 rf20 VSS rppd w=2u l=116u
XRF21 rf20 rf21 VSS rppd w=2u l=116u
XRF22 rf21 rf22 VSS rppd w=2u l=116u
XRF23 rf22 rf23 VSS rppd w=2u l=116u
XRF24 rf23 rf24 VSS rppd w=2u l=116u
XRF25 rf24 rf25 VSS rppd w=2u l=116u
XRF26 rf25 rf26 VSS rppd w=2u l=116u
XRF27 rf26 rf27 VSS rppd w=2u l=116u
XRF28 rf27 rf28 VSS rppd w=2u l=116u
XRF29 rf28 rf29 VSS rppd w=2u l=116u
XRF30 rf29 rf30 VSS rppd w=2u l=116u
XRF31 rf30 rf31 VSS rppd w=2u l=116u
XRF32 rf31 rf32 VSS rppd w=2u l=116u
XRF33 rf32 rf33 VSS rppd w=2u l=116u
XRF34 rf33 rf34 VSS rppd w=2u l=116u
XRF35 rf34 rf35 VSS rppd w=2u l=116u
XRF36 rf35 rf36 VSS rppd w=2u l=116u
XRF37 rf36 rf37 VSS rppd w=2u l=116u
XRF38 rf37 rf38 VSS rppd w=2u l=116u
XRF39 rf38 FB VSS rppd w=2u l=116u
.ends fc_fb
