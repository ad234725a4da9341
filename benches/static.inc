* The held-phase run, shared by the static bench and the model's bench. One transient holds
* phase A to 16 us, phase B to 32 us, then chops to 56 us, so the three states share the seed's
* mismatch and one power-up. Each state gets 11.5 us (about ten closed-loop time constants) before
* it is averaged. The bridge's nodes and the network's tap are written too, for the bias currents.
.include setup.inc
.include powerup_cosim.inc
.param vcm = {vdd/2} vd = 0 rinp = 2.5k
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 PWL(0 0 16u 0 16.0001u {vdl} 32u {vdl} 32.0001u 0)
Vtm0 tm0_s 0 PWL(0 0 20n {vdl} 16u {vdl} 16.0001u 0)
Vtie outf out 0
.csparam gb_deck = {gb}
.save v(out) v(vcm) v(clk) v(tm1) v(tm0) v(xdut.xamp.pha) v(bp) v(bn) v(inp) v(inn) v(xdut.fb)
.control
set wr_singlescale
set wr_vecnames
echo "gb = $&gb_deck"
tran 5n 56u uic
let pha = v(xdut.xamp.pha)
let fb = v(xdut.fb)
wrdata static.dat v(out) v(vcm) v(clk) v(tm1) v(tm0) pha v(bp) v(bn) v(inp) v(inn) fb
.endc
