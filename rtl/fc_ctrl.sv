// fc_ctrl: chop controller of the fatchop channel, at the logic supply VDL.
// A flip-flop toggles on every rising CLK edge, so PH_L chops at half the clock rate
// (PH_L = 1 is phase A), and the test mode TM1 TM0 = 01 holds phase A and 10 holds phase B.
// EN low or RST_N low clears the divider asynchronously and forces PH_L and EN_L low. The
// notch's lines come from flip-flops on the falling CLK edge, each through NE's gate: NQ_L is
// the divider a quarter chop period late, NS_L rises at the second NQ_L fall once the channel
// is enabled with NE high and no phase held at a falling edge, and NB_L then toggles at every
// NQ_L fall.
`timescale 1ns / 1ps

module fc_ctrl (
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

    logic run;
    logic divider;
    logic hold;
    logic quiet;
    logic quarter;                      // the divider half a clock period late
    logic quarter_fall;
    logic fell_once;                    // an NQ_L fall since the notch was last quiet
    logic ns_flop;                      // NS_L before NE's gate
    logic nb_flop;                      // NB_L before NE's gate

    assign run   = EN & RST_N;
    assign hold  = TM1 ^ TM0;
    assign quiet = ~NE | hold;

    // EN and RST_N clear the notch's flip-flops at once, as the divider's. NE low and a held
    // phase clear them at the next falling edge, and NE gates the three lines, so with NE low
    // they are low at once and no flip-flop is held in its reset in the direct mode.

    // quarter-period phase, running while a phase is held
    always_ff @(negedge CLK or negedge run) begin
        if (!run)
            quarter <= 1'b0;
        else
            quarter <= divider & NE;
    end

    // The divider only changes on rising edges, so at a falling edge the quarter phase high with
    // the divider low is the edge at which NQ_L falls.
    assign quarter_fall = quarter & ~divider;

    // A whole chop period of settling, then release at the second NQ_L fall. A quiet code that
    // no falling edge sees (TM1 and TM0 changed together, passing through a held one for an
    // instant) leaves the notch running.
    always_ff @(negedge CLK or negedge run) begin
        if (!run) begin
            fell_once <= 1'b0;
            ns_flop   <= 1'b0;
        end else if (quiet) begin
            fell_once <= 1'b0;
            ns_flop   <= 1'b0;
        end else if (quarter_fall) begin
            fell_once <= 1'b1;
            ns_flop   <= fell_once;
        end
    end

    // bank select, low at the release and toggled at each NQ_L fall after it
    always_ff @(negedge CLK or negedge run) begin
        if (!run)
            nb_flop <= 1'b0;
        else
            nb_flop <= ns_flop & ~quiet & (nb_flop ^ quarter_fall);
    end

    assign NQ_L = quarter & NE;
    assign NS_L = ns_flop & NE;
    assign NB_L = nb_flop & NE;

    // chop divider
    always_ff @(posedge CLK or negedge run) begin
        if (!run)
            divider <= 1'b0;
        else
            divider <= ~divider;
    end

    assign PH_L = run & (hold ? TM0 : divider);
    assign EN_L = run;

endmodule
