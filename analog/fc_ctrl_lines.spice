* fc_ctrl_lines: the notch's lines running while a chop phase is held, for the bench that runs
* the notch so (benches/notch_gap.sp); the controller never makes this state
* PH_L holds phase A (lines_phase = 1) or B (2), EN_L, NS_L and NB_L follow EN (RST_N, TM1, TM0
* and NE are not read), and NQ_L rises at lines_edge and toggles every 2 us. Each line comes from
* a kit cell at VDL, as the controller's, so the lines come up with the enable, as the
* controller's EN_L and PH_L do.
.param lines_phase = 1 lines_edge = 0.1u

.subckt fc_ctrl_lines VDL VSS CLK RST_N EN TM1 TM0 NE PH_L EN_L NQ_L NB_L NS_L
Eph ph_s VSS EN VSS {lines_phase == 1 ? 1 : 0}
Vnq nq_p VSS PULSE(0 1 {lines_edge} 0.2n 0.2n 2u 4u)
Bnq nq_s VSS V = V(VDL)*V(nq_p)
XUPH  PH_L ph_s VDL VSS sg13g2_buf_1
XUENL EN_L EN VDL VSS sg13g2_buf_1
XUNQ  NQ_L nq_s VDL VSS sg13g2_buf_1
XUNB  NB_L EN VDL VSS sg13g2_buf_1
XUNS  NS_L EN VDL VSS sg13g2_buf_1
.ends fc_ctrl_lines
