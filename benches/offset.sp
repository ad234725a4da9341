* fatchop offset: residual input offset, chopping, zero bridge imbalance, mid-supply
.include ../analog/fatchop.spice
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param chop_start = 5u t_stop = 25u t_max = 20n
.param vcm = {vdd/2} vd = 0 rinp = 2.5k notch = 0
.include offset.inc
.end
