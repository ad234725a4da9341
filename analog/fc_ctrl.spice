* fc_ctrl: chop controller in sg13g2 standard cells at VDL, the gates of rtl/fc_ctrl.sv
* Both edges of PH_L pass the same cells (flip-flop, mux, AND), so the duty error is only the
* flip-flop's Q rise against its fall, a few tens of ps.
.subckt fc_ctrl VDL VSS CLK RST_N EN TM1 TM0 PH_L EN_L
* run = EN and RST_N
XURUN  run EN RST_N VDL VSS sg13g2_and2_1
XUENL  EN_L run VDL VSS sg13g2_buf_1
* clock input cell
XUCK   ckb CLK VDL VSS sg13g2_buf_1
* divide-by-2, cleared while run is low
XUDIV  q qn ckb qn run VDL VSS sg13g2_dfrbp_1
* test mode: hold = TM1 xor TM0, held phase = TM0
XUHLD  hold TM1 TM0 VDL VSS sg13g2_xor2_1
XUMUX  ph q TM0 hold VDL VSS sg13g2_mux2_1
* PH_L low while reset
XUPH   PH_L ph run VDL VSS sg13g2_and2_1
.ends fc_ctrl
