* fc_ctrl_lines: the controller's lines from static levels, for the benches that hold a chop phase
* PH_L holds phase A (lines_phase = 1) or B (2), and EN_L follows EN, as fc_ctrl gives in a held
* phase; RST_N, TM1, TM0 and NE are not read. With lines_notch = 0 the notch's lines are low, as
* fc_ctrl holds them with a phase held (the held benches, whose clock is stopped). With
* lines_notch = 1 the notch runs while the phase is held, which fc_ctrl never does (the bench
* notch_gap): NB_L and NS_L follow EN, and NQ_L rises at lines_edge and toggles every 2 us. Each
* line comes from a kit cell at VDL, as fc_ctrl's outputs do, and none from a flip-flop.
.param lines_phase = 1 lines_edge = 0.1u lines_notch = 1

.subckt fc_ctrl_lines VDL VSS CLK RST_N EN TM1 TM0 NE PH_L EN_L NQ_L NB_L NS_L
Eph ph_s VSS EN VSS {lines_phase == 1 ? 1 : 0}
Enl nl_s VSS EN VSS {lines_notch}
Vnq nq_p VSS PULSE(0 1 {lines_edge} 0.2n 0.2n 2u 4u)
Bnq nq_s VSS V = V(VDL)*V(nq_p)*{lines_notch}
XUPH  PH_L ph_s VDL VSS sg13g2_buf_1
XUENL EN_L EN VDL VSS sg13g2_buf_1
XUNQ  NQ_L nq_s VDL VSS sg13g2_buf_1
XUNB  NB_L nl_s VDL VSS sg13g2_buf_1
XUNS  NS_L nl_s VDL VSS sg13g2_buf_1
.ends fc_ctrl_lines
