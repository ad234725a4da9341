* fc_amp: the chopped op-amp with its bias, level shifters and chop control, wiring only
* The leaves are included for hand runs; signoff supplies the same leaves from its cell list.
* Each Cw is an estimated wire load between blocks, about 0.2 fF/um of Metal2.
.include fc_bias.spice
.include fc_core.spice
.include fc_fold.spice
.include fc_out.spice
.include fc_ls.spice
.include fc_notch.spice
.include fc_ctrl.spice
.include fc_ctrl_cosim.spice
.include fc_ctrl_lines.spice

* controller choice: 0 the standard-cell netlist, 1 the RTL through d_cosim, 2 static lines of a
* held chop phase (fc_ctrl_lines, for the benches that hold one)
.param ctrl_cosim = 0

.subckt fc_amp VDD VSS VDL IP IM OUT OUTN CLK RST_N EN TM1 TM0 NE
* chop control at VDL, then level shifters and non-overlap drivers at VDD
.if (ctrl_cosim == 1)
xctrl VDL VSS CLK RST_N EN TM1 TM0 NE ph_l en_l nq_l nb_l ns_l fc_ctrl_cosim
.elseif (ctrl_cosim == 2)
xctrl VDL VSS CLK RST_N EN TM1 TM0 NE ph_l en_l nq_l nb_l ns_l fc_ctrl_lines
.else
xctrl VDL VSS CLK RST_N EN TM1 TM0 NE ph_l en_l nq_l nb_l ns_l fc_ctrl
.endif
xls   VDD VSS VDL ph_l en_l pha phab phb phbb da dab db dbb enh enhb fc_ls
* bias: reference, low-voltage cascode and class-AB biases
xbias VDD VSS enh enhb vbn vbp vcn vcp vabn vabp fc_bias
* input modulator and complementary pairs; folded cascode with demodulators; class-AB output
xcore VDD VSS IP IM pha phab phb phbb vbn vbp dn1 dn2 dp1 dp2 fc_core
xfold VDD VSS dn1 dn2 dp1 dp2 da dab db dbb vbp vcp vcn vbn vabn vabp gp gn cp cn fc_fold
xout  VDD VSS gp gn cp cn vabn vabp enh enhb OUT fc_out
* SC notch after OUT, running only while NS_L is high
xnotch VDD VSS VDL nq_l nb_l ns_l enh enhb OUT OUTN fc_notch

* estimated wire loads: control to shifters (20 um), control to the notch (100 um), shifters to switches (150 um),
* bias lines across the amplifier (300 um), fold to output (60 um); the core's drains are
* drawn, and their wiring comes with the core's extraction
Cw_phl   ph_l  VSS 4f
Cw_enl   en_l  VSS 4f
Cw_nql   nq_l  VSS 20f
Cw_nbl   nb_l  VSS 20f
Cw_nsl   ns_l  VSS 20f
Cw_pha   pha   VSS 30f
Cw_phab  phab  VSS 30f
Cw_phb   phb   VSS 30f
Cw_phbb  phbb  VSS 30f
Cw_da    da    VSS 30f
Cw_dab   dab   VSS 30f
Cw_db    db    VSS 30f
Cw_dbb   dbb   VSS 30f
Cw_enh   enh   VSS 60f
Cw_enhb  enhb  VSS 60f
Cw_vbn   vbn   VSS 60f
Cw_vbp   vbp   VSS 60f
Cw_vcn   vcn   VSS 60f
Cw_vcp   vcp   VSS 60f
Cw_vabn  vabn  VSS 60f
Cw_vabp  vabp  VSS 60f
Cw_gp    gp    VSS 12f
Cw_gn    gn    VSS 12f
Cw_cp    cp    VSS 12f
Cw_cn    cn    VSS 12f
.ends fc_amp
