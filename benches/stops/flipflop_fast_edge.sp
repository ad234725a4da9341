* fatchop stop reproducer, control: the flip-flop of flipflop_edge.sp with a 0.1 ns source edge
* The inverter's input passes its switching region in 0.1 ns, and every seed runs through.
Vdl vdl 0 PWL(0 0 1u {vdl})
Vck ck_s 0 PULSE(0 {vdl} 0.5u 0.1n 0.1n 999.9n 2u)
Vrst rst 0 PWL(0 0 1u {vdl})
Xck clk ck_s vdl 0 sg13g2_inv_1
Xdiv q qn clk qn rst vdl 0 sg13g2_dfrbp_1
Xq y q vdl 0 sg13g2_inv_1
.control
tran 5n 64u uic
let t_end_us = time[length(time) - 1]*1e6
echo "t_end_us = $&t_end_us"
meas tran i_vdl_avg avg i(vdl) from=2u to=4u
.endc
.end
