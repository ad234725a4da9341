// fc_ctrl_ref: reference model of fc_ctrl, clock edges counted since the last clear
`timescale 1ns / 1ps

module fc_ctrl_ref #(
    parameter int RELEASE_FALL = 2      // NQ_L fall at which NS_L rises
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic TM1,
    input  logic TM0,
    input  logic NE,
    output logic PH_L,
    output logic EN_L,
    output logic NQ_L,
    output logic NB_L,
    output logic NS_L
);

    int unsigned edges = 0;
    int unsigned quarter_falls = 0;
    logic        quarter = 1'b0;
    logic        enabled;
    logic        notch_enabled;

    assign enabled = (RST_N === 1'b1) && (EN === 1'b1);
    assign notch_enabled = enabled && (NE === 1'b1);

    // clears, level-sensitive
    always @(enabled)
        if (!enabled)
            edges = 0;

    always @(enabled)
        if (!enabled) begin
            quarter = 1'b0;
            quarter_falls = 0;
        end

    // divider on the rising edge
    always @(posedge CLK)
        if (enabled)
            edges = edges + 1;

    // its phase taken again half a clock period later while NE is high; NE low or a held phase
    // seen at a falling edge starts the count afresh
    always @(negedge CLK)
        if (enabled) begin
            if (NE !== 1'b1 || TM1 !== TM0)
                quarter_falls = 0;
            else if (quarter && edges % 2 == 0)
                quarter_falls = quarter_falls + 1;
            quarter = NE === 1'b1 && edges % 2;
        end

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
        NQ_L = notch_enabled && quarter;
        NS_L = notch_enabled && quarter_falls >= RELEASE_FALL;
        NB_L = NS_L && (quarter_falls - RELEASE_FALL) % 2 == 1;
    end

endmodule
