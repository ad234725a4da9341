// fc_ctrl_tb: self-checking bench of fc_ctrl driving a behavioural fc_ls
`timescale 1ns / 1ps

module fc_ctrl_tb;

    localparam realtime HALF_NS = 1000.0;     // 500 kHz clock
    localparam realtime SETTLE_NS = 0.5;      // outputs sampled after an edge
    localparam realtime RUNT_NS = 100.0;      // shortest PH_L pulse while enabled
    localparam realtime EDGE_TOLERANCE_NS = 0.001;
    localparam int CHOP_CYCLES = 1000;        // clock cycles of each steady chop
    localparam int HOLD_CYCLES = 20;
    localparam int RANDOM_STEPS = 3000;
    localparam realtime WATCHDOG_NS = 1.0e9;

    logic CLK = 1'b0, RST_N = 1'b0, EN = 1'b0, TM1 = 1'b0, TM0 = 1'b0, VDL_OK = 1'b1;
    wire  PH_L, EN_L, ref_ph_l, ref_en_l;
    wire  PHA, PHAB, PHB, PHBB, DA, DAB, DB, DBB, ENH, ENHB;

    fc_ctrl dut (
        .CLK, .RST_N, .EN, .TM1, .TM0, .PH_L, .EN_L
    );

    fc_ctrl_ref reference (
        .CLK, .RST_N, .EN, .TM1, .TM0, .PH_L(ref_ph_l), .EN_L(ref_en_l)
    );

    fc_ls_model ls (
        .PH_L, .EN_L, .VDL_OK, .PHA, .PHAB, .PHB, .PHBB, .DA, .DAB, .DB, .DBB, .ENH, .ENHB
    );

    int failures = 0;
    int random_seed = 5;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%.3f ns: %s", $realtime, what);
    endtask

    function automatic logic chop_mode();
        return TM1 == TM0;
    endfunction

    function automatic logic enabled();
        return EN === 1'b1 && RST_N === 1'b1;
    endfunction

    // ---- outputs against the reference ----

    int compared = 0;
    always @(CLK, RST_N, EN, TM1, TM0, PH_L, EN_L)
        #(SETTLE_NS) begin
            compared++;
            if (PH_L !== ref_ph_l || EN_L !== ref_en_l)
                fail($sformatf("PH_L %b EN_L %b, reference %b %b (EN %b RST_N %b TM %b%b)",
                               PH_L, EN_L, ref_ph_l, ref_en_l, EN, RST_N, TM1, TM0));
        end

    // ---- clock, and PH_L at each clock edge ----

    realtime last_input = -1.0e9;   // last change of EN, RST_N, TM1 or TM0
    realtime last_rise = -1.0e9;
    logic    before_edge;
    int      toggles = 0;

    always @(EN, RST_N, TM1, TM0)
        last_input = $realtime;

    task automatic rise();
        before_edge = PH_L;
        CLK = 1'b1;
    endtask

    task automatic fall();
        before_edge = PH_L;
        CLK = 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            #(HALF_NS) rise();
            #(HALF_NS) fall();
        end
    endtask

    // PH_L toggles on every rising edge while chopping and never on a falling edge; an edge
    // next to an input change is left to the reference
    always @(posedge CLK) begin
        last_rise = $realtime;
        #(SETTLE_NS)
            if ($realtime - last_input > 1.0 + SETTLE_NS && enabled() && chop_mode()) begin
                toggles++;
                if (PH_L !== ~before_edge)
                    fail($sformatf("PH_L %b did not toggle at the rising clock edge", PH_L));
            end
    end

    always @(negedge CLK)
        #(SETTLE_NS)
            if ($realtime - last_input > 1.0 + SETTLE_NS && PH_L !== before_edge)
                fail("PH_L moved at a falling clock edge");

    // ---- PH_L's pulses and, in a steady chop, its period and duty ----

    realtime last_ph_edge = -1.0e9, last_en_l_change = -1.0e9, high_ns, pulse, period, duty;
    logic    steady = 1'b0, high_valid = 1'b0;
    int      periods = 0, halves = 0;
    realtime period_min = 1.0e9, period_max = 0, duty_min = 100, duty_max = 0;

    always @(EN_L)
        last_en_l_change = $realtime;

    // Icarus evaluates PH_L's assignment once for each input that changes in a time step, so a
    // test-mode change can show a pulse of zero width that no circuit has. PH_L's edges are
    // taken 1 ps after each change, once it has settled.
    logic    ph_l_settled = 1'b0;
    realtime ph_l_edge_at;
    event    ph_l_edge;

    always @(PH_L)
        #(0.001)
            if (PH_L !== ph_l_settled) begin
                ph_l_settled = PH_L;
                ph_l_edge_at = $realtime - 0.001;
                ->ph_l_edge;
            end

    always @(ph_l_edge) begin
        pulse = ph_l_edge_at - last_ph_edge;
        if (EN_L === 1'b1 && last_en_l_change < last_ph_edge && pulse < RUNT_NS)
            fail($sformatf("PH_L pulse of %.3f ns while enabled", pulse));
        if (steady) begin
            halves++;
            if (ph_l_edge_at - last_rise > EDGE_TOLERANCE_NS)
                fail($sformatf("PH_L edge %.3f ns after the rising clock edge", ph_l_edge_at - last_rise));
            if (halves > 1 && PH_L === 1'b0) begin
                high_ns = pulse;
                high_valid = 1'b1;
            end else if (high_valid) begin
                period = high_ns + pulse;
                duty = 100.0 * high_ns / period;
                periods++;
                if (period < period_min) period_min = period;
                if (period > period_max) period_max = period;
                if (duty < duty_min) duty_min = duty;
                if (duty > duty_max) duty_max = duty;
                if (period - 4.0 * HALF_NS > EDGE_TOLERANCE_NS || 4.0 * HALF_NS - period > EDGE_TOLERANCE_NS)
                    fail($sformatf("chop period %.3f ns", period));
                if (high_ns - pulse > EDGE_TOLERANCE_NS || pulse - high_ns > EDGE_TOLERANCE_NS)
                    fail($sformatf("chop high %.3f ns against low %.3f ns", high_ns, pulse));
            end
        end
        last_ph_edge = ph_l_edge_at;
    end

    // a steady chop of count clock cycles, timed from its first PH_L edge
    task automatic steady_chop(input logic [1:0] mode, input int count);
        {TM1, TM0} = mode;
        cycles(1);
        steady = 1'b1;
        halves = 0;
        high_valid = 1'b0;
        cycles(count);
        steady = 1'b0;
    endtask

    // ---- directed sequences ----

    int ph_l_edges = 0;
    always @(ph_l_edge)
        ph_l_edges++;

    task automatic expect_outputs(input logic ph_l, input logic en_l, input string where);
        if (PH_L !== ph_l || EN_L !== en_l)
            fail($sformatf("%s: PH_L %b EN_L %b, expected %b %b", where, PH_L, EN_L, ph_l, en_l));
    endtask

    // power-up in reset, then released between clock edges
    task automatic power_up();
        {RST_N, EN, TM1, TM0} = 4'b0000;
        cycles(3);
        expect_outputs(1'b0, 1'b0, "reset at power-up");
        #(HALF_NS / 2) RST_N = 1'b1;
        cycles(2);
        expect_outputs(1'b0, 1'b0, "RST_N released, EN low");
        #(HALF_NS / 2) EN = 1'b1;
        #(SETTLE_NS) expect_outputs(1'b0, 1'b1, "EN released");
        #(HALF_NS / 2 - SETTLE_NS) rise();
        #(SETTLE_NS) expect_outputs(1'b1, 1'b1, "first rising edge after release");
        #(HALF_NS - SETTLE_NS) fall();
    endtask

    // a test mode entered from each phase and left to chopping or to the other mode; TM
    // changes half-way between clock edges, as a static input does
    task automatic test_mode(input logic [1:0] mode, input logic from_phase, input logic [1:0] leave);
        int edges;
        logic held = mode[0];
        {TM1, TM0} = 2'b00;
        cycles(2);
        if (PH_L !== from_phase)
            cycles(1);
        #(HALF_NS / 2);
        edges = ph_l_edges;
        {TM1, TM0} = mode;
        #(SETTLE_NS) expect_outputs(held, 1'b1, $sformatf("TM %b entered from phase %b", mode, from_phase));
        if (ph_l_edges - edges != (held != from_phase))
            fail($sformatf("TM %b entered with %0d PH_L edges", mode, ph_l_edges - edges));
        #(HALF_NS / 2 - SETTLE_NS);
        edges = ph_l_edges;
        cycles(HOLD_CYCLES);
        if (ph_l_edges != edges || PH_L !== held)
            fail($sformatf("TM %b did not hold: %0d PH_L edges", mode, ph_l_edges - edges));
        #(HALF_NS / 2);
        edges = ph_l_edges;
        {TM1, TM0} = leave;
        #(SETTLE_NS);
        if (ph_l_edges - edges > 1)
            fail($sformatf("TM %b left to %b with %0d PH_L edges", mode, leave, ph_l_edges - edges));
        #(HALF_NS / 2 - SETTLE_NS);
        if (leave[1] == leave[0])
            steady_chop(leave, 8);
        else
            cycles(4);
    endtask

    // EN or RST_N low between clock edges, with the clock high or low, in each test mode
    task automatic clear(input int which, input logic [1:0] mode, input logic clock_high);
        int edges;
        {TM1, TM0} = mode;
        cycles(3);
        if (clock_high)
            #(HALF_NS) rise();
        #(HALF_NS / 3);
        if (which != 1) EN = 1'b0;
        if (which != 0) RST_N = 1'b0;
        #(SETTLE_NS) expect_outputs(1'b0, 1'b0, $sformatf("clear %0d in TM %b, clock %b", which, mode, CLK));
        edges = ph_l_edges;
        #(HALF_NS / 3);
        if (clock_high)
            #(HALF_NS / 3) fall();
        cycles(4);
        if (ph_l_edges != edges || PH_L !== 1'b0 || EN_L !== 1'b0)
            fail($sformatf("clear %0d in TM %b: outputs moved while cleared", which, mode));
        #(HALF_NS / 2);
        EN = 1'b1;
        RST_N = 1'b1;
        #(SETTLE_NS) expect_outputs(mode == 2'b01, 1'b1, $sformatf("release in TM %b", mode));
        #(HALF_NS / 2 - SETTLE_NS) rise();
        #(SETTLE_NS) expect_outputs(mode == 2'b01 || mode[1] == mode[0], 1'b1,
                                    $sformatf("first edge after release in TM %b", mode));
        #(HALF_NS - SETTLE_NS) fall();
        cycles(2);
    endtask

    // the logic supply lost while chopping: the drive rests in phase B, then chops again
    task automatic supply_loss();
        {TM1, TM0} = 2'b00;
        cycles(2);
        #(HALF_NS / 2) VDL_OK = 1'b0;
        cycles(3);
        if (ENH !== 1'b0 || PHA !== 1'b0 || PHB !== 1'b1 || DB !== 1'b1)
            fail("logic supply lost: fc_ls not resting in phase B");
        #(HALF_NS / 2) VDL_OK = 1'b1;
        cycles(3);
        if (ENH !== 1'b1)
            fail("logic supply back: ENH low");
    endtask

    // ---- fixed-seed random sequence ----

    function automatic int pick(input int count);
        return {$random(random_seed)} % count;
    endfunction

    // Input changes fall inside a window of whole clock cycles. Test-mode changes stay at least
    // 200 ns from the clock's edges, and a clear or a loss of the logic supply lasts at least
    // 100 ns: fc_ls's drive takes tens of ns to settle after each change of its inputs.
    task automatic random_step();
        int count = 1 + pick(12);
        realtime span = 2.0 * HALF_NS * count;
        realtime low_at, high_at, at, stop, loss;
        int which;
        logic [1:0] mode;
        case (pick(10))
            0, 1, 2, 3: cycles(count);
            4, 5: begin
                low_at = pick(int'(span) - 200) + 1.0;
                high_at = low_at + 100.0 + pick(int'(span - low_at) - 100);
                which = pick(3);
                fork
                    cycles(count);
                    begin
                        #(low_at);
                        if (which != 1) EN = 1'b0;
                        if (which != 0) RST_N = 1'b0;
                        #(high_at - low_at);
                        if (pick(4) != 0) begin
                            EN = 1'b1;
                            RST_N = 1'b1;
                        end
                    end
                join
            end
            6: begin
                at = HALF_NS * pick(2 * count) + 200.0 + pick(600);
                mode = pick(4);
                fork
                    cycles(count);
                    #(at) {TM1, TM0} = mode;
                join
            end
            7: begin
                stop = 200.0 + pick(5000);
                if (pick(2) != 0)
                    #(HALF_NS) rise();
                #(stop);
                if (pick(2) != 0) begin
                    EN = 1'b1;
                    RST_N = 1'b1;
                end else
                    {TM1, TM0} = pick(4);
                #(stop);
                if (CLK)
                    #(HALF_NS) fall();
            end
            8: begin
                EN = 1'b1;
                RST_N = 1'b1;
                cycles(count);
            end
            9: begin
                loss = 100.0 + pick(int'(span) - 100);
                fork
                    cycles(count);
                    begin
                        #(pick(int'(span - loss)));
                        VDL_OK = 1'b0;
                        #(loss) VDL_OK = 1'b1;
                    end
                join
            end
        endcase
    endtask

    // ---- run ----

    initial begin
        #(WATCHDOG_NS) $fatal(1, "fc_ctrl_tb: watchdog, the bench did not reach its end");
    end

    initial begin
        power_up();
        steady_chop(2'b00, CHOP_CYCLES);
        steady_chop(2'b11, CHOP_CYCLES);
        for (int mode = 1; mode < 3; mode++)
            for (int from = 0; from < 2; from++) begin
                test_mode(mode[1:0], from[0], 2'b00);
                test_mode(mode[1:0], from[0], 2'b11);
                test_mode(mode[1:0], from[0], ~mode[1:0]);
            end
        for (int which = 0; which < 3; which++)
            for (int mode = 0; mode < 4; mode++)
                for (int high = 0; high < 2; high++)
                    clear(which, mode[1:0], high[0]);
        supply_loss();

        EN = 1'b1;
        RST_N = 1'b1;
        for (int step = 0; step < RANDOM_STEPS; step++)
            random_step();
        EN = 1'b1;
        RST_N = 1'b1;
        {TM1, TM0} = 2'b00;
        #(HALF_NS / 2) steady_chop(2'b00, 10);
        #(4.0 * HALF_NS);

        $display("chop periods timed %0d: period %.3f to %.3f ns, duty %.3f to %.3f %%",
                 periods, period_min, period_max, duty_min, duty_max);
        $display("output comparisons %0d, toggles checked %0d, PHA periods %0d, fc_ls model faults %0d",
                 compared, toggles, ls.pha_periods, ls.faults);
        if (periods < CHOP_CYCLES - 4)
            fail($sformatf("only %0d chop periods timed", periods));
        $display("failures = %0d", failures + ls.faults);
        $finish;
    end

endmodule
