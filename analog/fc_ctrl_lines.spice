* fc_ctrl_lines: the controller's lines from static levels, for the benches that hold a chop phase
* PH_L holds phase A (lines_phase = 1) or B (2), and EN_L follows EN, as fc_ctrl gives in a held
* phase; RST_N, TM1, TM0 and NE are not read. With lines_notch = 0 the notch's lines are low, as
* fc_ctrl holds them with a phase held (the held benches, whose clock is stopped). With
* lines_notch = 1 the notch starts to run from that state, which fc_ctrl never does while a phase
* is held (the bench notch_gap): NB_L rises at lines_edge - 90 ns, NS_L at lines_edge - 80 ns, so
* the latch "primed" sets and bank 1 samples OUT on its A capacitor, and NQ_L rises at lines_edge
* and toggles every 2 us. Each line comes from a kit cell at VDL, as fc_ctrl's outputs do, and none
* from a flip-flop; each is low in the operating point, whose transient holds time at 0.
.param lines_phase = 1 lines_edge = 0.1u lines_notch = 1

.subckt fc_ctrl_lines VDL VSS CLK RST_N EN TM1 TM0 NE PH_L EN_L NQ_L NB_L NS_L
Eph ph_s VSS EN VSS {lines_phase == 1 ? 1 : 0}
.if (lines_notch == 1)
Vnb nb_p VSS PULSE(0 1 {lines_edge - 90n} 0.2n 0.2n 1 2)
Vns ns_p VSS PULSE(0 1 {lines_edge - 80n} 0.2n 0.2n 1 2)
Vnq nq_p VSS PULSE(0 1 {lines_edge} 0.2n 0.2n 2u 4u)
Bnb nb_s VSS V = V(EN)*V(nb_p)
Bns ns_s VSS V = V(EN)*V(ns_p)
Bnq nq_s VSS V = V(EN)*V(nq_p)
XUPH  PH_L ph_s VDL VSS sg13g2_buf_1
XUENL EN_L EN VDL VSS sg13g2_buf_1
XUNQ  NQ_L nq_s VDL VSS sg13g2_buf_1
XUNB  NB_L nb_s VDL VSS sg13g2_buf_1
XUNS  NS_L ns_s VDL VSS sg13g2_buf_1
.else
* the lines held low; the zero-gain sources are kept as they are because the held benches' runs
* without ngspice stops were made with this netlist, and each change to it moved such stops
* (design failure notes, entry 40)
Enl nl_s VSS EN VSS 0
Vnq nq_p VSS PULSE(0 1 {lines_edge} 0.2n 0.2n 2u 4u)
Bnq nq_s VSS V = V(VDL)*V(nq_p)*0
XUPH  PH_L ph_s VDL VSS sg13g2_buf_1
XUENL EN_L EN VDL VSS sg13g2_buf_1
XUNQ  NQ_L nq_s VDL VSS sg13g2_buf_1
XUNB  NB_L nl_s VDL VSS sg13g2_buf_1
XUNS  NS_L nl_s VDL VSS sg13g2_buf_1
.endif
.ends fc_ctrl_lines
