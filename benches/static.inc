* The held-phase run, shared by the static bench and the model's bench. One transient holds
* phase A to 16 us, phase B to 32 us, then chops, so the three states share the seed's
* mismatch and one power-up. Each state gets 11.5 us (about ten closed-loop time constants) before
* it is averaged. The bridge's nodes and the network's tap are written too, for the bias currents.
* The deck sets notch before this file. In the notch mode OUTN tracks OUT while a phase is held.
* Once chopping, the notch is released after 10 to 12 us and then settles by 1/3 a period, so that
* run goes on to 72 us: over its last two periods OUTN was within 0.04 uV (at the input) of a
* 100 us run at tt.
.include setup.inc
.include powerup_cosim.inc
.param vcm = {vdd/2} vd = 0 rinp = 2.5k
.param t_static = {notch == 1 ? 72u : 56u}
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 PWL(0 0 16u 0 16.0001u {vdl} 32u {vdl} 32.0001u 0)
Vtm0 tm0_s 0 PWL(0 0 20n {vdl} 16u {vdl} 16.0001u 0)
Vtie outf out 0
.csparam gb_deck = {gb}
.csparam t_static_deck = {t_static}
.save v(out) v(outn) v(vcm) v(clk) v(tm1) v(tm0) v(xdut.xamp.pha) v(bp) v(bn) v(inp) v(inn) v(xdut.fb)
.control
set wr_singlescale
set wr_vecnames
echo "gb = $&gb_deck"
let t_static_us = t_static_deck*1e6
echo "t_static_us = $&t_static_us"
tran 5n $&t_static_deck uic
let pha = v(xdut.xamp.pha)
let fb = v(xdut.fb)
wrdata static.dat v(out) v(vcm) v(clk) v(tm1) v(tm0) pha v(bp) v(bn) v(inp) v(inn) fb v(outn)
.endc
