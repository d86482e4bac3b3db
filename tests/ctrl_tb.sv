// Control edge cases

`timescale 1ns / 1ps

module ctrl_tb;

    localparam int HOLD_CYCLES         = 4;
    localparam int DONE_CYCLES         = 2;
    localparam int SETTLE_CYCLES       = 4;
    localparam int RANGE_SETTLE_CYCLES = 128;

    `include "ctrl_setup.svh"

    // Output events
    int   arm_rise_edge     = -1;
    int   arm_fall_edge     = -1;
    int   dis_rise_edge     = -1;
    int   dis_fall_edge     = -1;
    int   rst_req_rise_edge = -1;
    int   rst_req_fall_edge = -1;
    int   valid_edge        = -1;
    int   valid_count       = 0;
    int   dis_rise_count    = 0;
    int   closed_cycles     = 0;
    int   invariant_errors  = 0;
    logic arm_last          = 1'b0;
    logic dis_last          = 1'b0;
    logic rst_req_last      = 1'b0;

    always @(negedge clk) begin
        if (arm && !arm_last) begin
            arm_rise_edge = edge_index;
            if (closed_cycles < SETTLE_CYCLES) begin
                invariant_errors++;
                $display("  arm rose after %0d cycles of closed reset at %0.3f ns", closed_cycles, $realtime);
            end
        end
        if (!arm && arm_last) arm_fall_edge = edge_index;
        if (dis && !dis_last) begin
            dis_rise_edge = edge_index;
            dis_rise_count++;
        end
        if (!dis && dis_last) dis_fall_edge = edge_index;
        if (rst_req && !rst_req_last) rst_req_rise_edge = edge_index;
        if (!rst_req && rst_req_last) rst_req_fall_edge = edge_index;
        if (valid === 1'b1) begin
            valid_edge = edge_index;
            valid_count++;
        end

        if (arm && (dis || rst_req)) begin
            invariant_errors++;
            $display("  arm high with dis or rst_req at %0.3f ns", $realtime);
        end

        closed_cycles = rst_req ? closed_cycles + 1 : 0;
        arm_last      = arm;
        dis_last      = dis;
        rst_req_last  = rst_req;
    end

    // Waits, bounded by cycles
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic wait_arm(output bit ok);
        int waited = 0;
        while (!arm && waited < 1000) begin
            @(negedge clk);
            waited++;
        end
        ok = arm;
    endtask

    task automatic wait_dis_fall(input int limit, output bit ok);
        int waited = 0;
        while (dis !== 1'b0 && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        ok = dis === 1'b0;
    endtask

    task automatic wait_state(input int target, output bit ok);
        int waited = 0;
        while (control.state != target && waited < 1000) begin
            @(negedge clk);
            waited++;
        end
        ok = control.state == target;
    endtask

    function automatic int expected_code(input int count);
        if (count < 64) return 0;
        if (count > 319) return 255;
        return count - 64;
    endfunction

    // Run one conversion, trigger in the second cycle after arm
    task automatic convert(input int count, output int code_read, output bit ok);
        bit armed;
        bit ended;
        int valid_before;
        wait_arm(armed);
        valid_before = valid_count;
        ramp_cycles  = count - 1;
        trigger(1.5);
        wait_state(RAMP, ended);
        wait_dis_fall(600, ended);
        wait_cycles(1);
        code_read = code;
        ok = armed && ended && valid_count == valid_before + 1;
    endtask

    // Tests
    task automatic test_reset();
        $display("reset");
        reset_at_start();
    endtask

    task automatic test_normal();
        bit armed;
        bit ended;
        int start_edge;
        int valid_before;
        $display("normal conversion, count 150");
        wait_arm(armed);
        check(armed, "arms after reset");
        check(rst_req_fall_edge == arm_rise_edge, "rst_req falls as arm rises");
        start_edge   = arm_rise_edge;
        valid_before = valid_count;
        ramp_cycles  = 149;
        trigger(1.5);
        wait_state(RAMP, ended);
        wait_dis_fall(600, ended);
        wait_cycles(1);
        check(ended, "ramp ends");
        check(arm_fall_edge - start_edge == 4, "arm falls at the first stop sample (edge A+4)");
        check(dis_rise_edge - arm_fall_edge == 1 + HOLD_CYCLES, "ramp starts after CHARGE and HOLD");
        check(dis_fall_edge - dis_rise_edge == 151, "ramp lasts count plus one cycles");
        check(rst_req_rise_edge == dis_fall_edge, "rst_req rises when the ramp ends");
        check(valid_count == valid_before + 1, "one valid pulse");
        check(valid_edge == dis_fall_edge, "valid in the first DONE cycle");
        check(code == 8'd86, "code 86");
        wait_arm(armed);
        check(armed && arm_rise_edge - rst_req_rise_edge == DONE_CYCLES + SETTLE_CYCLES,
              "re-arms after DONE and SETTLE");
    endtask

    task automatic test_clamp();
        int counts[8] = '{63, 64, 65, 200, 318, 319, 320, 321};
        int code_read;
        bit ok;
        $display("code clamping");
        foreach (counts[i]) begin
            convert(counts[i], code_read, ok);
            check(ok && code_read == expected_code(counts[i]),
                  $sformatf("count %0d gives code %0d (read %0d)", counts[i], expected_code(counts[i]), code_read));
        end
    endtask

    task automatic test_abort();
        int code_read;
        bit ok;
        $display("abort at count 511");
        convert(0, code_read, ok);
        check(ok, "one valid pulse without a trip");
        check(dis_fall_edge - dis_rise_edge == 512, "ramp stops 512 cycles after it starts");
        check(code_read == 255, "code 255");
        ramp_cycles = 100;
    endtask

    task automatic test_discard(input real cycles, input string where);
        bit armed;
        int start_edge;
        int valid_before;
        int rises_before;
        $display("stop discarded, trigger %s", where);
        wait_arm(armed);
        start_edge   = arm_rise_edge;
        valid_before = valid_count;
        rises_before = dis_rise_count;
        trigger(cycles);
        wait_cycles(4);
        check(arm_fall_edge - start_edge == 3, "arm falls at edge A+3");
        check(rst_req_rise_edge == arm_fall_edge, "rst_req rises with the discard");
        wait_arm(armed);
        check(armed && arm_rise_edge - start_edge == 3 + 1 + SETTLE_CYCLES,
              "re-arms after SETTLE with stop low");
        check(rst_req_fall_edge == arm_rise_edge, "reset closed until re-armed");
        check(valid_count == valid_before, "no valid");
        check(dis_rise_count == rises_before, "no ramp");
    endtask

    task automatic test_accept_late();
        bit ok;
        int start_edge;
        $display("stop accepted, trigger just after edge A+1");
        wait_arm(ok);
        start_edge = arm_rise_edge;
        ramp_cycles = 120;
        trigger(1.05);
        wait_state(RAMP, ok);
        wait_dis_fall(600, ok);
        wait_cycles(1);
        check(ok && arm_fall_edge - start_edge == 4, "stop first sampled at edge A+4 is kept");
        check(code == 8'(expected_code(121)), "code from the late trigger");
    endtask

    task automatic test_wide_stop();
        bit ok;
        int valid_before;
        int rises_before;
        $display("stop two cycles wide");
        wait_arm(ok);
        valid_before = valid_count;
        rises_before = dis_rise_count;
        ramp_cycles  = 80;
        wait_cycles(5);

        // Drop the stale trip too, as a real charge would lift the capacitor above the replica
        stop_hold     = 1'b1;
        stand_in_trip = 1'b0;
        wait_cycles(2);
        stop_hold = 1'b0;
        wait_state(RAMP, ok);
        wait_dis_fall(600, ok);
        wait_cycles(20);
        check(ok && dis_rise_count == rises_before + 1, "exactly one ramp");
        check(valid_count == valid_before + 1, "exactly one valid");
        check(code == 8'(expected_code(81)), "code from the one ramp");
    endtask

    task automatic test_late_stop();
        bit ok;
        int last_high_edge;
        $display("stop held high after a conversion");
        ramp_cycles = 90;
        wait_arm(ok);
        trigger(1.5);
        wait_state(DONE, ok);
        stop_hold = 1'b1;
        wait_cycles(20);
        check(!arm, "stays disarmed while stop is high");
        @(posedge clk);
        #0.2 stop_hold = 1'b0;
        last_high_edge = edge_index;
        wait_arm(ok);
        check(ok && arm_rise_edge - last_high_edge == SETTLE_CYCLES, "re-arms SETTLE cycles after stop falls");
    endtask

    task automatic test_range_change();
        bit ok;
        int valid_before;
        int code_read;
        int change_edge;
        $display("range change during RAMP");
        ramp_cycles = 200;
        wait_arm(ok);
        valid_before = valid_count;
        trigger(1.5);
        wait_state(RAMP, ok);
        wait_cycles(20);
        change_edge = edge_index;
        set_range(1);
        wait_cycles(4);
        check(dis === 1'b0 && arm === 1'b0 && rst_req === 1'b1, "ramp aborted, reset closed");
        check(dis_fall_edge - change_edge == 3 && rst_req_rise_edge == dis_fall_edge,
              "abort three edges after the change");
        wait_arm(ok);
        check(ok && arm_rise_edge - rst_req_rise_edge == RANGE_SETTLE_CYCLES,
              "SETTLE lasts RANGE_SETTLE_CYCLES");
        check(valid_count == valid_before, "no valid from the aborted ramp");

        $display("conversion in range 1");
        convert(150, code_read, ok);
        check(ok && code_read == 86, "code 86 at the 40 MHz clock");

        $display("range change while armed");
        wait_arm(ok);
        change_edge = edge_index;
        set_range(0);
        wait_cycles(4);
        check(arm === 1'b0 && rst_req === 1'b1 && arm_fall_edge - change_edge == 3, "disarmed by the change");
        wait_arm(ok);
        check(ok && arm_rise_edge - rst_req_rise_edge == RANGE_SETTLE_CYCLES,
              "SETTLE lasts RANGE_SETTLE_CYCLES");
        convert(150, code_read, ok);
        check(ok && code_read == 86, "code 86 back at the 160 MHz clock");
    endtask

    task automatic test_reset_in_state(input int target, input string name);
        bit ok;
        int release_edge;
        $display("rst_n in %s", name);
        ramp_cycles = 100;
        wait_arm(ok);
        if (target != ARMED) trigger(1.5);
        wait_state(target, ok);
        check(ok, $sformatf("reaches %s", name));
        #(period / 4) rst_n = 1'b0;
        #0.1;
        check_reset_values();
        check(control.state == SETTLE, "reset into SETTLE");
        wait_cycles(2);
        rst_n = 1'b1;
        release_edge = edge_index;
        wait_arm(ok);
        check(ok && arm_rise_edge - release_edge == SETTLE_CYCLES, "re-arms SETTLE cycles after release");
    endtask

    task automatic test_reset_in_range1();
        bit ok;
        int release_edge;
        $display("rst_n released in range 1");
        @(negedge clk);
        set_range(1);
        rst_n  = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        release_edge = edge_index;
        wait_arm(ok);
        check(ok && arm_rise_edge - release_edge == SETTLE_CYCLES,
              "takes the range found at reset without a range settle");
    endtask

    initial begin
        show_passes = 1'b1;
        selected    = STAND_IN;
        test_reset();
        test_normal();
        test_clamp();
        test_abort();
        test_discard(0.5, "in the first cycle after arm");
        test_discard(0.05, "just after edge A");
        test_discard(0.95, "just before edge A+1");
        test_accept_late();
        test_wide_stop();
        test_late_stop();
        test_range_change();
        test_reset_in_state(ARMED, "ARMED");
        test_reset_in_state(CHARGE, "CHARGE");
        test_reset_in_state(HOLD, "HOLD");
        test_reset_in_state(RAMP, "RAMP");
        test_reset_in_state(DONE, "DONE");
        test_reset_in_state(SETTLE, "SETTLE");
        test_reset_in_range1();

        $display("invariants");
        check(invariant_errors == 0, "arm never with dis or rst_req, and at least SETTLE cycles of reset before arm");
        check(reset_unknowns == 0, "no unknown output after reset");

        report();
        $finish;
    end

endmodule
