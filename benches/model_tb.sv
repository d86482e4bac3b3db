// TAC channel model testbench

`timescale 1ns / 1ps

module model_tb;

    parameter real CAPACITANCE         = 1.6e-12;
    parameter real CHARGE_CURRENT_0    = 64e-6;
    parameter real CHARGE_CURRENT_1    = 16e-6;
    parameter real DISCHARGE_CURRENT_0 = 0.5e-6;
    parameter real DISCHARGE_CURRENT_1 = 0.125e-6;
    parameter real TRIGGER_DELAY       = 0.3e-9;
    parameter real CHARGE_OFFSET_0     = 0.0;
    parameter real CHARGE_OFFSET_1     = 0.0;
    parameter real PEDESTAL_0          = 0.0;
    parameter real PEDESTAL_1          = 0.0;
    parameter real LOSS_0              = 0.0;
    parameter real LOSS_1              = 0.0;
    parameter real LOSS_GROWTH_0       = 0.0;
    parameter real LOSS_GROWTH_1       = 0.0;
    parameter real RAMP_OFFSET_0       = 0.0;
    parameter real RAMP_OFFSET_1       = 0.0;
    parameter real TRIP_DELAY_0        = 0.0;
    parameter real TRIP_DELAY_1        = 0.0;

    // Phases of the four full conversions step by five sixteenths of a period
    localparam int CONVERSIONS = 4;
    localparam int PHASE_STEP  = 5;
    localparam int CODES       = 256;

    logic       clk   = 1'b0;
    logic       trig  = 1'b0;
    logic       rst_n = 1'b0;
    logic       rng   = 1'b0;
    real        period = 6.25;

    logic       chg;
    logic       stop;
    logic       trip;
    logic       dis;
    logic       arm;
    logic       rst_req;
    logic [7:0] code;
    logic       valid;
    real        held;
    int         expected_code;

    int         mismatches = 0;
    int         hits[CODES];

    tac_model #(
        .CAPACITANCE         (CAPACITANCE),
        .CHARGE_CURRENT_0    (CHARGE_CURRENT_0),
        .CHARGE_CURRENT_1    (CHARGE_CURRENT_1),
        .DISCHARGE_CURRENT_0 (DISCHARGE_CURRENT_0),
        .DISCHARGE_CURRENT_1 (DISCHARGE_CURRENT_1),
        .TRIGGER_DELAY       (TRIGGER_DELAY),
        .CHARGE_OFFSET_0     (CHARGE_OFFSET_0),
        .CHARGE_OFFSET_1     (CHARGE_OFFSET_1),
        .PEDESTAL_0          (PEDESTAL_0),
        .PEDESTAL_1          (PEDESTAL_1),
        .LOSS_0              (LOSS_0),
        .LOSS_1              (LOSS_1),
        .LOSS_GROWTH_0       (LOSS_GROWTH_0),
        .LOSS_GROWTH_1       (LOSS_GROWTH_1),
        .RAMP_OFFSET_0       (RAMP_OFFSET_0),
        .RAMP_OFFSET_1       (RAMP_OFFSET_1),
        .TRIP_DELAY_0        (TRIP_DELAY_0),
        .TRIP_DELAY_1        (TRIP_DELAY_1)
    ) channel (
        .clk           (clk),
        .trig          (trig),
        .rst_n         (rst_n),
        .rng           (rng),
        .arm           (arm),
        .rst_req       (rst_req),
        .dis           (dis),
        .chg           (chg),
        .stop          (stop),
        .trip          (trip),
        .held          (held),
        .expected_code (expected_code)
    );

    tac_ctrl control (
        .clk     (clk),
        .rst_n   (rst_n),
        .rng     (rng),
        .stop    (stop),
        .trip    (trip),
        .dis     (dis),
        .arm     (arm),
        .rst_req (rst_req),
        .code    (code),
        .valid   (valid)
    );

    always #(period / 2) clk = ~clk;

    // Trigger at a phase after the second edge that follows arming
    task automatic convert(input real phase, output int read_code, output real held_at_ramp);
        @(posedge arm);
        repeat (2) @(posedge clk);
        #(phase);
        trig = 1'b1;
        #1 trig = 1'b0;

        @(posedge dis);
        held_at_ramp = held;

        @(posedge valid);
        #0.1;
        read_code = code;
        if (read_code != expected_code) begin
            mismatches++;
            $display("model_tb: control code %0d against the model's %0d", read_code, expected_code);
        end
    endtask

    initial begin
        int  selected;
        int  events;
        int  seed;
        int  read_code;
        real held_at_ramp;
        real phase;

        if (!$value$plusargs("range=%d", selected)) selected = 0;
        if (!$value$plusargs("events=%d", events)) events = 0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;

        rng    = selected[0];
        period = selected ? 25.0 : 6.25;
        #(3 * period) rst_n = 1'b1;

        // Four full conversions of the range
        if (events == 0) begin
            for (int index = 0; index < CONVERSIONS; index++) begin
                // The interval runs from the trigger to the second edge after it
                phase = (PHASE_STEP * index + 0.5) * period / 16.0;
                convert(phase, read_code, held_at_ramp);
                $display("conversion %0d interval_ns %.4f code %0d held_mv %.4f",
                         index, 2 * period - phase, read_code, held_at_ramp * 1e3);
            end
        end

        // Code density over the upper half of the range, one event in each of N equal slices
        else begin
            foreach (hits[code_index]) hits[code_index] = 0;
            for (int index = 0; index < events; index++) begin
                phase = (index + ($unsigned($random(seed)) % 1000000) / 1.0e6) / events * period;
                convert(phase, read_code, held_at_ramp);
                hits[read_code]++;
            end
            foreach (hits[code_index])
                if (hits[code_index] > 0) $display("hits %0d %0d", code_index, hits[code_index]);
        end

        $display("mismatches %0d", mismatches);
        $finish;
    end

endmodule
