* fatchop: the channel, fc_amp with its gain network fc_fb
* Gb is the nominal gain from a 5 kOhm bridge's open-circuit VD to OUT, from the network's
* design values: Gb = 1/2 + (RF/RG) RG/(RG + 2.5k).
.param rg_design = 15k
.param rf_design = {39*rg_design}
.param r_bridge_arm = 2.5k
.param gb = {0.5 + (rf_design/rg_design)*rg_design/(rg_design + r_bridge_arm)}
.include fc_amp.spice
.include fc_fb.spice

.subckt fatchop VDD VSS VDL INP INN OUT OUTF OUTN CLK RST_N EN TM1 TM0 NE
xamp VDD VSS VDL INP fb OUT OUTN CLK RST_N EN TM1 TM0 NE fc_amp
xfb  OUTF fb INN VSS fc_fb

* estimated wire loads: network tap to IM (80 um), pins (200 um)
Cw_fb   fb   VSS 16f
Cw_out  OUT  VSS 40f
Cw_outn OUTN VSS 40f
Cw_inp  INP  VSS 40f
Cw_inn  INN  VSS 40f
.ends fatchop
