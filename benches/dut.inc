* the channel and its 10 pF load
Xdut vdd 0 vdl inp inn out outf clk rst_n en tm1 tm0 fatchop
Cl out 0 10p
