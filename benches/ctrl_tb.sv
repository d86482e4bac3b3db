// Control testbench on the channel model

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int CONVERSIONS = 300;
    localparam int SEED        = 4093;
    localparam int COUNT_MAX   = 511;

    `include "ctrl_setup.svh"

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

    // Case groups
    string group;
    int    group_checks;
    int    group_failures;

    task automatic open_group(input string name);
        group          = name;
        group_checks   = checks;
        group_failures = failures;
    endtask

    task automatic close_group();
        $display("%s: %0d checks, %0d failed", group, checks - group_checks, failures - group_failures);
    endtask

    // Output record
    int valids          = 0;
    int valids_expected = 0;
    int ramps           = 0;
    int ramp_length     = 0;
    int range_changes   = 0;
    int changed_state   = -1;

    // Read the control before its registers update at this edge
    always @(posedge clk)
        if (control.range_change === 1'b1) begin
            range_changes++;
            changed_state = control.state;
        end

    always @(posedge dis) begin
        ramps++;
        ramp_length = 0;
    end

    always @(negedge clk) begin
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
        bit ok;
        int waited = 0;
        while (arm !== 1'b0 && waited < WAIT_LIMIT) begin
            @(negedge clk);
            waited++;
        end
        wait_for_arm(ok);
        check(ok, "control arms");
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
        check_reset_values();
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
        open_group("reset");
        reset_at_start();
        close_group();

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

        report();
        $finish;
    end

endmodule
