* static logic inputs of the held-phase benches, wired straight from their sources
* The input cells of logic_in.inc stopped ngspice in the operating-point transient (design failure
* notes, runs that stop in ngspice).
Vwck clk ck_s 0
Vwen en en_s 0
Vwrst rst_n rst_s 0
Vwtm1 tm1 tm1_s 0
Vwtm0 tm0 tm0_s 0
Vwne ne ne_s 0
