* fc_ctrl_cosim: the chop controller of rtl/fc_ctrl.sv in Icarus through d_cosim, with its
* clock input cell and its five output cells on the kit's transistors

.subckt fc_ctrl_cosim VDL VSS CLK RST_N EN TM1 TM0 NE PH_L EN_L NQ_L NB_L NS_L
* clock input cell, so the bench's clock drives a kit cell's input (the flow's controller takes
* CLK straight to its flip-flop's clock pin)
XUCK ckb CLK VDL VSS sg13g2_buf_1

* bridges into and out of the RTL
Ain   [ckb RST_N EN TM1 TM0 NE] [ck_d rst_n_d en_d tm1_d tm0_d ne_d] fc_ctrl_in
Actrl [ck_d rst_n_d en_d tm1_d tm0_d ne_d] [ph_d en_l_d nq_d nb_d ns_d] fc_ctrl_rtl
Aout  [ph_d en_l_d nq_d nb_d ns_d] [ph_a en_l_a nq_a nb_a ns_a] fc_ctrl_out

* output cells
XUPH  PH_L ph_a VDL VSS sg13g2_buf_1
XUENL EN_L en_l_a VDL VSS sg13g2_buf_1
XUNQ  NQ_L nq_a VDL VSS sg13g2_buf_1
XUNB  NB_L nb_a VDL VSS sg13g2_buf_1
XUNS  NS_L ns_a VDL VSS sg13g2_buf_1

* in_low equal to in_high, so the bridge never puts out an unknown: Verilog takes 0 to X
* and X to 1 each as a posedge, and the divider would toggle twice at every clock edge.
* The bridges' and the model's delays add up to about 0.5 ns from CLK to PH_L, against 0.82 ns
* in the flow's standard-cell controller at tt (1.23 ns at slow, 0.64 ns at fast, ctrl_edges
* bench), which moves every phase alike against the clock. The dac bridge's edges are those of the gate that drives
* an output buffer there.
.model fc_ctrl_in  adc_bridge in_low={vdl/2} in_high={vdl/2} rise_delay=100p fall_delay=100p
.model fc_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/fc_ctrl.vvp"] delay=300p
.model fc_ctrl_out dac_bridge out_low=0 out_high={vdl} out_undef={vdl/2} t_rise=60p t_fall=60p
.ends fc_ctrl_cosim
