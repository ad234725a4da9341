// fc_ctrl_reset_tb: unknown outputs from power-up through reset and every test mode
`timescale 1ns / 1ps

module fc_ctrl_reset_tb;

    localparam realtime HALF_NS = 1000.0;
    localparam realtime SAMPLE_NS = 50.0;
    localparam int CYCLES = 4;

    // RST_N is unknown for the first 0.1 ns and then low, as at power-up: an asynchronous
    // clear acts on its edge in the RTL, and a level from time zero has none
    logic CLK = 1'b0, RST_N, EN = 1'b1, TM1 = 1'b0, TM0 = 1'b0, NE = 1'b1;
    wire  PH_L, EN_L, NQ_L, NB_L, NS_L;

    initial #(0.1) RST_N = 1'b0;

    fc_ctrl dut (
        .CLK, .RST_N, .EN, .TM1, .TM0, .NE, .PH_L, .EN_L, .NQ_L, .NB_L, .NS_L
    );

    int unknowns = 0, mismatches = 0, samples = 0;
    logic sampling = 1'b1;

    task automatic note(input string what);
        if (unknowns + mismatches <= 20)
            $display("%.3f ns: %s (RST_N %b EN %b TM %b%b NE %b)", $realtime, what, RST_N, EN, TM1, TM0, NE);
    endtask

    // every output, sampled from the first nanosecond
    task automatic sample(input logic ph_l_expected, input logic check_ph_l);
        samples++;
        if (PH_L !== 1'b0 && PH_L !== 1'b1) begin
            unknowns++;
            note($sformatf("PH_L %b", PH_L));
        end
        if (EN_L !== 1'b0 && EN_L !== 1'b1) begin
            unknowns++;
            note($sformatf("EN_L %b", EN_L));
        end
        if (EN_L === ~(RST_N & EN)) begin
            mismatches++;
            note($sformatf("EN_L %b", EN_L));
        end
        if (^{NQ_L, NB_L, NS_L} === 1'bx) begin
            unknowns++;
            note($sformatf("NQ_L NB_L NS_L %b%b%b", NQ_L, NB_L, NS_L));
        end
        // the notch's lines while EN, RST_N or NE clears them
        if (!(RST_N && EN && NE) && {NQ_L, NB_L, NS_L} !== 3'b000) begin
            mismatches++;
            note($sformatf("NQ_L NB_L NS_L %b%b%b while cleared", NQ_L, NB_L, NS_L));
        end
        if (check_ph_l && PH_L === ~ph_l_expected) begin
            mismatches++;
            note($sformatf("PH_L %b, expected %b", PH_L, ph_l_expected));
        end
    endtask

    // PH_L as the function gives it between clock edges; while chopping it is checked at the
    // edges instead
    function automatic logic held_value();
        if (!(RST_N && EN))
            return 1'b0;
        return TM0;
    endfunction

    function automatic logic chopping();
        return RST_N && EN && TM1 == TM0;
    endfunction

    initial begin
        #1.0;
        while (sampling) begin
            sample(held_value(), !chopping());
            #(SAMPLE_NS);
        end
    end

    // PH_L toggles at each rising edge while chopping
    logic before_edge;
    task automatic cycles(input int count);
        repeat (count) begin
            #(HALF_NS) before_edge = PH_L;
            CLK = 1'b1;
            #(0.5) if (chopping())
                sample(~before_edge, 1'b1);
            #(HALF_NS - 0.5) CLK = 1'b0;
        end
    endtask

    initial begin
        // RST_N low across clock edges, then EN low across clock edges
        cycles(CYCLES);
        #(HALF_NS / 2) RST_N = 1'b1;
        EN = 1'b0;
        cycles(CYCLES);

        // every test mode, entered half-way between clock edges, with NE high and low
        for (int notch = 1; notch >= 0; notch--)
            for (int mode = 0; mode < 5; mode++) begin
                #(HALF_NS / 2) EN = 1'b1;
                NE = notch[0];
                {TM1, TM0} = mode[1:0];
                cycles(CYCLES);
            end
        NE = 1'b1;

        // and cleared in each test mode
        for (int mode = 0; mode < 4; mode++) begin
            #(HALF_NS / 2) {TM1, TM0} = mode[1:0];
            RST_N = mode[0];
            EN = ~mode[0];
            cycles(CYCLES);
            RST_N = 1'b1;
            EN = 1'b1;
            cycles(CYCLES);
        end

        sampling = 1'b0;
        $display("reset test: %0d samples, %0d mismatches", samples, mismatches);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_mismatches = %0d", mismatches);
        $finish;
    end

endmodule
