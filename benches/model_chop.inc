* The offset run at a 10 mV bridge input: the transistors' averaged output for the model's agreement
.include setup.inc
.include powerup_cosim.inc
.include hold_b.inc
.param chop_start = 5u t_stop = 25u t_max = 20n
.param vcm = {vdd/2} vd = 10m rinp = 2.5k notch = 0
.include offset.inc
