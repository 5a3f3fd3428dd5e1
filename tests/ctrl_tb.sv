// Self-checking testbench of twisq_ctrl, the channel's build and the I/Q pair's side by side, against
// a frame-level reference model. Prints "failures = N" and "unknown_outputs = N" (output bits ever
// seen as X or Z after reset), each the sum over both builds.

`timescale 1ps / 1ps

module ctrl_tb;

    localparam int HALF_PERIOD = 15625;
    localparam int FRAME = 136;
    localparam int RESET_CLOCKS = 8;
    localparam int HIGH_THROUGH_RESET = -1;
    localparam int HIGH_IN_RESET_ONLY = -2;
    localparam int NEVER = 128;
    localparam int FROM_LEVEL = 1000;

    localparam int OUTPUTS = 11 + 18;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CMP = 1'bx;
    logic       RANGE = 1'bx;
    wire        RAMP_RST, RANGE_SEL, VALID, CODE_RANGE;
    wire  [6:0] CODE;

    twisq_ctrl dut (.*);

    // The pair's build through its own top. Its I sees the same frames as the channel's build, each
    // on a ramp that follows its own build's RAMP_RST and RANGE_SEL.
    logic [1:0]  PAIR_CMP = 2'bx;
    wire         PAIR_RAMP_RST, PAIR_RANGE_SEL, PAIR_VALID, PAIR_CODE_RANGE;
    wire  [6:0]  CODE_I, CODE_Q;
    wire  [13:0] PAIR_CODE = {CODE_Q, CODE_I};

    twisq_ctrl_iq pair (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .CMP_I     (PAIR_CMP[0]),
        .CMP_Q     (PAIR_CMP[1]),
        .RANGE     (RANGE),
        .RAMP_RST  (PAIR_RAMP_RST),
        .RANGE_SEL (PAIR_RANGE_SEL),
        .CODE_I    (CODE_I),
        .CODE_Q    (CODE_Q),
        .VALID     (PAIR_VALID),
        .CODE_RANGE(PAIR_CODE_RANGE)
    );

    always #HALF_PERIOD CLK = ~CLK;

    int failures = 0;
    int checks = 0;
    logic [OUTPUTS-1:0] ever_unknown = '0;
    bit watching = 1'b0;

    function automatic logic [OUTPUTS-1:0] outputs();
        return {RAMP_RST, RANGE_SEL, CODE, VALID, CODE_RANGE,
                PAIR_RAMP_RST, PAIR_RANGE_SEL, PAIR_CODE, PAIR_VALID, PAIR_CODE_RANGE};
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    task automatic check_known();
        logic [OUTPUTS-1:0] now = outputs();
        for (int i = 0; i < OUTPUTS; i++)
            if (now[i] === 1'bx || now[i] === 1'bz)
                ever_unknown[i] = 1'b1;
        checks++;
    endtask

    task automatic check_reset_values(input string when);
        check_known();
        check(outputs() === {1'b1, 1'b0, 7'd0, 1'b0, 1'b0, 1'b1, 1'b0, 14'd0, 1'b0, 1'b0},
              $sformatf("outputs %b not at their reset values %s", outputs(), when));
    endtask

    // Every output change from the first reset on is checked as well, so an X or Z between the
    // clocked checks still counts.
    always @(RAMP_RST, RANGE_SEL, CODE, VALID, CODE_RANGE,
             PAIR_RAMP_RST, PAIR_RANGE_SEL, PAIR_CODE, PAIR_VALID, PAIR_CODE_RANGE)
        if (watching)
            check_known();

    // Reference model: the code that a frame's CMP gives. cmp[c] is CMP at the end of frame clock c.
    // CMP at the end of reset clock 5 is what the synchroniser shows on the last reset clock.
    function automatic int model_code(input logic [FRAME-1:0] cmp);
        if (cmp[RESET_CLOCKS - 3])
            return 0;
        for (int c = RESET_CLOCKS; c < FRAME; c++)
            if (cmp[c])
                return c - RESET_CLOCKS;
        return 127;
    endfunction

    // Code of a channel frame. The filtered level is in narrow-range ramp steps, and the wide range's
    // ramp rises 4 steps a clock. A level below the ramp's reset value trips in reset.
    function automatic int level_code(input int level, input logic narrow);
        int steps = level / (narrow ? 1 : 4);
        if (level < 0)
            return 0;
        return steps > 127 ? 127 : steps;
    endfunction

    // CMP that a case drives in frame clock c; trip is the ramp clock at which CMP rises.
    function automatic logic case_cmp(input int trip, input int c, input logic carried);
        if (trip == HIGH_THROUGH_RESET)
            return 1'b1;
        if (trip == HIGH_IN_RESET_ONLY)
            return c < RESET_CLOCKS || c >= RESET_CLOCKS + 50;
        if (c < 2)
            return carried;
        return trip < NEVER && c >= RESET_CLOCKS + trip;
    endfunction

    // CMP of one comparator, from its case or from a ramp against its level
    function automatic logic frame_cmp(input int trip, input int level, input int ramp, input int c,
                                       input logic carried);
        if (trip == FROM_LEVEL)
            return ramp > level;
        return case_cmp(trip, c, carried);
    endfunction

    // Code of one comparator's frame
    function automatic int frame_code(input int trip, input int level, input logic narrow,
                                      input logic [FRAME-1:0] cmp);
        return trip == FROM_LEVEL ? level_code(level, narrow) : model_code(cmp);
    endfunction

    function automatic string frame_case(input int trip, input int level);
        if (trip == FROM_LEVEL)
            return $sformatf("level %0d", level);
        return $sformatf("trip %0d", trip);
    endfunction

    // Cases: trips[f] and ranges[f] drive frame f after a reset release, for the channel's build and
    // the pair's I, and trips_q[f] drives the pair's Q. ranges[f] is set up in frame f - 1, and the
    // first frame after reset always runs on the wide range. A frame whose trip is FROM_LEVEL is a
    // channel frame: CMP comes from a ramp that follows the controller's own RAMP_RST and RANGE_SEL
    // against levels[f] (levels_q[f] for Q), so a range taken at the wrong time moves the code.
    int trips[$];
    int trips_q[$];
    logic ranges[$];
    int levels[$];
    int levels_q[$];

    // Icarus crashes on queues passed to a task, so run_frames reads the module's own.
    task automatic run_frames();
        logic [FRAME-1:0] cmp = '0, cmp_q = '0;
        int expected_code = 0, held_code = 0, ramp = 0;
        int expected_q = 0, held_q = 0, pair_ramp = 0;
        logic expected_range = 1'b0, held_range = 1'b0, range_sel = 1'b0, carried = 1'b0, carried_q = 1'b0;
        logic [6:0] code_before_valid;
        logic [13:0] pair_before_valid;
        bit channel;
        string last_case, last_case_q;

        if (trips_q.size() != trips.size()) begin
            $display("FAIL: %0d frames for I and %0d for Q", trips.size(), trips_q.size());
            failures++;
        end

        for (int f = 0; f <= trips.size(); f++) begin
            channel = f < trips.size() && trips[f] == FROM_LEVEL;
            for (int c = 0; c < FRAME; c++) begin
                @(posedge CLK);
                #5000;

                // stimulus
                ramp = RAMP_RST ? 0 : ramp + (RANGE_SEL ? 1 : 4);
                pair_ramp = PAIR_RAMP_RST ? 0 : pair_ramp + (PAIR_RANGE_SEL ? 1 : 4);
                if (f < trips.size()) begin
                    CMP = frame_cmp(trips[f], channel ? levels[f] : 0, ramp, c, carried);
                    PAIR_CMP[0] = frame_cmp(trips[f], channel ? levels[f] : 0, pair_ramp, c, carried);
                    PAIR_CMP[1] = frame_cmp(trips_q[f], trips_q[f] == FROM_LEVEL ? levels_q[f] : 0,
                                            pair_ramp, c, carried_q);
                    cmp[c] = CMP;
                    cmp_q[c] = PAIR_CMP[1];
                end

                // RANGE moves in the middle of the ramp, and a channel frame also has it flip on either
                // side of the frame start
                if (channel && c == 1)
                    RANGE = ~ranges[f];
                if (f + 1 < trips.size()) begin
                    if (channel) begin
                        if (c == RESET_CLOCKS + 10) RANGE = ranges[f + 1];
                        if (c == FRAME - 2) RANGE = ~ranges[f + 1];
                        if (c == FRAME - 1) RANGE = ranges[f + 1];
                    end else begin
                        if (c == 40) RANGE = ~ranges[f + 1];
                        if (c == 100) RANGE = ranges[f + 1];
                    end
                end

                // frame timing and range
                check_known();
                check(RAMP_RST === (c < RESET_CLOCKS), $sformatf("RAMP_RST %b in frame %0d clock %0d", RAMP_RST, f, c));
                check(PAIR_RAMP_RST === (c < RESET_CLOCKS), $sformatf("pair: RAMP_RST %b in frame %0d clock %0d", PAIR_RAMP_RST, f, c));
                if (f < trips.size()) begin
                    check(RANGE_SEL === range_sel, $sformatf("RANGE_SEL %b in frame %0d, expected %b", RANGE_SEL, f, range_sel));
                    check(PAIR_RANGE_SEL === range_sel, $sformatf("pair: RANGE_SEL %b in frame %0d, expected %b", PAIR_RANGE_SEL, f, range_sel));
                end

                // result of the frame before, held until the next one
                check(VALID === (f > 0 && c == 3), $sformatf("VALID %b in frame %0d clock %0d", VALID, f, c));
                check(PAIR_VALID === (f > 0 && c == 3), $sformatf("pair: VALID %b in frame %0d clock %0d", PAIR_VALID, f, c));
                if (f > 0 && c == 2) begin
                    code_before_valid = CODE;
                    pair_before_valid = PAIR_CODE;
                    held_code = expected_code;
                    held_q = expected_q;
                    held_range = expected_range;
                end
                if (f > 0 && c == 3) begin
                    check(CODE === 7'(expected_code), $sformatf("code %0d for frame %0d, model %0d (%s)", CODE, f - 1, expected_code, last_case));
                    check(CODE === code_before_valid, $sformatf("CODE changes as VALID rises in frame %0d", f));
                    check(CODE_RANGE === expected_range, $sformatf("CODE_RANGE %b for frame %0d", CODE_RANGE, f - 1));
                    check(CODE_I === 7'(expected_code), $sformatf("pair: CODE_I %0d for frame %0d, model %0d (%s)", CODE_I, f - 1, expected_code, last_case));
                    check(CODE_Q === 7'(expected_q), $sformatf("pair: CODE_Q %0d for frame %0d, model %0d (%s)", CODE_Q, f - 1, expected_q, last_case_q));
                    check(PAIR_CODE === pair_before_valid, $sformatf("pair: a code changes as VALID rises in frame %0d", f));
                    check(PAIR_CODE_RANGE === expected_range, $sformatf("pair: CODE_RANGE %b for frame %0d", PAIR_CODE_RANGE, f - 1));
                end
                check(CODE === 7'(held_code) && CODE_RANGE === held_range,
                      $sformatf("CODE %0d and CODE_RANGE %b in frame %0d clock %0d, held %0d and %b", CODE, CODE_RANGE, f, c, held_code, held_range));
                check(CODE_I === 7'(held_code) && CODE_Q === 7'(held_q) && PAIR_CODE_RANGE === held_range,
                      $sformatf("pair: CODE_I %0d, CODE_Q %0d and CODE_RANGE %b in frame %0d clock %0d, held %0d, %0d and %b",
                                CODE_I, CODE_Q, PAIR_CODE_RANGE, f, c, held_code, held_q, held_range));
            end

            if (f < trips.size()) begin
                expected_code = frame_code(trips[f], channel ? levels[f] : 0, range_sel, cmp);
                expected_q = frame_code(trips_q[f], trips_q[f] == FROM_LEVEL ? levels_q[f] : 0, range_sel, cmp_q);
                last_case = frame_case(trips[f], channel ? levels[f] : 0);
                last_case_q = frame_case(trips_q[f], trips_q[f] == FROM_LEVEL ? levels_q[f] : 0);
                expected_range = range_sel;
                carried = cmp[FRAME - 1];
                carried_q = cmp_q[FRAME - 1];
                if (f + 1 < trips.size())
                    range_sel = ranges[f + 1];
            end
        end
    endtask

    task automatic reset_and_release();
        @(posedge CLK);
        #7000;
        RST_N = 1'b0;
        #1000;
        check_reset_values("right after RST_N falls");
        repeat (3) begin
            @(posedge CLK);
            #5000;
            check_reset_values("while RST_N is low");
        end
        #2000;
        RST_N = 1'b1;
        CMP = 1'b0;
        PAIR_CMP = 2'b00;
        RANGE = 1'b0;
        @(posedge CLK);
    endtask

    int seed;

    initial begin
        // Asynchronous reset before any clock edge, with CMP and RANGE unknown
        #1000;
        RST_N = 1'b0;
        #1000;
        check_reset_values("before the first clock edge");
        watching = 1'b1;
        reset_and_release();

        // Cases of R14, then other ramp clocks and the narrow range. Q trips on I's clock, on the clock
        // before or after it, in reset, or never.
        trips = '{40, HIGH_THROUGH_RESET, 0, 1, 2, 125, 126, 127, NEVER, 3, HIGH_IN_RESET_ONLY, 20,
                  HIGH_THROUGH_RESET, 64, 127, NEVER, 0};
        trips_q = '{40, NEVER, 1, 0, HIGH_THROUGH_RESET, 126, 125, 127, 127, NEVER, HIGH_IN_RESET_ONLY, 21,
                    64, 64, NEVER, 126, 0};
        ranges = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 0};
        run_frames();

        // Random frames from a fixed seed, reset in the middle of a frame
        reset_and_release();
        trips = {};
        trips_q = {};
        ranges = {};
        seed = 1234;
        void'($urandom(seed));
        for (int i = 0; i < 24; i++) begin
            trips.push_back(int'($urandom_range(NEVER + 2, 0)) - 1);
            ranges.push_back(i == 0 ? 1'b0 : 1'($urandom_range(1, 0)));
        end
        for (int i = 0; i < 24; i++)
            trips_q.push_back(int'($urandom_range(NEVER + 2, 0)) - 1);
        run_frames();

        repeat (50) @(posedge CLK);
        reset_and_release();
        trips = '{HIGH_THROUGH_RESET, 90};
        trips_q = '{90, HIGH_THROUGH_RESET};
        ranges = '{0, 1};
        run_frames();

        // Channel frames: the range changes in the middle of frames, overload on either range is
        // held at 127 for several frames, and the frame after an overload reads its true code. Level
        // 511 trips on the last ramp clock of the wide range and 512 never does.
        reset_and_release();
        // Q sits a code or two from I, overloads while I reads, and the other way round.
        reset_and_release();
        levels = '{60, 60, 90, 127, 300, 300, 300, 300, 2000, 2000, 511, 512, 3, 3, -1, 100, 100, 100, 1000, 40};
        levels_q = '{64, 59, 2000, 126, 40, 300, -1, 300, 508, 100, 512, 511, 4, 3, 0, 1000, 104, 99, 1000, 2000};
        ranges = '{0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0};
        trips = {};
        trips_q = {};
        foreach (levels[i]) begin
            trips.push_back(FROM_LEVEL);
            trips_q.push_back(FROM_LEVEL);
        end
        run_frames();

        // One comparator never trips while the other runs through its codes, on both ranges
        reset_and_release();
        trips = '{0, 31, 64, 127, NEVER, NEVER, NEVER, NEVER, NEVER, HIGH_THROUGH_RESET};
        trips_q = '{NEVER, NEVER, NEVER, NEVER, 0, 31, 64, 127, HIGH_THROUGH_RESET, NEVER};
        ranges = '{0, 1, 0, 1, 1, 0, 0, 1, 0, 1};
        levels = {};
        levels_q = {};
        run_frames();

        // Q one clock before I, on I's clock or one clock after, at random ramp clocks and ranges
        reset_and_release();
        trips = {};
        trips_q = {};
        ranges = {};
        for (int i = 0; i < 24; i++) begin
            trips.push_back(int'($urandom_range(127, 0)));
            trips_q.push_back(trips[i] + i % 3 - 1);
            if (trips_q[i] < 0)
                trips_q[i] = HIGH_THROUGH_RESET;
            if (trips_q[i] > 127)
                trips_q[i] = NEVER;
            ranges.push_back(i == 0 ? 1'b0 : 1'($urandom_range(1, 0)));
        end
        run_frames();

        if (checks < 10000) begin
            $display("FAIL: only %0d checks ran", checks);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
