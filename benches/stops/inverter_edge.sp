* fatchop stop reproducer, control: the same clock inverter without the flip-flop
* The inverter of flipflop_edge.sp loaded by 2 fF in place of the flip-flop runs through at every seed.
Vdl vdl 0 PWL(0 0 1u {vdl})
Vck ck_s 0 PULSE(0 {vdl} 0.5u 5n 5n 995n 2u)
Xck clk ck_s vdl 0 sg13g2_inv_1
Cl clk 0 2f
.control
tran 5n 64u uic
let t_end_us = time[length(time) - 1]*1e6
echo "t_end_us = $&t_end_us"
meas tran i_vdl_avg avg i(vdl) from=2u to=4u
.endc
.end
