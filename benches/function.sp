* fatchop function: the whole channel chopping at 10 mV bridge input, mid-supply
* Prints function.out_err_mv = <V(OUT) - V(INN)> - 40 <V(INP) - V(INN)> and
* function.chop_periods (whole periods of PHA at the input switches' gates in the window),
* both from benches/chopavg.py over the last 44 us (11 chop periods), and the folding
* nodes' (DN1 DN2 DP1 DP2) largest excursion at a chop edge over the same window
* (function.fold_step_mv, from each node's level 20 ns before the edge: at most 150 mV).
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.include hold_b.inc
.param vcm = {vdd/2} vd = 10m rinp = 2.5k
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
