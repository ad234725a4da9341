* fatchop offset: residual input offset, chopping, zero bridge imbalance, mid-supply
* Prints gb (the network's nominal bridge gain, a .param of the top) and, from
* benches/chopavg.py over the last two whole chop periods, offset.vos_uv = (<V(OUT)> - VCM) / Gb
* and offset.ripple_mvpp. The run powers up held in phase B, chops from 10 us for six periods:
* the averaged output settles with the closed loop's time constant (under 3 us), so the last
* two of the six are settled.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup.inc
.include hold_b.inc
.param vcm = {vdd/2} vd = 0 rinp = 2.5k
.include offset.inc
.end
