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
    localparam int RELEASE_FALL = 2;          // NQ_L fall at which NS_L rises
    localparam realtime WATCHDOG_NS = 1.0e9;

    // RST_N, EN and NE are unknown for the first 0.1 ns and then low, as at power-up: an
    // asynchronous clear acts on its edge in the RTL, and a level from time zero has none
    logic CLK = 1'b0, RST_N, EN, TM1 = 1'b0, TM0 = 1'b0, NE, VDL_OK = 1'b1;
    wire  PH_L, EN_L, NQ_L, NB_L, NS_L;
    wire  ref_ph_l, ref_en_l, ref_nq_l, ref_nb_l, ref_ns_l;
    wire  PHA, PHAB, PHB, PHBB, DA, DAB, DB, DBB, ENH, ENHB;

    fc_ctrl dut (
        .CLK, .RST_N, .EN, .TM1, .TM0, .NE, .PH_L, .EN_L, .NQ_L, .NB_L, .NS_L
    );

    fc_ctrl_ref #(.RELEASE_FALL(RELEASE_FALL)) reference (
        .CLK, .RST_N, .EN, .TM1, .TM0, .NE,
        .PH_L(ref_ph_l), .EN_L(ref_en_l), .NQ_L(ref_nq_l), .NB_L(ref_nb_l), .NS_L(ref_ns_l)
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

    function automatic logic notch_enabled();
        return enabled() && NE === 1'b1;
    endfunction

    // ---- outputs against the reference, and the notch's lines while quiet ----

    int compared = 0;
    always @(CLK, RST_N, EN, TM1, TM0, NE, PH_L, EN_L, NQ_L, NB_L, NS_L)
        #(SETTLE_NS) begin
            compared++;
            if ({PH_L, EN_L, NQ_L, NB_L, NS_L} !== {ref_ph_l, ref_en_l, ref_nq_l, ref_nb_l, ref_ns_l})
                fail($sformatf("PH_L EN_L NQ_L NB_L NS_L %b%b%b%b%b, reference %b%b%b%b%b (EN %b RST_N %b TM %b%b NE %b)",
                               PH_L, EN_L, NQ_L, NB_L, NS_L, ref_ph_l, ref_en_l, ref_nq_l, ref_nb_l, ref_ns_l,
                               EN, RST_N, TM1, TM0, NE));
            if (!notch_enabled() && (NS_L !== 1'b0 || NB_L !== 1'b0))
                fail($sformatf("NS_L %b NB_L %b while cleared (EN %b RST_N %b TM %b%b NE %b)",
                               NS_L, NB_L, EN, RST_N, TM1, TM0, NE));
            if (!notch_enabled() && NQ_L !== 1'b0)
                fail($sformatf("NQ_L %b with EN %b RST_N %b NE %b", NQ_L, EN, RST_N, NE));
            if (NS_L === 1'b0 && NB_L !== 1'b0)
                fail($sformatf("NB_L %b while NS_L is low", NB_L));
        end

    // ---- clock, and PH_L at each clock edge ----

    realtime last_input = -1.0e9;   // last change of EN, RST_N, TM1, TM0 or NE
    realtime last_rise = -1.0e9, last_fall = -1.0e9;
    logic    before_edge;
    logic [3:0] lines_before;       // EN_L, NQ_L, NB_L and NS_L before a clock edge
    int      toggles = 0;

    always @(EN, RST_N, TM1, TM0, NE)
        last_input = $realtime;

    task automatic rise();
        before_edge = PH_L;
        lines_before = {EN_L, NQ_L, NB_L, NS_L};
        CLK = 1'b1;
    endtask

    task automatic fall();
        before_edge = PH_L;
        lines_before = {EN_L, NQ_L, NB_L, NS_L};
        CLK = 1'b0;
    endtask

    function automatic logic steady_inputs();
        return $realtime - last_input > 1.0 + SETTLE_NS;
    endfunction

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
        #(SETTLE_NS) begin
            if (steady_inputs() && enabled() && chop_mode()) begin
                toggles++;
                if (PH_L !== ~before_edge)
                    fail($sformatf("PH_L %b did not toggle at the rising clock edge", PH_L));
            end
            if (steady_inputs() && {EN_L, NQ_L, NB_L, NS_L} !== lines_before)
                fail($sformatf("EN_L NQ_L NB_L NS_L moved from %b to %b at a rising clock edge",
                               lines_before, {EN_L, NQ_L, NB_L, NS_L}));
        end
    end

    always @(negedge CLK) begin
        last_fall = $realtime;
        #(SETTLE_NS)
            if (steady_inputs() && PH_L !== before_edge)
                fail("PH_L moved at a falling clock edge");
    end

    // ---- the notch's lines at each falling clock edge ----

    // The divider as seen from the outputs: taken from PH_L at each rising edge while chopping,
    // and toggled at each rising edge while a phase is held. A clear or a release within a
    // nanosecond of an edge leaves it unknown until the next chopping edge.
    logic phase = 1'b0, phase_known = 1'b1;

    always @(EN, RST_N)
        if (!enabled()) begin
            phase = 1'b0;
            phase_known = 1'b1;
        end else if ($realtime - last_rise <= 1.0)
            phase_known = 1'b0;

    always @(posedge CLK)
        #(SETTLE_NS)
            if (enabled()) begin
                if (!steady_inputs())
                    phase_known = 1'b0;
                else if (chop_mode()) begin
                    phase = PH_L;
                    phase_known = 1'b1;
                end else
                    phase = ~phase;
            end

    // NQ_L falls since the notch was last quiet, counted from the outputs. EN, RST_N and NE
    // clear the count at once; a held phase clears it at each falling edge that sees it. An
    // input change within a nanosecond of a falling edge leaves the count unknown until the
    // next clear.
    int      falls_seen = 0, releases = 0, bank_toggles = 0, quarter_checks = 0;
    logic    falls_known = 1'b1;
    realtime quiet_end = -1.0e9;
    realtime release_min = 1.0e9, release_max = 0;
    logic    was_quiet = 1'b1;

    always @(EN, RST_N)
        if (!enabled()) begin
            falls_seen = 0;
            falls_known = 1'b1;
            was_quiet = 1'b1;
        end else if (was_quiet && NE === 1'b1 && TM1 === TM0) begin
            was_quiet = 1'b0;
            quiet_end = $realtime;
            if ($realtime - last_fall <= 1.0)
                falls_known = 1'b0;
        end

    always @(negedge CLK)
        #(SETTLE_NS) begin
            logic nq_before, nb_before, ns_before, quarter_fell;
            {nq_before, nb_before, ns_before} = lines_before[2:0];
            quarter_fell = nq_before === 1'b1 && NQ_L === 1'b0;
            if (steady_inputs() && notch_enabled()) begin
                if (phase_known) begin
                    quarter_checks++;
                    if (NQ_L !== phase)
                        fail($sformatf("NQ_L %b, the divider %b half a clock period earlier", NQ_L, phase));
                end
            end
            if (enabled() && !steady_inputs())
                falls_known = 1'b0;
            else if (enabled() && (NE !== 1'b1 || TM1 !== TM0)) begin
                falls_seen = 0;
                falls_known = 1'b1;
                was_quiet = 1'b1;
                quiet_end = $realtime - SETTLE_NS;
                if (NS_L !== 1'b0 || NB_L !== 1'b0)
                    fail($sformatf("NS_L %b NB_L %b after a falling edge with TM %b%b NE %b", NS_L, NB_L, TM1, TM0, NE));
            end else if (notch_enabled()) begin
                was_quiet = 1'b0;
                if (quarter_fell && falls_known)
                    falls_seen++;
                if (ns_before === 1'b1 && NS_L === 1'b1) begin
                    if (NB_L !== (nb_before ^ quarter_fell))
                        fail($sformatf("NB_L %b from %b with NQ_L %b to %b", NB_L, nb_before, nq_before, NQ_L));
                    if (NB_L !== nb_before)
                        bank_toggles++;
                end
                if (ns_before === 1'b0 && NS_L === 1'b1) begin
                    if (falls_known && (falls_seen != RELEASE_FALL || !quarter_fell))
                        fail($sformatf("NS_L rose at NQ_L fall %0d (NQ_L %b to %b)", falls_seen, nq_before, NQ_L));
                    if (NB_L !== 1'b0)
                        fail("NB_L high as NS_L rose");
                    if ($realtime - SETTLE_NS - quiet_end < 4.0 * HALF_NS * (RELEASE_FALL - 1))
                        fail($sformatf("NS_L rose %.3f ns after the notch was quiet", $realtime - SETTLE_NS - quiet_end));
                    releases++;
                    if ($realtime - SETTLE_NS - quiet_end < release_min) release_min = $realtime - SETTLE_NS - quiet_end;
                    if ($realtime - SETTLE_NS - quiet_end > release_max) release_max = $realtime - SETTLE_NS - quiet_end;
                end
                if (falls_known && falls_seen >= RELEASE_FALL && NS_L !== 1'b1)
                    fail($sformatf("NS_L low after NQ_L fall %0d", falls_seen));
            end
        end

    // A notch line moves once for each clock edge or input change: a second move with neither
    // in between is a glitch.
    realtime nq_moved = -1.0e9, nb_moved = -1.0e9, ns_moved = -1.0e9;

    task automatic glitch(input string line, inout realtime moved);
        if (moved > 0 && last_input <= moved && last_rise <= moved && last_fall <= moved)
            fail($sformatf("%s moved twice within %.3f ns", line, $realtime - moved));
        moved = $realtime;
    endtask

    always @(NQ_L) glitch("NQ_L", nq_moved);
    always @(NB_L) glitch("NB_L", nb_moved);
    always @(NS_L) glitch("NS_L", ns_moved);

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
    // The test mode changes a quarter of a half period after a task starts, here and in the
    // tasks below, so never at a clock edge: the notch's flip-flops take a held phase at the
    // falling edge, and a change at the very edge is a race that neither circuit nor reference
    // decides.
    task automatic steady_chop(input logic [1:0] mode, input int count);
        #(HALF_NS / 4) {TM1, TM0} = mode;
        cycles(1);
        steady = 1'b1;
        halves = 0;
        high_valid = 1'b0;
        cycles(count);
        steady = 1'b0;
    endtask

    // ---- directed sequences ----

    int ph_l_edges = 0, nq_edges = 0;
    always @(ph_l_edge)
        ph_l_edges++;
    always @(NQ_L)
        nq_edges++;

    task automatic expect_outputs(input logic ph_l, input logic en_l, input string where);
        if (PH_L !== ph_l || EN_L !== en_l)
            fail($sformatf("%s: PH_L %b EN_L %b, expected %b %b", where, PH_L, EN_L, ph_l, en_l));
    endtask

    realtime ns_rose_at = -1.0e9;
    always @(posedge NS_L)
        ns_rose_at = $realtime;

    // the ways of making the notch quiet, each undone by the same input
    task automatic make_quiet(input int how, input logic on);
        case (how)
            0: NE = ~on;
            1: EN = ~on;
            2: RST_N = ~on;
            3: {TM1, TM0} = on ? 2'b01 : 2'b00;
            4: {TM1, TM0} = on ? 2'b10 : 2'b00;
        endcase
    endtask

    // a running notch made quiet half-way between clock edges after either phase, then released
    task automatic notch_release(input int how, input logic from_phase);
        int edges;
        realtime released_at;
        {RST_N, EN, TM1, TM0, NE} = 5'b11001;
        cycles(2 * (RELEASE_FALL + 1));
        if (NS_L !== 1'b1)
            fail($sformatf("notch not running before quiet %0d", how));
        if (PH_L !== from_phase)
            cycles(1);
        #(HALF_NS / 2) make_quiet(how, 1'b1);
        #(SETTLE_NS);
        // EN, RST_N and NE clear the lines at once, a held phase at the next falling edge
        if (how < 3 && (NS_L !== 1'b0 || NB_L !== 1'b0 || NQ_L !== 1'b0))
            fail($sformatf("quiet %0d from phase %b: NQ_L NB_L NS_L %b%b%b", how, from_phase, NQ_L, NB_L, NS_L));
        #(HALF_NS / 2 - SETTLE_NS);
        edges = nq_edges;
        cycles(HOLD_CYCLES);
        // counted once the last falling edge's NQ_L has settled
        #(SETTLE_NS);
        if (NS_L !== 1'b0 || NB_L !== 1'b0)
            fail($sformatf("quiet %0d from phase %b: NB_L NS_L %b%b after %0d clock cycles",
                           how, from_phase, NB_L, NS_L, HOLD_CYCLES));
        if (nq_edges - edges != (how < 3 ? 0 : HOLD_CYCLES))
            fail($sformatf("quiet %0d: %0d NQ_L edges in %0d clock cycles", how, nq_edges - edges, HOLD_CYCLES));
        #(HALF_NS / 2 - SETTLE_NS) make_quiet(how, 1'b0);
        released_at = $realtime;
        edges = bank_toggles;
        #(HALF_NS / 2) cycles(2 * (RELEASE_FALL + 2));
        // NE low stops NQ_L while the divider runs on, so its first fall after the release can
        // be a whole chop period and a half away
        if (ns_rose_at < released_at + 4.0 * HALF_NS * (RELEASE_FALL - 1)
                || ns_rose_at > released_at + 4.0 * HALF_NS * (RELEASE_FALL + 1))
            fail($sformatf("quiet %0d: NS_L rose %.3f ns after the release", how, ns_rose_at - released_at));
        if (bank_toggles == edges || NS_L !== 1'b1)
            fail($sformatf("quiet %0d: the notch did not run after the release", how));
    endtask

    // quiet again two NQ_L falls after a release for a quarter of a clock period between
    // edges: EN and RST_N start the count afresh; NE low (which gates the lines meanwhile) and
    // a held phase that no falling edge sees leave it running
    task automatic notch_restart(input int how);
        realtime released_at;
        {RST_N, EN, TM1, TM0, NE} = 5'b11001;
        #(HALF_NS / 2) make_quiet(how, 1'b1);
        cycles(2);
        #(HALF_NS / 2) make_quiet(how, 1'b0);
        cycles(2 * (RELEASE_FALL - 1));
        #(HALF_NS / 2) make_quiet(how, 1'b1);
        #(HALF_NS / 4) make_quiet(how, 1'b0);
        released_at = $realtime;
        #(HALF_NS / 4) cycles(2 * (RELEASE_FALL + 1));
        if ((how == 1 || how == 2) && ns_rose_at < released_at + 4.0 * HALF_NS * (RELEASE_FALL - 1))
            fail($sformatf("quiet %0d again: NS_L rose %.3f ns after the release", how, ns_rose_at - released_at));
        // (after NE's own first release the quarter phase starts afresh, so its count's timing is
        // left to the reference comparison)
        if (how >= 3 && ns_rose_at > released_at + 4.0 * HALF_NS)
            fail($sformatf("quiet %0d again: NS_L rose %.3f ns after the release, restarted", how, ns_rose_at - released_at));
        if (NS_L !== 1'b1)
            fail($sformatf("quiet %0d again: NS_L low", how));
    endtask

    // power-up in reset, then released between clock edges
    task automatic power_up();
        #(0.1) {RST_N, EN, TM1, TM0, NE} = 5'b00000;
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
        #(HALF_NS / 4) {TM1, TM0} = 2'b00;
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
        #(HALF_NS / 4) {TM1, TM0} = mode;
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
        #(HALF_NS / 4) {TM1, TM0} = 2'b00;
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
    // 100 ns: fc_ls's drive takes tens of ns to settle after each change of its inputs. Clock
    // edges fall on whole nanoseconds and a clear's edges a quarter nanosecond off them: a
    // release at the very instant of a clock edge is a race that neither circuit nor reference
    // decides.
    task automatic random_step();
        int count = 1 + pick(12);
        realtime span = 2.0 * HALF_NS * count;
        realtime low_at, high_at, at, stop, loss;
        int which;
        logic [1:0] mode;
        case (pick(11))
            0, 1, 2, 3: cycles(count);
            4, 5: begin
                low_at = pick(int'(span) - 200) + 1.25;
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
                case (pick(3))
                    0: begin
                        EN = 1'b1;
                        RST_N = 1'b1;
                    end
                    1: {TM1, TM0} = pick(4);
                    2: NE = pick(4) != 0;
                endcase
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
            10: begin
                at = HALF_NS * pick(2 * count) + 200.0 + pick(600);
                fork
                    cycles(count);
                    #(at) NE = pick(4) != 0;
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
        #(HALF_NS / 2) NE = 1'b1;
        steady_chop(2'b00, CHOP_CYCLES);
        for (int notch = 0; notch < 2; notch++) begin
            NE = notch[0];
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
        end
        for (int how = 0; how < 5; how++) begin
            notch_release(how, 1'b0);
            notch_release(how, 1'b1);
            notch_restart(how);
        end
        supply_loss();

        EN = 1'b1;
        RST_N = 1'b1;
        for (int step = 0; step < RANDOM_STEPS; step++)
            random_step();
        EN = 1'b1;
        RST_N = 1'b1;
        #(HALF_NS / 4) {TM1, TM0} = 2'b00;
        #(HALF_NS / 2) steady_chop(2'b00, 10);
        #(4.0 * HALF_NS);

        $display("chop periods timed %0d: period %.3f to %.3f ns, duty %.3f to %.3f %%",
                 periods, period_min, period_max, duty_min, duty_max);
        $display("output comparisons %0d, toggles checked %0d, PHA periods %0d, fc_ls model faults %0d",
                 compared, toggles, ls.pha_periods, ls.faults);
        $display("NQ_L checked at %0d falling edges, NS_L released %0d times (%.3f to %.3f ns after quiet), NB_L toggles %0d",
                 quarter_checks, releases, release_min, release_max, bank_toggles);
        if (periods < CHOP_CYCLES - 4)
            fail($sformatf("only %0d chop periods timed", periods));
        if (releases == 0 || quarter_checks == 0)
            fail("the notch's lines were never checked");
        $display("failures = %0d", failures + ls.faults);
        $finish;
    end

endmodule
