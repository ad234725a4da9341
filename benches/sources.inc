* steady supplies, clock and reset of the small-signal benches
Vvdd vdd 0 {vdd}
Vvdl vdl 0 {vdl}
Vvdlb vdlb 0 {vdl}
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Vrst rst_s 0 {vdl}
