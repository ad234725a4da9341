* fatchop offset: residual input offset, chopping, zero bridge imbalance, mid-supply
* Prints gb (the network's nominal bridge gain, a .param of the top) and, from
* benches/chopavg.py over the last two whole chop periods, offset.vos_uv = (<V(OUT)> - VCM) / Gb,
* offset.ripple_mvpp and offset.chop_periods. The controller is co-simulated. The run powers up
* held in phase B and chops from 5 us for five periods: the averaged output settles with the
* closed loop's time constant (about 1 us at mid-supply), so the last two are settled.
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param chop_start = 5u t_stop = 25u t_max = 20n
.param vcm = {vdd/2} vd = 0 rinp = 2.5k
.include offset.inc
.end
