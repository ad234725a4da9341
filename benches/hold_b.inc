* Test mode of the chopping benches: phase B held (TM = 10) for the first 10 us, through power-up,
* the reference's start and the loop's settling with the input applied, then chopping (TM = 00).
Vtm1 tm1_s 0 PWL(0 0 1u {vdl} 10u {vdl} 10.005u 0)
Vtm0 tm0_s 0 0
