// TAC channel model

`timescale 1ns / 1ps

module tac_model #(
    // Capacitor (F)
    parameter real CAPACITANCE       = 1.6e-12,

    // Charge and discharge currents of range 0 and range 1 (A)
    parameter real CHARGE_CURRENT_0    = 64e-6,
    parameter real CHARGE_CURRENT_1    = 16e-6,
    parameter real DISCHARGE_CURRENT_0 = 0.5e-6,
    parameter real DISCHARGE_CURRENT_1 = 0.125e-6,

    // Charge path: trigger to chg, and chg width beyond the interval (s)
    parameter real TRIGGER_DELAY     = 0.3e-9,
    parameter real CHARGE_OFFSET_0   = 0.0,
    parameter real CHARGE_OFFSET_1   = 0.0,

    // Held pedestal from the steering switches (V)
    parameter real PEDESTAL_0        = 0.0,
    parameter real PEDESTAL_1        = 0.0,

    // Ramp-start loss, LOSS + LOSS_GROWTH * held (V, V/V)
    parameter real LOSS_0            = 0.0,
    parameter real LOSS_1            = 0.0,
    parameter real LOSS_GROWTH_0     = 0.0,
    parameter real LOSS_GROWTH_1     = 0.0,

    // Ramp path: RAMP edge to the start of the ramp, and crossing to trip (s)
    parameter real RAMP_OFFSET_0     = 0.0,
    parameter real RAMP_OFFSET_1     = 0.0,
    parameter real TRIP_DELAY_0      = 0.0,
    parameter real TRIP_DELAY_1      = 0.0,

    // Control
    parameter int  PEDESTAL_COUNTS   = 64,
    parameter int  CODE_MAX          = 255,
    parameter int  COUNT_MAX         = 511
) (
    input  logic clk,
    input  logic trig,
    input  logic rst_n,
    input  logic rng,
    input  logic arm,
    input  logic rst_req,
    input  logic dis,
    output logic chg   = 1'b0,
    output logic stop  = 1'b0,
    output logic trip  = 1'b0,
    output real  held  = 0.0,
    output int   expected_code = 0
);

    localparam real NS   = 1e-9;
    localparam real GRID = 1e-3;

    logic first = 1'b0;
    real  charge_start;
    real  edge_time = 0.0;
    real  period    = 0.0;

    // Clock period from the last two edges
    always @(posedge clk) begin
        period    = $realtime * NS - edge_time;
        edge_time = $realtime * NS;
    end

    // Trigger flip-flop, cleared by stop or reset
    always @(posedge trig)
        if (rst_n && !stop && arm && !chg) begin
            #(TRIGGER_DELAY / NS);
            if (rst_n && !stop) begin
                chg          = 1'b1;
                charge_start = $realtime * NS;
                held         = 0.0;
                trip         = 1'b0;
            end
        end

    // Edge decision on the replica clock, stop on the next edge
    wire #(TRIGGER_DELAY / NS) clk_replica = clk;

    always @(posedge clk_replica or negedge rst_n)
        if (!rst_n)
            first <= 1'b0;
        else
            first <= chg;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stop <= 1'b0;
        else
            stop <= first;

    // End of charge: Q = Icharge (t + charge offset), V = Q / C + pedestal
    always @(posedge stop)
        if (chg) begin
            #((TRIGGER_DELAY + (rng ? CHARGE_OFFSET_1 : CHARGE_OFFSET_0)) / NS);
            if (chg) begin
                chg  = 1'b0;
                held = (rng ? CHARGE_CURRENT_1 : CHARGE_CURRENT_0) * ($realtime * NS - charge_start) / CAPACITANCE
                     + (rng ? PEDESTAL_1 : PEDESTAL_0);
            end
        end

    always @(negedge rst_n)
        chg = 1'b0;

    // Capacitor reset to the replica
    always @(posedge rst_req or negedge rst_n) begin
        held = 0.0;
        trip = 1'b0;
    end

    // Ramp down from the held level less the ramp-start loss, trip after the crossing
    always @(posedge dis) begin : ramp
        real ramp_edge;
        real start;
        real crossing;
        real trip_time;
        real edges;
        int  count;

        ramp_edge = edge_time;
        start     = held - (rng ? LOSS_1 + LOSS_GROWTH_1 * held : LOSS_0 + LOSS_GROWTH_0 * held);
        crossing  = ramp_edge + (rng ? RAMP_OFFSET_1 : RAMP_OFFSET_0)
                  + CAPACITANCE * start / (rng ? DISCHARGE_CURRENT_1 : DISCHARGE_CURRENT_0);
        trip_time = crossing + (rng ? TRIP_DELAY_1 : TRIP_DELAY_0);

        // Put the trip on the time grid, and a step after an edge that it would meet, because
        // the control would then sample it at that edge or the next one in either order
        trip_time = $floor(trip_time / NS / GRID + 0.5) * GRID * NS;
        edges     = (trip_time - ramp_edge) / period;
        if ($abs(edges - $floor(edges + 0.5)) * period < GRID * NS / 2)
            trip_time = trip_time + GRID * NS;

        // Count edges after the RAMP edge up to the trip, plus the two synchroniser stages less one
        count = $rtoi($ceil((trip_time - ramp_edge) / period)) + 1;
        if (count > COUNT_MAX)
            count = COUNT_MAX;
        expected_code = count < PEDESTAL_COUNTS ? 0
                      : count > PEDESTAL_COUNTS + CODE_MAX ? CODE_MAX
                      : count - PEDESTAL_COUNTS;

        if (trip_time > $realtime * NS)
            #((trip_time - $realtime * NS) / NS);
        trip = 1'b1;
    end

    // A ramp ended by the control before the trip never trips
    always @(negedge dis or negedge rst_n)
        disable ramp;

endmodule
