// Tank level, detectors and comparators
`timescale 1ns/1ps

module level_model (
    input  logic CLK,
    input  logic EN,
    input  logic GAIN_LOW,
    output logic OVER,
    output logic UNDER
);

    // Levels are in dB. The tank's gain from the input is an arbitrary
    // reference, and the threshold is placed so that the attack detector
    // trips at -29 dBm input in the high state. The release tap couples
    // 16 dB more, so with the 12 dB step the release comparator falls at
    // -33 dBm input in the low state.
    localparam real TANK_GAIN_DB = 20.0;
    localparam real STEP_DB = 12.0;
    localparam real ATTACK_COUPLING_DB = -26.0;
    localparam real RELEASE_COUPLING_DB = ATTACK_COUPLING_DB + 16.0;
    localparam real ATTACK_INPUT_DBM = -29.0;
    localparam real THRESHOLD_DBM = ATTACK_INPUT_DBM + TANK_GAIN_DB + ATTACK_COUPLING_DB;

    // clock to output of the comparators
    localparam real COMPARATOR_DELAY_NS = 2.0;

    real input_dbm = -100.0;

    task automatic set_input(input real level_dbm);
        input_dbm = level_dbm;
    endtask

    function automatic real tank_dbm(input real level_dbm, input logic low);
        return level_dbm + TANK_GAIN_DB - (low ? STEP_DB : 0.0);
    endfunction

    // latch both comparators at the rising edge
    // The tank is read with the gain that holds up to this edge. The
    // detector's own settling is left out, so a level change is seen by the
    // next edge. EN low powers both detectors and comparators down, which
    // leaves both outputs low.
    initial begin
        OVER = 1'b0;
        UNDER = 1'b0;
    end

    always @(posedge CLK) begin
        real tank;
        tank = tank_dbm(input_dbm, GAIN_LOW);
        OVER <= #(COMPARATOR_DELAY_NS) EN && (tank + ATTACK_COUPLING_DB > THRESHOLD_DBM);
        UNDER <= #(COMPARATOR_DELAY_NS) EN && (tank + RELEASE_COUPLING_DB < THRESHOLD_DBM);
    end

    always @(negedge EN) begin
        OVER <= 1'b0;
        UNDER <= 1'b0;
    end

endmodule
