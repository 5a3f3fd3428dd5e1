// Self-checking testbench of twisq_ctrl against a frame-level reference model.
// Prints "failures = N" and "unknown_outputs = N" (output bits ever seen as X or Z after reset).

`timescale 1ps / 1ps

module ctrl_tb;

    localparam int HALF_PERIOD = 15625;
    localparam int FRAME = 136;
    localparam int RESET_CLOCKS = 8;
    localparam int HIGH_THROUGH_RESET = -1;
    localparam int HIGH_IN_RESET_ONLY = -2;
    localparam int NEVER = 128;
    localparam int FROM_LEVEL = 1000;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CMP = 1'bx;
    logic       RANGE = 1'bx;
    wire        RAMP_RST, RANGE_SEL, VALID, CODE_RANGE;
    wire  [6:0] CODE;

    twisq_ctrl dut (.*);

    always #HALF_PERIOD CLK = ~CLK;

    int failures = 0;
    int checks = 0;
    logic [10:0] ever_unknown = '0;
    bit watching = 1'b0;

    function automatic logic [10:0] outputs();
        return {RAMP_RST, RANGE_SEL, CODE, VALID, CODE_RANGE};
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
        logic [10:0] now = outputs();
        for (int i = 0; i < 11; i++)
            if (now[i] === 1'bx || now[i] === 1'bz)
                ever_unknown[i] = 1'b1;
        checks++;
    endtask

    task automatic check_reset_values(input string when);
        check_known();
        check(outputs() === {1'b1, 1'b0, 7'd0, 1'b0, 1'b0}, $sformatf("outputs %b not at their reset values %s", outputs(), when));
    endtask

    // Every output change from the first reset on is checked as well, so an X or Z between the
    // clocked checks still counts.
    always @(RAMP_RST, RANGE_SEL, CODE, VALID, CODE_RANGE)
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

    // Cases: trips[f] and ranges[f] drive frame f after a reset release. ranges[f] is set up in
    // frame f - 1, and the first frame after reset always runs on the wide range. A frame whose trip
    // is FROM_LEVEL is a channel frame: CMP comes from a ramp that follows the controller's own
    // RAMP_RST and RANGE_SEL against levels[f], so a range taken at the wrong time moves the code.
    int trips[$];
    logic ranges[$];
    int levels[$];

    // Icarus crashes on queues passed to a task, so run_frames reads the module's own.
    task automatic run_frames();
        logic [FRAME-1:0] cmp = '0;
        int expected_code = 0, held_code = 0, ramp = 0;
        logic expected_range = 1'b0, held_range = 1'b0, range_sel = 1'b0, carried = 1'b0;
        logic [6:0] code_before_valid;
        bit channel;
        string frame_case;

        for (int f = 0; f <= trips.size(); f++) begin
            channel = f < trips.size() && trips[f] == FROM_LEVEL;
            for (int c = 0; c < FRAME; c++) begin
                @(posedge CLK);
                #5000;

                // stimulus
                ramp = RAMP_RST ? 0 : ramp + (RANGE_SEL ? 1 : 4);
                if (channel) begin
                    CMP = ramp > levels[f];
                    cmp[c] = CMP;
                end else if (f < trips.size()) begin
                    CMP = case_cmp(trips[f], c, carried);
                    cmp[c] = CMP;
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
                if (f < trips.size())
                    check(RANGE_SEL === range_sel, $sformatf("RANGE_SEL %b in frame %0d, expected %b", RANGE_SEL, f, range_sel));

                // result of the frame before, held until the next one
                check(VALID === (f > 0 && c == 3), $sformatf("VALID %b in frame %0d clock %0d", VALID, f, c));
                if (f > 0 && c == 2) begin
                    code_before_valid = CODE;
                    held_code = expected_code;
                    held_range = expected_range;
                end
                if (f > 0 && c == 3) begin
                    check(CODE === 7'(expected_code), $sformatf("code %0d for frame %0d, model %0d (%s)", CODE, f - 1, expected_code, frame_case));
                    check(CODE === code_before_valid, $sformatf("CODE changes as VALID rises in frame %0d", f));
                    check(CODE_RANGE === expected_range, $sformatf("CODE_RANGE %b for frame %0d", CODE_RANGE, f - 1));
                end
                check(CODE === 7'(held_code) && CODE_RANGE === held_range,
                      $sformatf("CODE %0d and CODE_RANGE %b in frame %0d clock %0d, held %0d and %b", CODE, CODE_RANGE, f, c, held_code, held_range));
            end

            if (f < trips.size()) begin
                if (channel) begin
                    expected_code = level_code(levels[f], range_sel);
                    frame_case = $sformatf("level %0d", levels[f]);
                end else begin
                    expected_code = model_code(cmp);
                    frame_case = $sformatf("trip %0d", trips[f]);
                end
                expected_range = range_sel;
                carried = cmp[FRAME - 1];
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

        // Cases of R14, then other ramp clocks and the narrow range
        trips = '{40, HIGH_THROUGH_RESET, 0, 1, 2, 125, 126, 127, NEVER, 3, HIGH_IN_RESET_ONLY, 20,
                  HIGH_THROUGH_RESET, 64, 127, NEVER, 0};
        ranges = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 0};
        run_frames();

        // Random frames from a fixed seed, reset in the middle of a frame
        reset_and_release();
        trips = {};
        ranges = {};
        seed = 1234;
        void'($urandom(seed));
        for (int i = 0; i < 24; i++) begin
            trips.push_back(int'($urandom_range(NEVER + 2, 0)) - 1);
            ranges.push_back(i == 0 ? 1'b0 : 1'($urandom_range(1, 0)));
        end
        run_frames();

        repeat (50) @(posedge CLK);
        reset_and_release();
        trips = '{HIGH_THROUGH_RESET, 90};
        ranges = '{0, 1};
        run_frames();

        // Channel frames: the range changes in the middle of frames, overload on either range is
        // held at 127 for several frames, and the frame after an overload reads its true code. Level
        // 511 trips on the last ramp clock of the wide range and 512 never does.
        reset_and_release();
        levels = '{60, 60, 90, 127, 300, 300, 300, 300, 2000, 2000, 511, 512, 3, 3, -1, 100, 100, 100, 1000, 40};
        ranges = '{0, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 0, 1, 1, 0};
        trips = {};
        foreach (levels[i])
            trips.push_back(FROM_LEVEL);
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
