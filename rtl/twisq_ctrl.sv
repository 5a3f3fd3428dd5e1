// Conversion control of the single-slope converter, for one comparator or for the I/Q pair's two on
// one ramp. Each frame holds the ramp in reset for 8 clocks and lets it run for 128, and the first
// ramp clock at which a comparator's synchronised CMP is high becomes its code (CODE[7n+6:7n] for
// CMP[n]). The synchroniser's 2-clock latency is taken off the count and the window runs 2 clocks
// into the next frame, so a trip at ramp clock k gives code k (127 when CMP never rises, 0 when it is
// already high on the last reset clock). VALID is a one-clock pulse that comes one clock after the
// codes and CODE_RANGE change, so either edge of VALID reads settled codes.

`timescale 1ps / 1ps

module twisq_ctrl #(
    parameter int COMPARATORS = 1
) (
    input  logic                     CLK,
    input  logic                     RST_N,
    input  logic [COMPARATORS-1:0]   CMP,
    input  logic                     RANGE,
    output logic                     RAMP_RST,
    output logic                     RANGE_SEL,
    output logic [7*COMPARATORS-1:0] CODE,
    output logic                     VALID,
    output logic                     CODE_RANGE
);

    if (COMPARATORS != 1 && COMPARATORS != 2) begin : bad_comparators
        $error("twisq_ctrl is built for one or two comparators only");
    end

    localparam logic [7:0] RESET_CLOCKS = 8'd8;
    localparam logic [7:0] FRAME_CLOCKS = 8'd136;
    localparam logic [7:0] LATENCY = 8'd2;
    localparam logic [7:0] LAST = FRAME_CLOCKS - 8'd1;

    // Reset release synchroniser
    logic reset_meta, reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // CMP synchronisers, one a comparator
    logic [COMPARATORS-1:0] cmp_meta, cmp_sync;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            cmp_meta <= '0;
            cmp_sync <= '0;
        end else begin
            cmp_meta <= CMP;
            cmp_sync <= cmp_meta;
        end
    end

    // Frame position and ramp control. RANGE comes from the AGC in this clock domain, so it is
    // sampled without a synchroniser. The first frame after reset runs on the wide range.
    logic [7:0] position, next_position;

    assign next_position = (position == LAST) ? 8'd0 : position + 8'd1;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            position <= 8'd0;
            RAMP_RST <= 1'b1;
            RANGE_SEL <= 1'b0;
        end else begin
            position <= next_position;
            RAMP_RST <= next_position < RESET_CLOCKS;
            if (next_position == 8'd0)
                RANGE_SEL <= RANGE;
        end
    end

    // cmp_sync shows CMP as it was at the end of the clock at sample_position, LATENCY clocks back.
    // The window runs over sample_position, so it ends LATENCY clocks into the next frame.
    logic [7:0] sample_position;

    assign sample_position = (position >= LATENCY) ? position - LATENCY
                                                   : position + FRAME_CLOCKS - LATENCY;

    logic idle_check, in_window, window_end;

    assign idle_check = position == RESET_CLOCKS - 8'd1;
    assign in_window = sample_position >= RESET_CLOCKS;
    assign window_end = sample_position == LAST;

    // Frame start and range
    logic armed, latched, frame_range;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            armed <= 1'b0;
            frame_range <= 1'b0;
        end else if (sample_position == 8'd0) begin
            armed <= 1'b1;
            frame_range <= RANGE_SEL;
        end
    end

    // Trip capture, one a comparator
    logic [7:0] ramp_clock;
    logic [7*COMPARATORS-1:0] frame_code;

    assign ramp_clock = sample_position - RESET_CLOCKS;

    for (genvar k = 0; k < COMPARATORS; k++) begin : capture
        logic       tripped;
        logic [6:0] trip_code;

        always_ff @(posedge CLK or negedge reset_n) begin
            if (!reset_n) begin
                tripped <= 1'b0;
                trip_code <= 7'd0;
            end else if (window_end) begin
                tripped <= 1'b0;
            end else if (!tripped && cmp_sync[k] && (idle_check || in_window)) begin
                tripped <= 1'b1;
                trip_code <= idle_check ? 7'd0 : ramp_clock[6:0];
            end
        end

        assign frame_code[7*k +: 7] = tripped ? trip_code : 7'd127;
    end

    // Result latch
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CODE <= '0;
            CODE_RANGE <= 1'b0;
            latched <= 1'b0;
            VALID <= 1'b0;
        end else begin
            latched <= armed && window_end;
            VALID <= latched;
            if (armed && window_end) begin
                CODE <= frame_code;
                CODE_RANGE <= frame_range;
            end
        end
    end

endmodule
