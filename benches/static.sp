* fatchop static: the residual offset split into raw, static and dynamic terms, one mismatch seed
* Held in phase A (TM = 01) from power-up to 16 us, held in phase B (TM = 10) to 32 us, then
* chopping (TM = 00) to 56 us, at VD = 0 and VCM = VDD/2 as the offset bench. One transient
* carries all three states, so they share the seed's mismatch and one power-up. Each state gets
* 11.5 us after its change before it is averaged (the closed loop settles with a time constant of
* about 1.1 us, so a 4 mV step is then within 0.1 uV). benches/chopavg.py prints raw_uv,
* static_uv, chopped_uv and dynamic_uv.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.param vcm = {vdd/2} vd = 0 rinp = 2.5k
Ven  en_s  0 {vdl}
Vtm1 tm1_s 0 PWL(0 0 16u 0 16.005u {vdl} 32u {vdl} 32.005u 0)
Vtm0 tm0_s 0 PWL(0 0 1u {vdl} 16u {vdl} 16.005u 0)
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
