* fatchop wake: power-down release to the chop-averaged output within 0.1 % of its final signal
* Two runs at VD = 10 mV, VCM = VDD/2, VDD, VDL, clock and bridge steady:
*  - the final run: EN high through power-up, chopping from 10 us, 50 us long; its last two
*    whole periods give the final signal <V(OUT)> - VCM, and its reference current (V(SR) over the
*    nominal 22 kOhm of RREF) shows that it was taken from a conducting channel;
*  - the wake run: EN low through power-up (every node from 0, chopping from 10 us), rising at
*    20 us; 65 us long.
* benches/chopavg.py prints wake.t_wake_us: from EN's rise to the end of the first one-period
* window after which every window lies within 0.1 % of the final signal (inf if the last does not).
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.include hold_b.inc
.param vcm = {vdd/2} vd = 10m rinp = 2.5k
* en0: EN before 20 us (VDL in the final run, 0 in the wake run)
.param en0 = {vdl}
Ven  en_s  0 PWL(0 {en0} 20u {en0} 20.005u {vdl})
Vtie outf out 0
.save v(out) v(vcm) v(en) v(xdut.xamp.pha) v(xdut.xamp.xbias.sr)
.control
set wr_singlescale
set wr_vecnames
tran 5n 50u uic
let pha = v(xdut.xamp.pha)
let iref = v(xdut.xamp.xbias.sr)/22e3
wrdata wake_final.dat v(out) v(vcm) pha iref
alterparam en0 = 0
reset
tran 5n 65u uic
let pha = v(xdut.xamp.pha)
wrdata wake.dat v(out) v(vcm) v(en) pha
.endc
.end
