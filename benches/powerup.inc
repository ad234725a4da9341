* Supplies, clock and reset of the transient benches (fatchop architecture, "Measurement
* definitions"): VDD, VDL and the bench's logic supply ramp from 0 to the corner's {vdd} and
* {vdl} in 1 us and each run starts from all nodes at 0 (tran ... uic), as the chip powers up.
* The whole channel's DC operating point is not found reliably by ngspice (gmin and source
* stepping fail while the enable passes through power-down, whose inner nodes only leakage
* defines), so the transient benches do not start from one. The 500 kHz clock runs from 0.5 us
* with 5 ns edges; RST_N high.
Vvdd vdd 0 PWL(0 0 1u {vdd})
Vvdl vdl 0 PWL(0 0 1u {vdl})
Vvdlb vdlb 0 PWL(0 0 1u {vdl})
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 5n 5n 995n 2u)
Vrst rst_s 0 PWL(0 0 1u {vdl})
