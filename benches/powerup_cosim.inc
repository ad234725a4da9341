* Supplies, clock and reset of the transient benches with the co-simulated controller
* (fc_ctrl_cosim). As powerup.inc, but RST_N stays low until 2 us, across the clock's rising
* edge at 1.5 us, so that the controller in Icarus starts from a reset and no register is
* unknown. The enable (EN and RST_N) rises with it.
.param ctrl_cosim = 1
Vvdd vdd 0 PWL(0 0 1u {vdd})
Vvdl vdl 0 PWL(0 0 1u {vdl})
Vvdlb vdlb 0 PWL(0 0 1u {vdl})
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 5n 5n 995n 2u)
Vrst rst_s 0 PWL(0 0 2u 0 2.005u {vdl})
