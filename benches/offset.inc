* The offset run, shared by the offset bench and its equal-source-resistance twin: EN high,
* OUTF tied to OUT, 34 us, and V(OUT), V(VCM) and PHA written for benches/chopavg.py.
Ven  en_s  0 {vdl}
Vtie outf out 0
.csparam gb_deck = {gb}
.save v(out) v(vcm) v(xdut.xamp.pha)
.control
set wr_singlescale
set wr_vecnames
echo "gb = $&gb_deck"
tran 5n 34u uic
let pha = v(xdut.xamp.pha)
wrdata offset.dat v(out) v(vcm) pha
.endc
