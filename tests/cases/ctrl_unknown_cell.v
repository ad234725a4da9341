module fc_ctrl (CLK, EN, EN_L, NB_L, NE, NQ_L, NS_L, PH_L, RST_N, TM0, TM1);
 input CLK;
 input EN;
 output EN_L;
 output NB_L;
 input NE;
 output NQ_L;
 output NS_L;
 output PH_L;
 input RST_N;
 input TM0;
 input TM1;
 sg13g2_buf_1 output1 (.A(CLK), .X(PH_L));
 sg13g2_nand9_1 _1_ (.A(EN), .Y(EN_L));
 sg13g2_buf_1 output3 (.A(NE), .X(NQ_L));
 sg13g2_buf_1 output4 (.A(NE), .X(NB_L));
 sg13g2_buf_1 output5 (.A(NE), .X(NS_L));
endmodule
