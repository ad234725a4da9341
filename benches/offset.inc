* The offset run, shared by the offset bench, its equal-source-resistance twin and the notch
* bench: EN high, OUTF tied to OUT, V(OUT), V(OUTN), V(VCM) and PHA written for benches/chopavg.py.
* The bench sets the run's length t_stop and its longest time step t_max.
Ven  en_s  0 {vdl}
Vtie outf out 0
.csparam gb_deck = {gb}
.csparam t_stop_deck = {t_stop}
.csparam t_max_deck = {t_max}
.save v(out) v(outn) v(vcm) v(xdut.xamp.pha)
.control
set wr_singlescale
set wr_vecnames
echo "gb = $&gb_deck"
tran $&t_max_deck $&t_stop_deck uic
let pha = v(xdut.xamp.pha)
wrdata offset.dat v(out) v(outn) v(vcm) pha
.endc
