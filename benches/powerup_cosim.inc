* supplies, clock and reset of the transient benches with the co-simulated controller
* As powerup.inc, but RST_N stays low until 2 us, across the clock's rising edge at 1.5 us, so
* that the controller in Icarus starts from a reset and no register is unknown.
.param ctrl_cosim = 1
Vvdd vdd 0 PWL(0 0 20n {vdd})
Vvdl vdl 0 PWL(0 0 20n {vdl})
Vvdlb vdlb 0 PWL(0 0 20n {vdl})
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Vrst rst_s 0 PWL(0 0 2u 0 2.0001u {vdl})
