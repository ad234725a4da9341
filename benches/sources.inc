* steady supplies, clock and reset of the small-signal benches
* Every steady source follows supply_on, which rises through a 50 ns RC from the operating point's
* transient start. ngspice's optran steps its sources to full value at its first time point (its
* ramp option leaves voltage sources alone), and a step on the whole channel from 0 V stops Newton.
* RST_N and EN are released once the supplies are up, as a system releases them: on_ramp follows
* supply_on through a 1 us RC, RST_N rises as on_ramp passes 0.5 (about 0.75 us in) and the
* deck's EN, from enable_on, as it passes 0.7 (about 1.25 us in), each in 0.2 to 0.3 us. With RST_N
* and EN rising with the supplies, the controller's flip-flops came up in no defined state and
* some flipped late in the transient, and ngspice's optran stopped with every node nan in a few
* cases of every netlist tried (design failure notes, entry 40). The held benches now take
* fc_ctrl_lines, which reads EN alone; RST_N is still driven so.
Vsupply_on supply_src 0 1
Rsupply_on supply_src supply_on 1k noisy=0
Csupply_on supply_on 0 50p
Evdd vdd 0 supply_on 0 {vdd}
Evdl vdl 0 supply_on 0 {vdl}
Evdlb vdlb 0 supply_on 0 {vdl}
Vck  ck_s  0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Eon_src on_src 0 supply_on 0 1
Ron on_src on_ramp 1k noisy=0
Con on_ramp 0 1n
Brst rst_s 0 V = {vdl}*0.5*(1 + tanh((V(on_ramp) - 0.5)/0.03))
Benable enable_on 0 V = 0.5*(1 + tanh((V(on_ramp) - 0.7)/0.03))
