// fc_ctrl: chop controller of the fatchop channel, at the logic supply VDL.
// A flip-flop toggles on every rising CLK edge, so PH_L chops at half the clock rate
// (PH_L = 1 is phase A). The test mode TM1 TM0 = 01 holds phase A and 10 holds phase B,
// while 00 and 11 chop. EN low or RST_N low clears the divider asynchronously and forces
// PH_L and EN_L low, whatever the test mode.
`timescale 1ns / 1ps

module fc_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic TM1,
    input  logic TM0,
    output logic PH_L,
    output logic EN_L
);

    logic run;
    logic divider;
    logic hold;

    assign run  = EN & RST_N;
    assign hold = TM1 ^ TM0;

    always_ff @(posedge CLK or negedge run) begin
        if (!run)
            divider <= 1'b0;
        else
            divider <= ~divider;
    end

    assign PH_L = run & (hold ? TM0 : divider);
    assign EN_L = run;

endmodule
