* fatchop static: the residual offset split into raw, static and dynamic terms, one mismatch seed
* One transient holds phase A to 16 us, phase B to 32 us, then chops to 56 us, so the three
* states share the seed's mismatch and one power-up. Each state gets 11.5 us (about ten closed-loop
* time constants) before it is averaged.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.param vcm = {vdd/2} vd = 0 rinp = 2.5k
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 PWL(0 0 16u 0 16.0001u {vdl} 32u {vdl} 32.0001u 0)
Vtm0 tm0_s 0 PWL(0 0 20n {vdl} 16u {vdl} 16.0001u 0)
Vtie outf out 0
.csparam gb_deck = {gb}
.save v(out) v(vcm) v(clk) v(tm1) v(tm0) v(xdut.xamp.pha)
.control
set wr_singlescale
set wr_vecnames
echo "gb = $&gb_deck"
tran 5n 56u uic
let pha = v(xdut.xamp.pha)
wrdata static.dat v(out) v(vcm) v(clk) v(tm1) v(tm0) pha
.endc
.end
