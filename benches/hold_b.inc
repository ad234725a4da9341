* phase B held through power-up and settling, then chopping from chop_start
.param chop_start = 10u
Vtm1 tm1_s 0 PWL(0 0 20n {vdl} {chop_start} {vdl} {chop_start + 0.1n} 0)
Vtm0 tm0_s 0 0
