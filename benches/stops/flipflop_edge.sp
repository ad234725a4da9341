* fatchop stop reproducer: kit flip-flop clocked through a kit inverter
* A divide-by-2 (sg13g2_dfrbp_1, Q_N to D) clocked by sg13g2_inv_1 from an ideal 5 ns edge, with
* one inverter on Q. At the slow corner some of the mismatch seeds stop within 64 us with
* "timestep too small" about 1.9 ns into a falling edge of ck_s (node clk).
Vdl vdl 0 PWL(0 0 1u {vdl})
Vck ck_s 0 PULSE(0 {vdl} 0.5u 5n 5n 995n 2u)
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
