// Gain-step controller reset test
`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS = 1000.0 / 16.368;

    logic       CLK = 1'b0;
    logic       EN = 1'b1;
    logic       OVER = 1'b0;
    logic       UNDER = 1'b0;
    logic [1:0] MODE = 2'b00;
    logic [1:0] DWELL = 2'd0;
    wire        GAIN_LOW;

    integer unknown_outputs = 0;
    integer checks = 0;
    integer seed = 1;
    integer max_cycles = 20000;
    integer edges = 0;
    logic   watching = 1'b0;

    gain_control dut (.*);

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // stop a run that goes past its clock count
    always @(posedge CLK) begin
        edges++;
        if (edges > max_cycles) begin
            $display("FAIL at %0.3f ns: clock limit of %0d edges passed", $realtime, max_cycles);
            $finish;
        end
    end

    task automatic check(input string when);
        checks++;
        if ($isunknown(GAIN_LOW)) begin
            unknown_outputs++;
            $display("FAIL at %0.3f ns: GAIN_LOW is %b %s", $realtime, GAIN_LOW, when);
        end
    endtask

    // drive the other inputs between edges
    // The comparators change their outputs just after the rising edge. MODE
    // and DWELL change at random times, each about once in 50 clocks.
    always @(posedge CLK) begin
        #2;
        OVER = $dist_uniform(seed, 0, 3) != 0;
        UNDER = $dist_uniform(seed, 0, 3) == 0;
        #(PERIOD_NS / 3.0);
        if ($dist_uniform(seed, 0, 49) == 0)
            MODE = $dist_uniform(seed, 0, 3);
        if ($dist_uniform(seed, 0, 49) == 0)
            DWELL = $dist_uniform(seed, 0, 3);
    end

    // check the output after every rising edge once EN has gone low
    always @(posedge CLK)
        if (watching) begin
            #1;
            check("after a rising edge");
        end

    initial begin
        integer offset;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("max_cycles=%d", max_cycles));
        $display("reset_tb: seed %0d, limit %0d clocks", seed, max_cycles);

        // run from unknown registers with EN high
        $display("reset_tb: EN high from the start");
        repeat (20) @(posedge CLK);
        $display("reset_tb: GAIN_LOW is %b before EN goes low", GAIN_LOW);

        // take EN low away from the clock edges
        offset = $dist_uniform(seed, 10, 50);
        #(offset);
        EN = 1'b0;
        watching = 1'b1;
        $display("reset_tb: EN low at %0.3f ns", $realtime);
        #1;
        check("1 ns after EN fell");
        repeat (10) @(posedge CLK);

        // release EN away from the clock edges
        offset = $dist_uniform(seed, 10, 50);
        #(offset);
        EN = 1'b1;
        $display("reset_tb: EN high at %0.3f ns", $realtime);
        #1;
        check("1 ns after EN rose");
        repeat (5000) @(posedge CLK);
        #2;

        // reset again from a running state
        EN = 1'b0;
        $display("reset_tb: EN low at %0.3f ns", $realtime);
        #1;
        check("1 ns after EN fell");
        repeat (3) @(posedge CLK);
        #20 EN = 1'b1;
        $display("reset_tb: EN high at %0.3f ns", $realtime);
        repeat (5000) @(posedge CLK);
        #2;

        $display("reset_tb: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
