* supplies, clock and reset of the transient benches
* The supplies rise in 20 ns from all nodes at 0 (tran ... uic): the whole channel has no DC
* operating point that ngspice finds reliably, and with the first fc_ls a slow ramp through
* VDD = 1.4 to 1.95 V stopped ngspice at the slow corner (design failure notes, runs that
* stop). The logic sources switch in 0.1 ns, so that each kit input cell makes its own edge; a
* kit cell whose input crawls through its threshold with a kit flip-flop behind it stops
* ngspice too.
Vvdd vdd 0 PWL(0 0 20n {vdd})
Vvdl vdl 0 PWL(0 0 20n {vdl})
Vvdlb vdlb 0 PWL(0 0 20n {vdl})
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Vrst rst_s 0 PWL(0 0 20n {vdl})
