// fc_ctrl with one input and one output vector, the top that d_cosim loads
`timescale 1ns / 1ps

module fc_ctrl_cosim (
    input  logic [5:0] din,
    output logic [4:0] dout
);

    // din = {CLK, RST_N, EN, TM1, TM0, NE}, dout = {PH_L, EN_L, NQ_L, NB_L, NS_L}: the first
    // node of each SPICE vector is the most significant bit
    fc_ctrl ctrl (
        .CLK  (din[5]),
        .RST_N(din[4]),
        .EN   (din[3]),
        .TM1  (din[2]),
        .TM0  (din[1]),
        .NE   (din[0]),
        .PH_L (dout[4]),
        .EN_L (dout[3]),
        .NQ_L (dout[2]),
        .NB_L (dout[1]),
        .NS_L (dout[0])
    );

endmodule
