* Test mode of the chopping benches: phase B held (TM = 10) through power-up, the reference's
* start and the loop's settling with the input applied, then chopping (TM = 00) from
* chop_start. A bench may set chop_start after this include.
.param chop_start = 10u
Vtm1 tm1_s 0 PWL(0 0 1u {vdl} {chop_start} {vdl} {chop_start + 5n} 0)
Vtm0 tm0_s 0 0
