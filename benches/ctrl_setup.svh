// Control testbench setup

    localparam real PERIOD_RANGE0 = 6.25;
    localparam real PERIOD_RANGE1 = 25.0;
    localparam int  WAIT_LIMIT    = 2000;
    localparam int  CYCLE_LIMIT   = 500000;

    // Encodings of tac_ctrl.state
    localparam int ARMED  = 0;
    localparam int CHARGE = 1;
    localparam int HOLD   = 2;
    localparam int RAMP   = 3;
    localparam int DONE   = 4;
    localparam int SETTLE = 5;

    // Sources of stop and trip, one connected to the control at a time
    localparam int NOMINAL  = 0;
    localparam int FAST     = 1;
    localparam int SLOW     = 2;
    localparam int STAND_IN = 3;

    // The fast and slow channels have other discharge currents, so their counts reach the pedestal and the abort
    localparam real CHARGE_CURRENT_0 = 64e-6;
    localparam real CHARGE_CURRENT_1 = 16e-6;
    localparam real FAST_RATIO       = 40.0;
    localparam real SLOW_RATIO       = 300.0;

    logic       clk         = 1'b0;
    logic       rst_n       = 1'b1;
    logic       rng         = 1'b0;
    logic       trig        = 1'b0;
    real        period      = PERIOD_RANGE0;
    int         selected    = NOMINAL;
    logic       stop_hold   = 1'b0;
    int         ramp_cycles = 100;

    logic       dis;
    logic       arm;
    logic       rst_req;
    logic [7:0] code;
    logic       valid;
    logic       stop;
    logic       trip;

    logic       nominal_stop;
    logic       nominal_trip;
    int         nominal_code;
    logic       fast_stop;
    logic       fast_trip;
    int         fast_code;
    logic       slow_stop;
    logic       slow_trip;
    int         slow_code;
    logic       stand_in_chg   = 1'b0;
    logic       stand_in_first = 1'b0;
    logic       stand_in_stop  = 1'b0;
    logic       stand_in_trip  = 1'b0;
    wire        stand_in_trig  = trig && selected == STAND_IN;

    // Channels
    tac_model nominal (
        .clk           (clk),
        .trig          (trig && selected == NOMINAL),
        .rst_n         (rst_n),
        .rng           (rng),
        .arm           (arm),
        .rst_req       (rst_req),
        .dis           (dis),
        .chg           (),
        .stop          (nominal_stop),
        .trip          (nominal_trip),
        .held          (),
        .expected_code (nominal_code)
    );

    tac_model #(
        .CHARGE_CURRENT_0    (CHARGE_CURRENT_0),
        .CHARGE_CURRENT_1    (CHARGE_CURRENT_1),
        .DISCHARGE_CURRENT_0 (CHARGE_CURRENT_0 / FAST_RATIO),
        .DISCHARGE_CURRENT_1 (CHARGE_CURRENT_1 / FAST_RATIO)
    ) fast (
        .clk           (clk),
        .trig          (trig && selected == FAST),
        .rst_n         (rst_n),
        .rng           (rng),
        .arm           (arm),
        .rst_req       (rst_req),
        .dis           (dis),
        .chg           (),
        .stop          (fast_stop),
        .trip          (fast_trip),
        .held          (),
        .expected_code (fast_code)
    );

    tac_model #(
        .CHARGE_CURRENT_0    (CHARGE_CURRENT_0),
        .CHARGE_CURRENT_1    (CHARGE_CURRENT_1),
        .DISCHARGE_CURRENT_0 (CHARGE_CURRENT_0 / SLOW_RATIO),
        .DISCHARGE_CURRENT_1 (CHARGE_CURRENT_1 / SLOW_RATIO)
    ) slow (
        .clk           (clk),
        .trig          (trig && selected == SLOW),
        .rst_n         (rst_n),
        .rng           (rng),
        .arm           (arm),
        .rst_req       (rst_req),
        .dis           (dis),
        .chg           (),
        .stop          (slow_stop),
        .trip          (slow_trip),
        .held          (),
        .expected_code (slow_code)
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

    // Connect the selected channel, with stop held high on request
    always @* begin
        case (selected)
            FAST:     {stop, trip} = {fast_stop | stop_hold, fast_trip};
            SLOW:     {stop, trip} = {slow_stop | stop_hold, slow_trip};
            STAND_IN: {stop, trip} = {stand_in_stop | stop_hold, stand_in_trip};
            default:  {stop, trip} = {nominal_stop | stop_hold, nominal_trip};
        endcase
    end

    // Edge record
    int   edge_index = 0;
    real  edge_time  = 0.0;
    real  arm_time   = 0.0;
    int   ramp_edge  = 0;
    event armed;

    always @(posedge clk) begin
        edge_index++;
        edge_time = $realtime;
        if (edge_index > CYCLE_LIMIT) begin
            check(1'b0, $sformatf("watchdog, bench not finished after %0d cycles", CYCLE_LIMIT));
            report();
            $finish;
        end
    end

    // Announce arming only after its edge is recorded, so a trigger timed from it cannot read an older one
    always @(posedge arm) begin
        arm_time = edge_time;
        -> armed;
    end

    always @(posedge dis) ramp_edge = edge_index;

    // Checks
    int failures       = 0;
    int checks         = 0;
    int reset_unknowns = 0;
    bit reset_applied  = 1'b0;
    bit show_passes    = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("  FAIL  %s at %0.3f ns", what, $realtime);
        end else if (show_passes) begin
            $display("  pass  %s", what);
        end
    endtask

    task automatic report();
        $display("%0d checks in %0d cycles", checks, edge_index);
        $display("failures %0d", failures);
        $display("reset_unknowns %0d", reset_unknowns);
    endtask

    always @(negedge clk) begin
        // Reduce with XOR, because Icarus 13 flags any concatenation as unknown in $isunknown
        if (reset_applied && (^{arm, dis, rst_req, code, valid}) === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= 5)
                $display("  unknown output at %0.3f ns: arm %b dis %b rst_req %b code %b valid %b",
                         $realtime, arm, dis, rst_req, code, valid);
        end
    end

    // Stand-in window, for edge-exact cases
    // Clear chg after the replica edge, as the trigger flip-flop's reset path is slower than its
    // clock path, so stop stays high for two edges. The model's window clears chg on the replica
    // edge itself, and in Icarus its stop is high for one edge only.
    wire  #0.3 clk_replica = clk;

    always @(posedge stand_in_trig or posedge stand_in_stop or negedge rst_n)
        if (!rst_n)
            stand_in_chg <= 1'b0;
        else if (stand_in_stop)
            stand_in_chg <= #0.3 1'b0;
        else
            stand_in_chg <= #0.3 arm;

    always @(posedge clk_replica or negedge rst_n)
        if (!rst_n)
            stand_in_first <= 1'b0;
        else
            stand_in_first <= #0.1 stand_in_chg;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            stand_in_stop <= 1'b0;
        else
            stand_in_stop <= #0.2 stand_in_first;

    // Stand-in comparator
    // The trip rises half a cycle before edge R + ramp_cycles of a ramp started at edge R, so the
    // control counts ramp_cycles + 1. A ramp_cycles of 0 or less never trips.
    always @(posedge stand_in_chg) stand_in_trip = 1'b0;

    always @(negedge clk)
        if (dis === 1'b1 && ramp_cycles > 0 && edge_index - ramp_edge == ramp_cycles - 1)
            stand_in_trip = 1'b1;

    // Stimulus
    task automatic set_range(input logic selected_range);
        rng    = selected_range;
        period = selected_range ? PERIOD_RANGE1 : PERIOD_RANGE0;
    endtask

    // Wake on arm itself, so the trigger can follow the arming edge by less than half a period
    task automatic wait_for_arm(output bit ok);
        int waited = 0;
        while (arm !== 1'b1 && waited < WAIT_LIMIT) begin
            @(posedge clk or armed);
            waited++;
        end
        ok = arm === 1'b1;
    endtask

    // Wait until a time given in periods after the arming edge
    task automatic wait_after_arming(input real periods);
        real delay = arm_time + periods * period - $realtime;
        if (delay > 0.0) #(delay);
    endtask

    task automatic trigger(input real periods);
        wait_after_arming(periods);
        trig = 1'b1;
        #1 trig = 1'b0;
    endtask

    task automatic check_reset_values();
        check(arm === 1'b0 && dis === 1'b0 && rst_req === 1'b1 && valid === 1'b0 && code === 8'd0,
              "reset values");
    endtask

    // Hold rst_n low across three edges from the start
    task automatic reset_at_start();
        #0.5 rst_n = 1'b0;
        #0.1;
        check((^{arm, dis, rst_req, code, valid}) !== 1'bx, "outputs known in reset");
        check_reset_values();
        reset_applied = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask
