// fc_ls_model: behavioural chop drive, with the checks it makes on PH_L and EN_L
`timescale 1ns / 1ps

module fc_ls_model #(
    parameter real SHIFT_NS   = 1.0,   // level shifter
    parameter real DEMOD_NS   = 4.0,   // chop edge to the new demodulator pair
    parameter real OVERLAP_NS = 0.7,   // both demodulator pairs on
    parameter real DEAD_NS    = 20.0   // modulator off to the new modulator phase on
) (
    input  logic PH_L,
    input  logic EN_L,
    input  logic VDL_OK,
    output logic PHA, PHAB, PHB, PHBB,
    output logic DA, DAB, DB, DBB,
    output logic ENH, ENHB
);

    int faults = 0;
    int pha_periods = 0;

    // enable, low without the logic supply
    wire enable = VDL_OK & EN_L;
    assign #(SHIFT_NS) ENH = enable;
    assign ENHB = ~ENH;

    // Phase A is requested while enabled with PH_L high; disabled, the drive rests in phase B.
    // The delays are inertial, as the circuit's slow ramps are reset by the opposite edge.
    wire want_a_now = enable & PH_L;
    wire want_a, want_b, a_dead, b_dead, a_demod, b_demod, a_overlap, b_overlap;
    assign #(SHIFT_NS) want_a = want_a_now;
    assign want_b = ~want_a;
    assign #(DEAD_NS) a_dead = want_a;
    assign #(DEAD_NS) b_dead = want_b;
    assign #(DEMOD_NS) a_demod = want_a;
    assign #(DEMOD_NS) b_demod = want_b;
    assign #(OVERLAP_NS) a_overlap = a_demod;
    assign #(OVERLAP_NS) b_overlap = b_demod;

    // modulator: breaks at once, makes after the dead time
    assign PHA  = want_a & a_dead;
    assign PHB  = want_b & b_dead;
    assign PHAB = ~PHA;
    assign PHBB = ~PHB;

    // demodulators: the new pair makes, the old one breaks after the overlap
    assign DA  = a_demod | a_overlap;
    assign DB  = b_demod | b_overlap;
    assign DAB = ~DA;
    assign DBB = ~DB;

    task automatic fault(input string what);
        faults++;
        if (faults <= 20)
            $display("%.3f ns: fc_ls model: %s", $realtime, what);
    endtask

    // both modulator phases, unknown phases
    always @(PHA, PHB, DA, DB, ENH)
        #0 begin
            if (PHA === 1'b1 && PHB === 1'b1)
                fault("both modulator phases on");
            if (ENH === 1'b1 && (^{PHA, PHB, DA, DB}) === 1'bx)
                fault("phase unknown while enabled");
            if (ENH === 1'b1 && DA === 1'b0 && DB === 1'b0)
                fault("no demodulator pair on");
            if (ENH === 1'b1 && DA === 1'b1 && DB === 1'b1 && (PHA !== 1'b0 || PHB !== 1'b0))
                fault("demodulator overlap outside the modulator's dead time");
        end

    // dead time from one modulator phase's turn-off to the other's turn-on
    realtime a_off_at = -1.0e9, b_off_at = -1.0e9, overlap_at = 0;
    always @(negedge PHA)
        a_off_at = $realtime;
    always @(negedge PHB)
        b_off_at = $realtime;
    always @(posedge PHA)
        if (ENH === 1'b1 && b_off_at > a_off_at)
            dead_time($realtime - b_off_at);
    always @(posedge PHB)
        if (ENH === 1'b1 && a_off_at > b_off_at)
            dead_time($realtime - a_off_at);

    task automatic dead_time(input realtime gap);
        if (gap < 10.0 || gap > 40.0)
            fault($sformatf("dead time %.2f ns", gap));
    endtask

    always @(posedge PHA)
        pha_periods++;
    always @(DA, DB)
        if (DA === 1'b1 && DB === 1'b1)
            overlap_at = $realtime;
        else if (overlap_at > 0) begin
            if ($realtime - overlap_at > 1.0)
                fault($sformatf("demodulator overlap %.2f ns", $realtime - overlap_at));
            overlap_at = 0;
        end

    // powered down: phase B, static
    always @(negedge ENH)
        #(DEAD_NS + 1.0)
            if (ENH === 1'b0 && !(PHA === 1'b0 && PHB === 1'b1 && DA === 1'b0 && DB === 1'b1))
                fault("not resting in phase B while disabled");

endmodule
