* steady supplies, clock and reset of the small-signal benches
* Every steady source follows supply_on, which rises through a 1 us RC from the operating point's
* transient start. ngspice's optran steps its sources to full value at its first time point (its
* ramp option leaves voltage sources alone), and a step on the whole channel from 0 V stops Newton.
Vsupply_on supply_src 0 1
Rsupply_on supply_src supply_on 1k noisy=0
Csupply_on supply_on 0 1n
Evdd vdd 0 supply_on 0 {vdd}
Evdl vdl 0 supply_on 0 {vdl}
Evdlb vdlb 0 supply_on 0 {vdl}
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Erst rst_s 0 supply_on 0 {vdl}
