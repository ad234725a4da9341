* Supplies, clock and reset of the small-signal benches (fatchop architecture, "Measurement
* definitions"): VDD and VDL steady at the corner's {vdd} and {vdl}, so that the operating point
* is the held phase's; the 500 kHz clock from 0.5 us with 5 ns edges; RST_N high. The test
* mode's sources are the deck's own.
Vvdd vdd 0 {vdd}
Vvdl vdl 0 {vdl}
Vvdlb vdlb 0 {vdl}
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 5n 5n 995n 2u)
Vrst rst_s 0 {vdl}
