// Gain-step controller
`timescale 1ns/1ps

module gain_control (
    input  logic       CLK,
    input  logic       EN,
    input  logic       OVER,
    input  logic       UNDER,
    input  logic [1:0] MODE,
    input  logic [1:0] DWELL,
    output logic       GAIN_LOW
);

    localparam logic [2:0] SETTLE_EDGES = 3'd5;

    // OVER and UNDER come from comparators clocked by this CLK, which present
    // settled outputs at the rising edge, so they are sampled without a
    // synchroniser. EN, MODE and DWELL are pins with no timing relation to CLK.

    logic [1:0]  enable_sync;
    logic        reset_n;
    logic [2:0]  settle_count;
    logic        settled;
    logic [3:0]  config_meta;
    logic [3:0]  config_sync;
    logic [1:0]  mode;
    logic [1:0]  dwell;
    logic        forced_high;
    logic        forced_low;
    logic [15:0] dwell_last;
    logic        gain_low;
    logic        over_last;
    logic [15:0] under_count;
    logic        gain_low_next;
    logic        over_last_next;
    logic [15:0] under_count_next;

    // synchronise the reset release
    // EN low clears both stages at once, so the reset takes hold without a
    // clock. After EN rises, the reset lifts at the second rising edge.
    always_ff @(posedge CLK or negedge EN)
        if (!EN)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};

    assign reset_n = enable_sync[1];

    // hold the state while the detectors settle
    // The detectors' bias takes up to about 450 ns after EN (ss, -40 C), and
    // until then the comparators decide on near-zero inputs. The state holds
    // and the counts stay at zero for five edges after the reset lifts, so
    // the state first acts at the eighth rising edge after EN rises.
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n)
            settle_count <= 3'd0;
        else if (!settled)
            settle_count <= settle_count + 3'd1;

    assign settled = settle_count == SETTLE_EDGES;

    // synchronise MODE and DWELL
    // These stages have no reset. They keep sampling while EN is low, so the
    // state logic sees the pins' values from its first edge out of reset.
    always_ff @(posedge CLK) begin
        config_meta <= {MODE, DWELL};
        config_sync <= config_meta;
    end

    assign mode = config_sync[3:2];
    assign dwell = config_sync[1:0];

    // decode the mode
    // MODE 01 and 10 set the state at the third rising edge after MODE changes
    // (two synchroniser stages, then the state register) and hold both counts
    // at zero. Leaving either for 00 or 11 keeps the present state and starts
    // both counts afresh, so a step needs two new OVER edges or a whole new
    // dwell. A change between 00 and 11 whose bits are sampled on different
    // edges passes through a forced code for one clock.
    assign forced_high = mode == 2'b01;
    assign forced_low = mode == 2'b10;

    // pick the dwell's last count, 2^(10 + 2 DWELL) - 1
    always_comb
        case (dwell)
            2'd0: dwell_last = 16'd1023;
            2'd1: dwell_last = 16'd4095;
            2'd2: dwell_last = 16'd16383;
            default: dwell_last = 16'd65535;
        endcase

    // compute the next state
    // A count at or past the dwell's last value releases at the next UNDER
    // edge, so a shorter DWELL written during a dwell never wraps the count.
    always_comb begin
        gain_low_next = gain_low;
        over_last_next = 1'b0;
        under_count_next = 16'd0;

        if (!settled) begin
            gain_low_next = 1'b0;
        end else if (forced_high || forced_low) begin
            gain_low_next = forced_low;
        end else if (!gain_low) begin
            if (OVER && over_last)
                gain_low_next = 1'b1;
            else
                over_last_next = OVER;
        end else if (UNDER) begin
            if (under_count >= dwell_last)
                gain_low_next = 1'b0;
            else
                under_count_next = under_count + 16'd1;
        end
    end

    // hold the state
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            gain_low <= 1'b0;
            over_last <= 1'b0;
            under_count <= 16'd0;
        end else begin
            gain_low <= gain_low_next;
            over_last <= over_last_next;
            under_count <= under_count_next;
        end

    assign GAIN_LOW = gain_low;

endmodule
