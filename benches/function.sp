* fatchop function: the whole channel chopping at 10 mV bridge input, mid-supply
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.include hold_b.inc
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 0
Ven  en_s  0 {vdl}
Vtie outf out 0
.save v(out) v(inp) v(inn) v(xdut.xamp.pha) v(xdut.xamp.dn1) v(xdut.xamp.dn2) v(xdut.xamp.dp1) v(xdut.xamp.dp2)
.control
set wr_singlescale
set wr_vecnames
tran 5n 64u uic
let pha = v(xdut.xamp.pha)
let dn1 = v(xdut.xamp.dn1)
let dn2 = v(xdut.xamp.dn2)
let dp1 = v(xdut.xamp.dp1)
let dp2 = v(xdut.xamp.dp2)
wrdata function.dat v(out) v(inp) v(inn) pha dn1 dn2 dp1 dp2
.endc
.end
