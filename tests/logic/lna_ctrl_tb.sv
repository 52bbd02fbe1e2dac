`timescale 1ns / 1ps

module lna_ctrl_tb;

    typedef enum {TRACK, STUCK_LOW, STUCK_HIGH} comparator_mode_t;

    logic       clk = 1'b0;
    logic       clock_on = 1'b1;
    logic       en = 1'b0;
    logic       rst_n = 1'b1;
    logic       run;
    logic       cmp = 1'bx;
    logic [1:0] gain = 2'b00;
    logic [4:0] code;
    logic       half;
    logic       pre_en;
    logic       latch_clk;
    logic [2:0] steer;
    logic       done;

    comparator_mode_t mode = TRACK;
    int               target = 0;
    int               failures = 0;
    string            test_name = "start";

    realtime    en_rise;
    realtime    clock_rise;
    realtime    fire_rise;
    int         fires;
    logic [4:0] model_code;
    logic       settled = 1'b0;

    lna_ctrl dut (.*);

    assign run = en & rst_n;

    always #50 if (clock_on) clk = ~clk;

    // targets and currents are in quarter units, 94 being the 23.5 base units
    function automatic logic above(input logic [4:0] value);
        logic result;
        case (mode)
            STUCK_LOW:  result = 1'b0;
            STUCK_HIGH: result = 1'b1;
            default:    result = (94 + 4 * int'(value)) > target;
        endcase
        return result;
    endfunction

    function automatic logic [4:0] expected_code();
        logic [4:0] result;
        result = 5'd0;
        if (mode == STUCK_LOW)
            result = 5'd31;
        else if (mode == TRACK)
            for (int value = 0; value < 32; value++)
                if (94 + 4 * value <= target)
                    result = 5'(value);
        return result;
    endfunction

    function automatic logic [2:0] decoded(input logic [1:0] setting);
        logic [2:0] result;
        case (setting)
            2'b00:   result = 3'b111;
            2'b01:   result = 3'b011;
            default: result = 3'b001;
        endcase
        return result;
    endfunction

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %t %s: %s", $realtime, test_name, message);
        end
    endtask

    task automatic check_reset(input string where);
        check(code === 5'b10000, $sformatf("%s: code %b, not mid-scale", where, code));
        check(half === 1'b0, $sformatf("%s: half %b", where, half));
        check(done === 1'b0, $sformatf("%s: done %b", where, done));
        check(pre_en === 1'b0, $sformatf("%s: pre_en %b", where, pre_en));
        check(latch_clk === 1'b0, $sformatf("%s: latch_clk %b", where, latch_clk));
        check(steer === decoded(gain), $sformatf("%s: steer %b for gain %b", where, steer, gain));
    endtask

    task automatic check_gains(input string where);
        logic [1:0] kept = gain;
        for (int setting = 0; setting < 4; setting++) begin
            gain = 2'(setting);
            #1;
            check(steer === decoded(gain), $sformatf("%s: steer %b for gain %b", where, steer, gain));
        end
        gain = kept;
    endtask

    // comparator with a clock-to-output delay, holding while latch_clk is low
    always @(posedge latch_clk) begin
        logic decision;
        decision = above(code);
        cmp <= #20 decision;
    end

    // reference search, checked at every latch firing
    always @(posedge clk) clock_rise = $realtime;

    always @(posedge run) begin
        en_rise    = $realtime;
        fires      = 0;
        model_code = 5'b10000;
    end

    always @(posedge latch_clk) begin
        int position;
        fire_rise = $realtime;
        check(clk === 1'b0 && ($realtime - clock_rise) > 49.99 && ($realtime - clock_rise) < 50.01,
              "latch_clk rose away from the falling clock edge");
        check(done === 1'b0, "latch_clk fired after done");
        check(fires < 5, "more than five latch firings");
        check(code === model_code, $sformatf("trial %b, expected %b", code, model_code));
        check(half === 1'b0, "half set during the search");
        check(pre_en === 1'b1, "preamp off while the latch fires");
        check(steer === decoded(gain), "steer wrong during the search");
        if (fires == 0)
            check(($realtime - en_rise) > 750.0 && ($realtime - en_rise) <= 850.01,
                  $sformatf("first firing %0.1f ns after en", $realtime - en_rise));
        position = 4 - fires;
        if (position >= 0) begin
            if (above(model_code))
                model_code[position] = 1'b0;
            if (position > 0)
                model_code[position - 1] = 1'b1;
        end
        fires++;
    end

    always @(negedge latch_clk)
        if (run === 1'b1)
            check(($realtime - fire_rise) > 49.99 && ($realtime - fire_rise) < 50.01,
                  $sformatf("latch_clk pulse of %0.1f ns", $realtime - fire_rise));

    // clk rises ahead of the code update, so latch_clk is already low here
    always @(code)
        if (run === 1'b1)
            check(latch_clk === 1'b0, "code moved while latch_clk was high");

    always @(posedge done) begin
        check(($realtime - en_rise) > 1600.0 && ($realtime - en_rise) <= 1700.01,
              $sformatf("done %0.1f ns after en", $realtime - en_rise));
        check(fires == 5, $sformatf("%0d latch firings before done", fires));
        #1;
        check(code === model_code, $sformatf("final code %b, reference search %b", code, model_code));
        check(half === 1'b1, "half not set at done");
        check(pre_en === 1'b0, "preamp still on at done");
        settled = 1'b1;
    end

    always @(code, half, pre_en, latch_clk, done)
        if (settled && run === 1'b1)
            check(1'b0, $sformatf("outputs moved after done (code %b half %b pre_en %b latch_clk %b done %b)",
                                  code, half, pre_en, latch_clk, done));

    always @(negedge run) settled = 1'b0;

    task automatic drop_en();
        en = 1'b0;
        #1;
        check_reset("en low");
    endtask

    task automatic drop_rst_n();
        rst_n = 1'b0;
        #1;
        check_reset("rst_n low");
    endtask

    // en tied high, released by the power-on reset alone
    // waits for done, then checks the final code against the comparator model
    task automatic finish_search(input logic [4:0] expected, input string what);
        fork
            wait (done === 1'b1);
            #3000;
        join_any
        disable fork;
        check(done === 1'b1, {"done never rose ", what});

        #1000;
        check(code === expected, $sformatf("final code %b, expected %b", code, expected));
        check(half === 1'b1, "half low after done");
    endtask

    task automatic calibrate_por(input int goal, input int phase);
        logic [4:0] expected;
        drop_rst_n();
        en     = 1'b1;
        mode   = TRACK;
        target = goal;
        cmp    = 1'bx;
        #300;
        check_reset("power-on reset");
        check_gains("power-on reset");
        expected = expected_code();

        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        finish_search(expected, "after the power-on reset");
        check(fires == 5, $sformatf("%0d latch firings", fires));
    endtask

    task automatic abort_por(input int goal, input int phase, input int delay);
        drop_rst_n();
        en     = 1'b1;
        mode   = TRACK;
        target = goal;
        #300;
        @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        #(delay);
        drop_rst_n();
        #500;
        check_reset("after a power-on reset abort");
        check(fires <= 5, "too many firings before the abort");
        rst_n = 1'b1;
    endtask

    task automatic calibrate(input int goal, input comparator_mode_t comparator, input int phase);
        logic [4:0] expected;
        drop_en();
        mode   = comparator;
        target = goal;
        cmp    = (comparator == STUCK_LOW) ? 1'b0 : (comparator == STUCK_HIGH) ? 1'b1 : 1'bx;
        #300;
        check_reset("reset");
        check_gains("reset");
        expected = expected_code();

        @(posedge clk);
        #(phase);
        en = 1'b1;
        finish_search(expected, "after en");
        check(pre_en === 1'b0, "pre_en high after done");
        check(latch_clk === 1'b0, "latch_clk high after done");
        check(fires == 5, $sformatf("%0d latch firings", fires));
        check_gains("done");
    endtask

    task automatic abort(input int goal, input int phase, input int delay, input logic on_firing);
        drop_en();
        mode   = TRACK;
        target = goal;
        #300;
        @(posedge clk);
        #(phase);
        en = 1'b1;
        if (on_firing) begin
            repeat (delay) @(posedge latch_clk);
            #20;
            check(latch_clk === 1'b1, "latch_clk not high before the abort");
        end else begin
            #(delay);
        end
        drop_en();
        #500;
        check_reset("after abort");
        check(fires <= 5, "too many firings before the abort");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #1 en = 1'b0;
        #200;

        test_name = "targets";
        for (int value = 0; value < 32; value++) begin
            gain = 2'(value);
            calibrate(94 + 4 * value, TRACK, 5 + (value * 37) % 90);
            calibrate(94 + 4 * value + 1, TRACK, 5 + (value * 53) % 90);
            calibrate(94 + 4 * value + 3, TRACK, 95 - (value * 29) % 90);
        end
        calibrate(60, TRACK, 20);
        calibrate(93, TRACK, 70);
        calibrate(240, TRACK, 45);

        test_name = "stuck";
        calibrate(150, STUCK_LOW, 30);
        calibrate(150, STUCK_HIGH, 60);

        test_name = "abort";
        abort(130, 10, 250, 1'b0);
        calibrate(130, TRACK, 10);
        abort(150, 40, 2, 1'b1);
        calibrate(110, TRACK, 40);
        abort(150, 80, 900, 1'b0);
        calibrate(200, TRACK, 80);
        abort(150, 25, 30, 1'b0);
        abort(150, 25, 150, 1'b0);
        calibrate(96, TRACK, 25);
        calibrate(140, TRACK, 60);

        test_name = "no clock";
        drop_en();
        for (int level = 0; level < 2; level++) begin
            wait (clk === 1'(level));
            #10 clock_on = 1'b0;
            #300;
            en = 1'b1;
            #3000;
            check_reset($sformatf("clock stopped %0d", level));
            check_gains("clock stopped");
            drop_en();
            clock_on = 1'b1;
            #500;
        end
        calibrate(170, TRACK, 55);

        test_name = "power-on reset";
        for (int value = 0; value < 32; value += 5)
            calibrate_por(94 + 4 * value + 2, 2 + (value * 41) % 96);
        abort_por(150, 30, 400);
        abort_por(150, 70, 1200);
        calibrate_por(120, 2);
        rst_n = 1'b0;
        #1;
        check_reset("rst_n low with en high");
        en = 1'b0;
        #200;
        rst_n = 1'b1;
        #1000;
        check_reset("en low with rst_n high");
        calibrate(140, TRACK, 2);

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #2ms;
        check(1'b0, "watchdog");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
