* fatchop: the channel, fc_amp with its gain network fc_fb (fatchop architecture,
* "Signal path"). A plain subcircuit that only wires; not a listed cell.
* OUTF is the network's end: tied to OUT at the pin in use, apart only in the stability bench.
*
* Design values of the network (fc_fb): RG and RF = 39 RG from one rppd unit.
* Gb is the nominal gain from a 5 kOhm bridge's open-circuit VD to OUT:
*   Gb = 1/2 + (RF/RG) RG/(RG + 2.5k)
.param rg_design = 15k
.param rf_design = {39*rg_design}
.param r_bridge_arm = 2.5k
.param gb = {0.5 + (rf_design/rg_design)*rg_design/(rg_design + r_bridge_arm)}
.include fc_amp.spice
.include fc_fb.spice

.subckt fatchop VDD VSS VDL INP INN OUT OUTF CLK RST_N EN TM1 TM0
xamp VDD VSS VDL INP fb OUT CLK RST_N EN TM1 TM0 fc_amp
xfb  OUTF fb INN VSS fc_fb
* estimated wire loads: the network's tap to the inverting input (80 um), the pins (200 um)
Cw_fb   fb   VSS 16f
Cw_out  OUT  VSS 40f
Cw_inp  INP  VSS 40f
Cw_inn  INN  VSS 40f
.ends fatchop
