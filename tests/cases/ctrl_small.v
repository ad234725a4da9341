// a divide-by-2 and three notch lines in the kit's cells, with an escaped name, an open output
// and a filler
module fc_ctrl (CLK,
    EN,
    EN_L,
    NB_L,
    NE,
    NQ_L,
    NS_L,
    PH_L,
    RST_N,
    TM0,
    TM1);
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

 wire run;
 wire notch_run;
 wire clk_n;
 wire \div$q ;
 wire div_n;
 wire nq;
 wire nq_n;
 wire nb;
 wire nb_n;
 wire ns;
 wire ns_n;

 sg13g2_and2_1 _1_ (.A(EN),
    .B(RST_N),
    .X(run));
 sg13g2_and2_1 _3_ (.A(run),
    .B(NE),
    .X(notch_run));
 sg13g2_inv_1 _4_ (.A(CLK),
    .Y(clk_n));
 sg13g2_dfrbp_1 \div$_DFF_PN0_  (.CLK(CLK),
    .D(div_n),
    .Q(\div$q ),
    .Q_N(div_n),
    .RESET_B(run));
 sg13g2_dfrbp_1 nq_reg (.CLK(clk_n),
    .D(\div$q ),
    .Q(nq),
    .Q_N(nq_n),
    .RESET_B(notch_run));
 sg13g2_dfrbp_1 nb_reg (.CLK(clk_n),
    .D(nb_n),
    .Q(nb),
    .Q_N(nb_n),
    .RESET_B(notch_run));
 sg13g2_dfrbp_1 ns_reg (.CLK(clk_n),
    .D(nq),
    .Q(ns),
    .Q_N(ns_n),
    .RESET_B(notch_run));
 sg13g2_nor2_1 _2_ (.A(TM0),
    .B(TM1));
 sg13g2_buf_1 output1 (.A(\div$q ),
    .X(PH_L));
 sg13g2_buf_1 output2 (.A(run),
    .X(EN_L));
 sg13g2_buf_1 output3 (.A(nq),
    .X(NQ_L));
 sg13g2_buf_1 output4 (.A(nb),
    .X(NB_L));
 sg13g2_buf_1 output5 (.A(ns),
    .X(NS_L));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
