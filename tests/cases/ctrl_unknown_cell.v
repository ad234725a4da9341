module fc_ctrl (CLK, EN, EN_L, PH_L, RST_N, TM0, TM1);
 input CLK;
 input EN;
 output EN_L;
 output PH_L;
 input RST_N;
 input TM0;
 input TM1;
 sg13g2_buf_1 output1 (.A(CLK), .X(PH_L));
 sg13g2_nand9_1 _1_ (.A(EN), .Y(EN_L));
endmodule
