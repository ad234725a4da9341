// fc_ctrl with one input and one output vector, the top that d_cosim loads
`timescale 1ns / 1ps

module fc_ctrl_cosim (
    input  logic [4:0] din,
    output logic [1:0] dout
);

    // din = {CLK, RST_N, EN, TM1, TM0}, dout = {PH_L, EN_L}: the first node of each SPICE
    // vector is the most significant bit
    fc_ctrl ctrl (
        .CLK  (din[4]),
        .RST_N(din[3]),
        .EN   (din[2]),
        .TM1  (din[1]),
        .TM0  (din[0]),
        .PH_L (dout[1]),
        .EN_L (dout[0])
    );

endmodule
