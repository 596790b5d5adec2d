// Gain-step controller testbench
`timescale 1ns/1ps

module gain_control_tb;

    localparam real PERIOD_NS = 1000.0 / 16.368;

    // Input levels in dBm. The model's attack trips above -29 dBm in the high
    // state and its release falls below -33 dBm in the low state.
    localparam real QUIET_DBM = -60.0;
    localparam real JAMMER_DBM = -20.0;
    localparam real WINDOW_DBM = -31.0;

    // Edges from a change of the level to the controller's first edge that
    // sees it (the comparator's latch), and from a change of MODE or DWELL to
    // the first edge that acts on it (two synchroniser stages).
    localparam integer COMPARATOR_EDGES = 1;
    localparam integer SYNC_EDGES = 2;

    // Edges after the reset lifts for which the state holds while the
    // detectors settle.
    localparam integer SETTLE_EDGES = 5;

    logic       CLK = 1'b0;
    logic       EN;
    logic       OVER;
    logic       UNDER;
    logic [1:0] MODE = 2'b00;
    logic [1:0] DWELL = 2'd0;
    logic       GAIN_LOW;

    integer failures = 0;
    integer edges = 0;
    integer seed = 1;
    integer max_cycles = 400000;

    gain_control dut (.*);
    level_model model (.CLK, .EN, .GAIN_LOW, .OVER, .UNDER);

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // report a failure and carry on
    task automatic fail(input string text);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, text);
    endtask

    // stop a run that goes past its clock count
    // The summary line is left out, so the run is read as failed.
    always @(posedge CLK) begin
        edges++;
        if (edges > max_cycles) begin
            $display("FAIL at %0.3f ns: clock limit of %0d edges passed", $realtime, max_cycles);
            $finish;
        end
    end

    // model the expected state
    // The reference counts runs of OVER and UNDER edges as the behaviour states them and
    // is compared with GAIN_LOW at every falling edge. Each stretch of
    // disagreement is one failure.
    integer     reference_enable = 0;
    logic [3:0] reference_config [0:1];
    logic       reference_low = 1'b0;
    integer     over_run = 0;
    integer     under_run = 0;
    logic       disagree = 1'b0;

    always @(negedge EN) begin
        reference_enable = 0;
        reference_low = 1'b0;
        over_run = 0;
        under_run = 0;
    end

    always @(posedge CLK) begin
        logic [1:0] mode;
        integer     dwell_length;

        mode = reference_config[1][3:2];
        dwell_length = 1 << (10 + 2 * reference_config[1][1:0]);
        if (EN !== 1'b1) begin
            reference_enable = 0;
        end else if (reference_enable < SYNC_EDGES + SETTLE_EDGES) begin
            reference_enable++;
        end else if (mode == 2'b01 || mode == 2'b10) begin
            reference_low = mode == 2'b10;
            over_run = 0;
            under_run = 0;
        end else if (!reference_low) begin
            under_run = 0;
            over_run = OVER ? over_run + 1 : 0;
            if (over_run == 2) begin
                reference_low = 1'b1;
                over_run = 0;
            end
        end else begin
            over_run = 0;
            under_run = UNDER ? under_run + 1 : 0;
            if (under_run == dwell_length) begin
                reference_low = 1'b0;
                under_run = 0;
            end
        end
        reference_config[1] = reference_config[0];
        reference_config[0] = {MODE, DWELL};
    end

    always @(negedge CLK) begin
        if (GAIN_LOW !== reference_low && !disagree)
            fail($sformatf("GAIN_LOW is %b, the reference model gives %b", GAIN_LOW, reference_low));
        disagree = GAIN_LOW !== reference_low;
    end

    // expect GAIN_LOW to keep its value for a number of rising edges
    task automatic expect_hold(input logic value, input integer count, input string what);
        integer number;
        logic   reported;

        reported = 1'b0;
        for (number = 1; number <= count; number++) begin
            @(posedge CLK);
            #1;
            if (GAIN_LOW !== value && !reported) begin
                fail($sformatf("%s: GAIN_LOW is %b at edge %0d, expected %b for %0d edges",
                               what, GAIN_LOW, number, value, count));
                reported = 1'b1;
            end
        end
    endtask

    // expect GAIN_LOW to change to a value at exactly the given rising edge
    task automatic expect_step(input logic value, input integer count, input string what);
        integer number;
        logic   reported;

        reported = 1'b0;
        for (number = 1; number < count; number++) begin
            @(posedge CLK);
            #1;
            if (GAIN_LOW !== !value && !reported) begin
                fail($sformatf("%s: GAIN_LOW is %b at edge %0d, expected the change to %b at edge %0d",
                               what, GAIN_LOW, number, value, count));
                reported = 1'b1;
            end
        end
        @(posedge CLK);
        #1;
        if (GAIN_LOW !== value)
            fail($sformatf("%s: GAIN_LOW is %b at edge %0d, expected %b", what, GAIN_LOW, count, value));
    endtask

    function automatic integer dwell_edges(input logic [1:0] setting);
        return 1 << (10 + 2 * setting);
    endfunction

    // set the input level between edges
    task automatic set_level(input real level_dbm);
        @(negedge CLK);
        model.set_input(level_dbm);
    endtask

    task automatic set_mode(input logic [1:0] value);
        @(negedge CLK);
        MODE = value;
    endtask

    // set DWELL and let it through the synchroniser
    task automatic set_dwell(input logic [1:0] value);
        @(negedge CLK);
        DWELL = value;
        expect_hold(GAIN_LOW, SYNC_EDGES + 1, "DWELL change");
    endtask

    // step down from the high state with the jammer, and leave it on
    task automatic step_down(input string what);
        set_level(JAMMER_DBM);
        expect_step(1'b1, COMPARATOR_EDGES + 2, what);
    endtask

    // release from the low state with a quiet input
    task automatic release_up(input string what);
        set_level(QUIET_DBM);
        expect_step(1'b0, COMPARATOR_EDGES + dwell_edges(DWELL), what);
    endtask

    // wait for a time well clear of both clock edges
    task automatic random_phase;
        integer offset;

        @(posedge CLK);
        offset = $dist_uniform(seed, 5, 55);
        #(offset);
    endtask

    initial begin
        integer setting;
        integer run;
        integer length;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("max_cycles=%d", max_cycles));
        $display("gain_control_tb: seed %0d, limit %0d clocks", seed, max_cycles);

        // reset with the clock running
        model.set_input(QUIET_DBM);
        #1 EN = 1'b0;
        repeat (4) @(negedge CLK);
        EN = 1'b1;

        $display("scenario: quiet input");
        expect_hold(1'b0, 3000, "quiet input");

        $display("scenario: jammer appears and leaves at every DWELL");
        for (setting = 0; setting < 4; setting++) begin
            set_dwell(setting);
            step_down($sformatf("jammer on, DWELL %0d", setting));
            expect_hold(1'b1, 200, $sformatf("jammer held, DWELL %0d", setting));
            release_up($sformatf("jammer off, DWELL %0d", setting));
            expect_hold(1'b0, 100, $sformatf("quiet after release, DWELL %0d", setting));
        end
        set_dwell(0);

        $display("scenario: MODE 11 is automatic");
        set_mode(2'b11);
        expect_hold(1'b0, SYNC_EDGES + 1, "MODE 11, quiet");
        step_down("jammer on, MODE 11");
        release_up("jammer off, MODE 11");
        set_mode(2'b00);
        expect_hold(1'b0, SYNC_EDGES + 1, "back to MODE 00");

        $display("scenario: single OVER edges");
        set_level(JAMMER_DBM);
        set_level(QUIET_DBM);
        expect_hold(1'b0, 50, "one OVER edge");
        for (run = 0; run < 50; run++) begin
            set_level(JAMMER_DBM);
            set_level(QUIET_DBM);
        end
        expect_hold(1'b0, 50, "OVER on every other edge");

        $display("scenario: level inside the hysteresis window");
        set_level(WINDOW_DBM);
        expect_hold(1'b0, 2000, "-31 dBm in the high state");
        set_level(-29.5);
        expect_hold(1'b0, 2000, "-29.5 dBm in the high state");
        set_level(-28.5);
        expect_step(1'b1, COMPARATOR_EDGES + 2, "-28.5 dBm in the high state");
        set_level(WINDOW_DBM);
        expect_hold(1'b1, 3 * dwell_edges(0), "-31 dBm in the low state");
        set_level(-32.5);
        expect_hold(1'b1, 3 * dwell_edges(0), "-32.5 dBm in the low state");
        set_level(-17.5);
        expect_hold(1'b1, 2000, "-17.5 dBm in the low state");
        set_level(-33.5);
        expect_step(1'b0, COMPARATOR_EDGES + dwell_edges(0), "-33.5 dBm in the low state");

        $display("scenario: jammer toggling faster than the dwell");
        for (setting = 0; setting < 2; setting++) begin
            set_dwell(setting);
            step_down($sformatf("toggling jammer, DWELL %0d", setting));
            for (run = 0; run < 30; run++) begin
                length = $dist_uniform(seed, 1, dwell_edges(setting) - 1);
                set_level(QUIET_DBM);
                expect_hold(1'b1, length, $sformatf("%0d-edge quiet run, DWELL %0d", length, setting));
                length = $dist_uniform(seed, 1, 3);
                set_level(JAMMER_DBM);
                expect_hold(1'b1, length, $sformatf("%0d-edge jammer run, DWELL %0d", length, setting));
            end
            release_up($sformatf("toggling jammer off, DWELL %0d", setting));
        end

        $display("scenario: one clock without UNDER at the end of every dwell");
        for (setting = 0; setting < 4; setting++) begin
            set_dwell(setting);
            step_down($sformatf("gap, DWELL %0d", setting));
            set_level(QUIET_DBM);
            expect_hold(1'b1, dwell_edges(setting) - 1, $sformatf("quiet for the dwell less one, DWELL %0d", setting));
            set_level(JAMMER_DBM);
            expect_hold(1'b1, 1, $sformatf("one clock without UNDER, DWELL %0d", setting));
            release_up($sformatf("release after the gap, DWELL %0d", setting));
        end
        set_dwell(0);

        $display("scenario: forced modes and MODE changes");
        set_mode(2'b10);
        expect_step(1'b1, SYNC_EDGES + 1, "MODE 10 from the high state");
        expect_hold(1'b1, 3 * dwell_edges(0), "MODE 10, quiet");
        set_mode(2'b00);
        expect_step(1'b0, SYNC_EDGES + dwell_edges(0), "MODE 10 to 00 keeps the low state and restarts the dwell");

        step_down("jammer on before MODE 01");
        set_mode(2'b01);
        expect_step(1'b0, SYNC_EDGES + 1, "MODE 01 from the low state");
        expect_hold(1'b0, 1000, "MODE 01 with the jammer on");
        set_mode(2'b00);
        expect_step(1'b1, SYNC_EDGES + 2, "MODE 01 to 00 keeps the high state and restarts the attack count");

        set_level(QUIET_DBM);
        expect_hold(1'b1, dwell_edges(0) / 2, "half a dwell before MODE 10");
        set_mode(2'b10);
        expect_hold(1'b1, 20, "MODE 10 from the low state");
        set_mode(2'b00);
        expect_step(1'b0, SYNC_EDGES + dwell_edges(0), "MODE 10 to 00 in the low state restarts the dwell");

        set_mode(2'b01);
        expect_hold(1'b0, SYNC_EDGES + 10, "MODE 01 from the high state");
        set_mode(2'b10);
        expect_step(1'b1, SYNC_EDGES + 1, "MODE 01 to 10");
        set_mode(2'b01);
        expect_step(1'b0, SYNC_EDGES + 1, "MODE 10 to 01");
        set_mode(2'b00);
        expect_hold(1'b0, 100, "MODE 01 to 00, quiet");

        $display("scenario: EN low in the low state");
        step_down("jammer on before EN low");
        random_phase;
        EN = 1'b0;
        #1;
        if (GAIN_LOW !== 1'b0)
            fail($sformatf("EN low: GAIN_LOW is %b 1 ns later, expected 0", GAIN_LOW));
        expect_hold(1'b0, 20, "EN low with the jammer on");
        random_phase;
        EN = 1'b1;
        expect_step(1'b1, SYNC_EDGES + SETTLE_EDGES + 2, "EN released with the jammer on");
        release_up("jammer off after EN released");

        step_down("jammer on before a short EN pulse");
        set_level(QUIET_DBM);
        @(posedge CLK);
        #10 EN = 1'b0;
        #1;
        if (GAIN_LOW !== 1'b0)
            fail($sformatf("short EN pulse: GAIN_LOW is %b 1 ns later, expected 0", GAIN_LOW));
        #10 EN = 1'b1;
        expect_hold(1'b0, 200, "quiet after a short EN pulse");
        step_down("jammer on after a short EN pulse");
        release_up("jammer off after a short EN pulse");

        $display("gain_control_tb: %0d clocks", edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
