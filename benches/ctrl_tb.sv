// Control testbench on the channel model

`timescale 1ns / 1ps

module ctrl_tb;

    localparam real PERIOD_RANGE0 = 6.25;
    localparam real PERIOD_RANGE1 = 25.0;
    localparam int  CONVERSIONS   = 300;
    localparam int  SEED          = 4093;
    localparam int  COUNT_MAX     = 511;
    localparam int  WAIT_LIMIT    = 2000;
    localparam int  CYCLE_LIMIT   = 500000;

    // Channels, one connected to the control at a time
    localparam int NOMINAL = 0;
    localparam int FAST    = 1;
    localparam int SLOW    = 2;

    // The fast and slow channels have other discharge currents, so their counts reach the pedestal and the abort
    localparam real CHARGE_CURRENT_0 = 64e-6;
    localparam real CHARGE_CURRENT_1 = 16e-6;
    localparam real FAST_RATIO       = 40.0;
    localparam real SLOW_RATIO       = 300.0;

    // Encodings of tac_ctrl.state
    localparam int ARMED  = 0;
    localparam int CHARGE = 1;
    localparam int HOLD   = 2;
    localparam int RAMP   = 3;
    localparam int DONE   = 4;
    localparam int SETTLE = 5;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       rng      = 1'b0;
    logic       trig     = 1'b0;
    real        period   = PERIOD_RANGE0;
    int         selected = NOMINAL;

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

    // Connect the selected channel
    always @* begin
        case (selected)
            FAST:    {stop, trip} = {fast_stop, fast_trip};
            SLOW:    {stop, trip} = {slow_stop, slow_trip};
            default: {stop, trip} = {nominal_stop, nominal_trip};
        endcase
    end

    function automatic int model_code();
        case (selected)
            FAST:    return fast_code;
            SLOW:    return slow_code;
            default: return nominal_code;
        endcase
    endfunction

    // The model's count of the last ramp, clamped at the abort
    function automatic int model_count();
        case (selected)
            FAST:    return fast.ramp.count;
            SLOW:    return slow.ramp.count;
            default: return nominal.ramp.count;
        endcase
    endfunction

    // Checks
    int    failures        = 0;
    int    checks          = 0;
    int    reset_unknowns  = 0;
    bit    reset_applied   = 1'b0;
    string group;
    int    group_checks;
    int    group_failures;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("  FAIL %s at %0.3f ns", what, $realtime);
        end
    endtask

    task automatic open_group(input string name);
        group          = name;
        group_checks   = checks;
        group_failures = failures;
    endtask

    task automatic close_group();
        $display("%s: %0d checks, %0d failed", group, checks - group_checks, failures - group_failures);
    endtask

    // Edge and output record
    int  cycles          = 0;
    real edge_time       = 0.0;
    real arm_time        = 0.0;
    int  valids          = 0;
    int  valids_expected = 0;
    int  ramps           = 0;
    int  ramp_length     = 0;
    int  range_changes   = 0;
    int  changed_state   = -1;

    always @(posedge clk) begin
        cycles++;
        edge_time = $realtime;

        // Read the control before its registers update at this edge
        if (control.range_change === 1'b1) begin
            range_changes++;
            changed_state = control.state;
        end

        if (cycles > CYCLE_LIMIT) begin
            $display("  FAIL watchdog, bench not finished after %0d cycles", CYCLE_LIMIT);
            $display("failures %0d", failures + 1);
            $display("reset_unknowns %0d", reset_unknowns);
            $finish;
        end
    end

    always @(posedge dis) begin
        ramps++;
        ramp_length = 0;
    end

    always @(negedge clk) begin
        // Reduce with XOR, because Icarus 13 flags any concatenation as unknown in $isunknown
        if (reset_applied && (^{arm, dis, rst_req, code, valid}) === 1'bx) begin
            reset_unknowns++;
            if (reset_unknowns <= 5)
                $display("  unknown output at %0.3f ns: arm %b dis %b rst_req %b code %b valid %b",
                         $realtime, arm, dis, rst_req, code, valid);
        end

        if (dis === 1'b1) ramp_length++;

        if (valid === 1'b1) begin
            valids++;
            check(code === 8'(model_code()), $sformatf("code %0d, model %0d", code, model_code()));
            check(ramp_length == model_count() + 1,
                  $sformatf("ramp of %0d cycles, model count %0d", ramp_length, model_count()));
        end
    end

    // Waits, bounded by cycles
    task automatic wait_armed();
        int waited = 0;

        while (arm !== 1'b0 && waited < WAIT_LIMIT) begin
            @(negedge clk);
            waited++;
        end

        // Wake on arm itself, so the trigger can follow the arming edge by less than half a period
        while (arm !== 1'b1 && waited < WAIT_LIMIT) begin
            @(posedge clk or posedge arm);
            waited++;
        end
        arm_time = edge_time;
        check(arm === 1'b1, "control arms");
    endtask

    task automatic wait_reset_request(output bit ok);
        int waited = 0;
        while (rst_req !== 1'b1 && waited < WAIT_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        ok = rst_req === 1'b1;
    endtask

    task automatic wait_ramp(output int count);
        int waited = 0;
        while (dis !== 1'b1 && waited < WAIT_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        count = model_count();
        check(dis === 1'b1, "ramp starts");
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

    task automatic set_range(input logic selected_range);
        rng    = selected_range;
        period = selected_range ? PERIOD_RANGE1 : PERIOD_RANGE0;
    endtask

    // A trigger at 2 + f periods after arming charges from the trigger to edge 4, for 2 - f periods,
    // and the ramp lasts ratio times longer, so f = 2 - (count - 1.5) / ratio puts the trip mid-cycle
    function automatic real delay_for_count(input int count, input real ratio);
        return 4.0 - (count - 1.5) / ratio;
    endfunction

    // Edge after the arming edge at which the control is in a state, for a trigger at 2.3 periods
    // and a ramp of the given model count
    function automatic int edge_in(input int state, input int count);
        case (state)
            ARMED:   return 3;
            CHARGE:  return 6;
            HOLD:    return 8;
            RAMP:    return 30;
            DONE:    return count + 13;
            default: return count + 15;
        endcase
    endfunction

    function automatic string state_name(input int state);
        case (state)
            ARMED:   return "ARMED";
            CHARGE:  return "CHARGE";
            HOLD:    return "HOLD";
            RAMP:    return "RAMP";
            DONE:    return "DONE";
            SETTLE:  return "SETTLE";
            default: return "unknown";
        endcase
    endfunction

    // One conversion, triggered the given periods after the arming edge
    task automatic convert(input real periods, input int valids_wanted);
        bit ok;
        int valids_before;
        int ramps_before;

        wait_armed();
        valids_before = valids;
        ramps_before  = ramps;
        trigger(periods);

        // Let the negedge monitor count a valid that came with the reset request
        wait_reset_request(ok);
        @(negedge clk);

        check(ok && valids == valids_before + valids_wanted,
              $sformatf("%0d valid pulses after a trigger at %.3f periods, expected %0d",
                        valids - valids_before, periods, valids_wanted));
        if (valids_wanted == 0) check(ramps == ramps_before, "no ramp after a discarded stop");
        valids_expected += valids_wanted;
    endtask

    // Cases
    task automatic reset_at_start();
        open_group("reset");
        #0.5 rst_n = 1'b0;
        #0.1;
        check((^{arm, dis, rst_req, code, valid}) !== 1'bx, "outputs known in reset");
        check(arm === 1'b0 && dis === 1'b0 && rst_req === 1'b1 && valid === 1'b0 && code === 8'd0,
              "reset values");
        reset_applied = 1'b1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        close_group();
    endtask

    task automatic random_intervals(input int selected_range);
        int  seed = SEED + selected_range;
        int  whole;
        real fraction;

        // Trigger after edge 1, 2, 3 or 4 of the arming window, kept 2% of a period clear of the edges
        open_group($sformatf("range %0d random intervals, %0d conversions", selected_range, CONVERSIONS));
        for (int index = 0; index < CONVERSIONS; index++) begin
            whole    = 1 + $unsigned($random(seed)) % 4;
            fraction = 0.02 + 0.96 * ($unsigned($random(seed)) % 100000) / 100000.0;
            convert(whole + fraction, 1);
        end
        close_group();
    endtask

    task automatic discards(input int selected_range);
        real periods[3] = '{0.05, 0.5, 0.95};

        // A trigger before edge 1 is stopped at edge 2 and sampled at edge 3, inside the arming window
        open_group($sformatf("range %0d stop in the arming window", selected_range));
        foreach (periods[index]) begin
            convert(periods[index], 0);
            convert(2.4, 1);
        end
        close_group();
    endtask

    task automatic exact_counts(input int channel, input real ratio, input int counts[], input string name);
        int count;

        open_group($sformatf("range %0d %s", rng, name));
        selected = channel;
        foreach (counts[index]) begin
            count = counts[index];
            convert(delay_for_count(count, ratio), 1);
            check(model_count() == (count > COUNT_MAX ? COUNT_MAX : count),
                  $sformatf("model count %0d for a target of %0d", model_count(), count));
        end
        selected = NOMINAL;
        close_group();
    endtask

    task automatic range_change_in(input int state);
        int count = 0;
        int valids_before;
        int changes_before;
        int valids_wanted = state == DONE || state == SETTLE;

        wait_armed();
        valids_before  = valids;
        changes_before = range_changes;
        if (state != ARMED) trigger(2.3);
        if (state == DONE || state == SETTLE) wait_ramp(count);

        // The change reaches the control through its synchroniser two edges after it is sampled
        wait_after_arming(edge_in(state, count) - 2.6);
        set_range(!rng);
        repeat (4) @(negedge clk);

        check(range_changes == changes_before + 1 && changed_state == state,
              $sformatf("range change acted in %s", state_name(changed_state)));
        check(valids == valids_before + valids_wanted,
              $sformatf("%0d valid pulses with a range change in %s", valids - valids_before, state_name(state)));
        valids_expected += valids_wanted;
        convert(2.4, 1);
    endtask

    task automatic reset_in(input int state);
        int count = 0;
        int valids_before;
        int valids_wanted = state == DONE || state == SETTLE;

        wait_armed();
        valids_before = valids;
        if (state != ARMED) trigger(2.3);
        if (state == DONE || state == SETTLE) wait_ramp(count);

        wait_after_arming(edge_in(state, count) - 0.6);
        check(control.state == state, $sformatf("reset applied in %s", state_name(control.state)));
        rst_n = 1'b0;
        #0.1;
        check(arm === 1'b0 && dis === 1'b0 && rst_req === 1'b1 && valid === 1'b0 && code === 8'd0,
              "reset values");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        check(valids == valids_before + valids_wanted,
              $sformatf("%0d valid pulses with a reset in %s", valids - valids_before, state_name(state)));
        valids_expected += valids_wanted;
        convert(2.4, 1);
    endtask

    // Target counts of the fast and slow channels
    int pedestal_counts[]   = '{62, 63, 64, 65, 66};
    int over_range_counts[] = '{318, 319, 320, 321, 322, 400, 510, 511, 512, 560};

    initial begin
        reset_at_start();

        for (int selected_range = 0; selected_range < 2; selected_range++) begin
            set_range(selected_range);
            random_intervals(selected_range);
            discards(selected_range);
            exact_counts(FAST, FAST_RATIO, pedestal_counts, "counts at the pedestal");
            exact_counts(SLOW, SLOW_RATIO, over_range_counts, "counts over range and at the abort");

            open_group($sformatf("range %0d reset in every state", selected_range));
            for (int state = ARMED; state <= SETTLE; state++) reset_in(state);
            close_group();
        end

        // An interval of 1.5 periods puts the model's trip exactly on edge 192 of the ramp, where
        // the model must move it a grid step later to agree with the control's count
        open_group("range 0 trip on a clock edge");
        set_range(0);
        convert(2.5, 1);
        close_group();

        // Six changes, so the range ends where it started
        open_group("range change in every state");
        for (int state = ARMED; state <= SETTLE; state++) range_change_in(state);
        close_group();

        open_group("totals");
        check(valids == valids_expected, $sformatf("%0d valid pulses in all, expected %0d", valids, valids_expected));
        close_group();

        $display("%0d checks in %0d cycles", checks, cycles);
        $display("failures %0d", failures);
        $display("reset_unknowns %0d", reset_unknowns);
        $finish;
    end

endmodule
