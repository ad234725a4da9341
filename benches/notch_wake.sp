* fatchop notch_wake: power-down release to OUTN within 0.1 % of its final signal, and the error at OUTN
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param chop_start = 5u t_en = 6u t_stop = 50u t_max = 20n
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 1
Ven  en_s  0 PWL(0 0 {t_en} 0 {t_en + 0.1n} {vdl})
Vtie outf out 0
.csparam t_stop_deck = {t_stop}
.csparam t_max_deck = {t_max}
.save v(out) v(outn) v(vcm) v(en) v(inp) v(inn) v(xdut.xamp.pha)

.control
set wr_singlescale
set wr_vecnames
tran $&t_max_deck $&t_stop_deck uic
let pha = v(xdut.xamp.pha)
wrdata notch_wake.dat v(out) v(outn) v(vcm) v(en) v(inp) v(inn) pha
.endc
.end
