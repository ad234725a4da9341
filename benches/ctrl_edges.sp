* fatchop ctrl_edges: fc_ctrl alone, its delay from CLK to each edge of PH_L
.include ../analog/fatchop.spice
Vdl vdl 0 {vdl}
Vck ck_s 0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Vrst rst_s 0 PWL(0 0 1.2u 0 1.2001u {vdl})
* inputs through kit cells, as in the channel's benches
Xbck clk ck_s vdl 0 sg13g2_inv_1
Xbrst rst_n rst_s vdl 0 sg13g2_buf_1
Xben en vdl vdl 0 sg13g2_buf_1
Xbtm1 tm1 0 vdl 0 sg13g2_buf_1
Xbtm0 tm0 0 vdl 0 sg13g2_buf_1
Xbne ne vdl vdl 0 sg13g2_buf_1
X1 vdl 0 clk rst_n en tm1 tm0 ne ph_l en_l nq_l nb_l ns_l fc_ctrl
* fc_ls's level shifter and enable gates with their wire, and fc_notch's level shifters with
* theirs (the notch mode: its lines run too)
Cph ph_l 0 20f
Cen en_l 0 20f
Cnq nq_l 0 20f
Cnb nb_l 0 20f
Cns ns_l 0 20f
.control
tran 1n 14u
* CLK rises at 1.5 us and every 2 us after it; PH_L rises at its 1st, 3rd, 5th, ... edge
let h = {vdl/2}
meas tran clk_5 when v(clk)=h rise=5
meas tran clk_6 when v(clk)=h rise=6
meas tran ph_l_rise when v(ph_l)=h rise=3
meas tran ph_l_fall when v(ph_l)=h fall=3
let delay_rise_ns = (ph_l_rise - clk_5)*1e9
let delay_fall_ns = (ph_l_fall - clk_6)*1e9
let duty_err_ns = delay_fall_ns - delay_rise_ns
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "duty_err_ns = $&duty_err_ns"
.endc
.end
