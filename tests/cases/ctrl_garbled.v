module fc_ctrl (CLK, EN, EN_L, PH_L, RST_N, TM0, TM1);
 input CLK;
 output PH_L;
 sg13g2_buf_1 output1 (.A(CLK) .X(PH_L));
endmodule
