// a divide-by-2 in the kit's cells, with an escaped name, an open output and a filler
module fc_ctrl (CLK,
    EN,
    EN_L,
    PH_L,
    RST_N,
    TM0,
    TM1);
 input CLK;
 input EN;
 output EN_L;
 output PH_L;
 input RST_N;
 input TM0;
 input TM1;

 wire run;
 wire \div$q ;
 wire div_n;
 wire tm_held;

 sg13g2_and2_1 _1_ (.A(EN),
    .B(RST_N),
    .X(run));
 sg13g2_dfrbp_1 \div$_DFF_PN0_  (.CLK(CLK),
    .D(div_n),
    .Q(\div$q ),
    .Q_N(div_n),
    .RESET_B(run));
 sg13g2_nor2_1 _2_ (.A(TM0),
    .B(TM1));
 sg13g2_buf_1 output1 (.A(\div$q ),
    .X(PH_L));
 sg13g2_buf_1 output2 (.A(run),
    .X(EN_L));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
