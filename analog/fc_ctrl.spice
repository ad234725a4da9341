* fc_ctrl: chop controller of the fatchop channel, a hand-written netlist of sg13g2 standard
* cells at VDL (fatchop architecture, section "Blocks", leaf fc_ctrl). Its gates are simulated
* on the kit's transistor netlists. A SystemVerilog controller with its own flow is to replace
* this netlist; until then this is the channel's logic.
*
* Ports: VDL VSS CLK RST_N EN TM1 TM0 PH_L EN_L
*   CLK     500 kHz chop clock at VDL
*   RST_N   reset, active low
*   EN      enable, high runs the channel
*   TM1 TM0 test mode: 00 and 11 chop, 01 holds phase A (PH_L = 1), 10 holds phase B (PH_L = 0)
*   PH_L    phase to the level shifters: 1 is phase A, 0 is phase B; 250 kHz when chopping
*   EN_L    enable to the level shifters
* Reset: EN low or RST_N low clears the divider (asynchronously), PH_L = 0 and EN_L = 0.
* Timing: the divider toggles on CLK's rising edge; PH_L follows the flip-flop through the
* mux and one AND, so both of PH_L's edges pass the same cells (duty error only from the
* flip-flop's Q rise and fall, a few tens of ps).

.subckt fc_ctrl VDL VSS CLK RST_N EN TM1 TM0 PH_L EN_L
* run = EN and RST_N: the divider's reset and the enable to the level shifters
XURUN  run EN RST_N VDL VSS sg13g2_and2_1
* buffer of the enable: EN_L drives the level shifters' input devices and wire
XUENL  EN_L run VDL VSS sg13g2_buf_1
* clock buffer: one cell load on the bench's clock pin whatever drives it
XUCK   ckb CLK VDL VSS sg13g2_buf_1
* divide-by-2: Q_N fed back to D, reset while run is low (Q = 0)
XUDIV  q qn ckb qn run VDL VSS sg13g2_dfrbp_1
* test mode: hold = TM1 xor TM0; held phase = TM0 (01 gives A, 10 gives B)
XUHLD  hold TM1 TM0 VDL VSS sg13g2_xor2_1
XUMUX  ph q TM0 hold VDL VSS sg13g2_mux2_1
* PH_L = 0 while reset, whatever the test mode
XUPH   PH_L ph run VDL VSS sg13g2_and2_1
.ends fc_ctrl
