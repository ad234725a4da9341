* static logic inputs of the held-phase benches, wired straight from their sources
* The input cells of logic_in.inc stopped ngspice in the operating-point transient (design failure
* notes, runs that stop in ngspice).
Vwck clk ck_s 0
Vwen en en_s 0
Vwrst rst_n rst_s 0
Vwtm1 tm1 tm1_s 0
Vwtm0 tm0 tm0_s 0
Vwne ne ne_s 0
* With the clock stopped the controller's outputs are static: EN_L and PH_L follow EN (PH_L high in
* phase A, low in B) and the notch's lines are low. The held benches take them from fc_ctrl_lines,
* kit buffers of those levels, each deck by ".param ctrl_cosim = 2 lines_notch = 0 lines_phase =
* {phase}" after its phase. fc_ctrl's flip-flops came up in no defined state in ngspice's
* operating-point transient and stopped it in some cases of every netlist (design failure notes,
* entry 40).
