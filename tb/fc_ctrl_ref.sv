// fc_ctrl_ref: reference model of fc_ctrl, rising clock edges counted since the last clear
`timescale 1ns / 1ps

module fc_ctrl_ref (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic TM1,
    input  logic TM0,
    output logic PH_L,
    output logic EN_L
);

    int unsigned edges = 0;
    logic        enabled;

    assign enabled = (RST_N === 1'b1) && (EN === 1'b1);

    // clear, level-sensitive
    always @(enabled)
        if (!enabled)
            edges = 0;

    always @(posedge CLK)
        if (enabled)
            edges = edges + 1;

    always_comb begin
        if (!enabled)
            PH_L = 1'b0;
        else
            case ({TM1, TM0})
                2'b01:   PH_L = 1'b1;
                2'b10:   PH_L = 1'b0;
                default: PH_L = edges % 2;
            endcase
        EN_L = enabled;
    end

endmodule
