// ----------------------------------------------------------------------------
// neeso_cal_search_tb.sv    self-checking search testbench around the fitted model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module neeso_cal_search_tb;

    import neeso_cal_rule::*;

    localparam real CLK_PERIOD_NS = 500.0;
    localparam real TARGET_HZ     = 50.0e3;
    localparam real RAMP_NS       = 200.0e3;   // supply ramp with EN high
    localparam real DONE_LIMIT_NS = 10.0e6;    // enable to DONE
    localparam real STOPPED_NS    = 3.0e6;     // missing clock
    localparam real HOLD_NS       = 100 * CLK_PERIOD_NS;
    localparam real RUN_LIMIT_NS  = 1.0e9;
    localparam int  WATCHDOG      = 1024;
    localparam int  COUNT_MAX     = 511;
    localparam int  EDGES_FULL    = 58;        // 16 settling, six steps and the seventh count
    localparam int  EDGES_AT_TOP  = 52;        // seventh count skipped at code 63

    logic       clk           = 1'b0;
    logic       clock_running = 1'b1;
    logic       en            = 1'b1;
    logic       supply_ready  = 1'b0;
    logic       model_en;
    logic       rdy;
    logic       brdy;
    logic       osc;
    logic [5:0] code;
    logic       done;
    logic       fail;
    logic       cmp_en;
    real        freq_hz;
    real        v1_amp_v;
    real        v2_amp_v;

    always begin
        #(CLK_PERIOD_NS / 2.0);
        if (clock_running) clk = ~clk;
    end

    // The model sees EN 1 ns late, so that the power-up case at time zero
    // reads the fitted bias time and not the model's default. RDY is the
    // model's BRDY, held low by the testbench while the supply ramps.
    assign #1 model_en = en;
    assign rdy = brdy & supply_ready;

    neeso_cal dut (
        .clk    (clk),
        .en     (en),
        .rdy    (rdy),
        .osc    (osc),
        .code   (code),
        .done   (done),
        .fail   (fail),
        .cmp_en (cmp_en)
    );

    neeso_osc_model oscillator (
        .en       (model_en),
        .code     (code),
        .cmp_en   (cmp_en),
        .brdy     (brdy),
        .cmp_out  (osc),
        .freq_hz  (freq_hz),
        .v1_amp_v (v1_amp_v),
        .v2_amp_v (v2_amp_v)
    );

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    int      osc_edges;
    int      osc_rises;
    int      max_count;
    int      lowest_code;
    int      seventh_code;
    int      stray_edges;
    int      stray_levels;
    bit      done_seen;
    bit      fail_seen;
    int      die_after = -1;
    realtime reset_asserted;
    realtime cmp_en_rise;
    realtime done_rise;
    realtime last_osc_edge;

    // Edges are counted as the logic samples them. When the comparator is
    // enabled with the oscillator already running, its output can rise with
    // the enable, and the synchroniser sees that runt or not.
    always @(posedge dut.gclk)
        if (dut.osc_rise === 1'b1 && cmp_en === 1'b1) osc_edges++;

    always @(posedge osc) begin
        last_osc_edge = $realtime;
        if (cmp_en === 1'b1) osc_rises++;
        if (osc_rises == die_after) begin
            die_after = -1;
            oscillator.loop_gain = 0.0;
            oscillator.refresh();
        end
    end

    always @(posedge cmp_en) cmp_en_rise = $realtime;

    always @(posedge done) begin
        done_rise = $realtime;
        done_seen = 1'b1;
    end

    always @(posedge fail) fail_seen = 1'b1;

    always @(dut.count)
        if (!$isunknown(dut.count) && dut.count > max_count) max_count = dut.count;

    always @(code)
        if (!$isunknown(code) && code < lowest_code) lowest_code = code;

    always @(negedge clk)
        if (dut.state === dut.SEVENTH) seventh_code = code;

    // Design review DR-10: the gated clock rests high after DONE and in
    // reset. Its rise at the instant the reset is asserted is allowed, and
    // the check waits for the end of the time step, because a CLK edge at
    // that instant can reach gclk before the reset does.
    always @(negedge dut.reset_n) reset_asserted = $realtime;

    always @(dut.gclk) begin
        #0;
        if ((done === 1'b1 || dut.reset_n !== 1'b1) && $realtime != reset_asserted)
            stray_edges++;
    end

    always @(clk)
        if ((done === 1'b1 || dut.reset_n !== 1'b1) && dut.gclk !== 1'b1)
            stray_levels++;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int    failures = 0;
    string corner;
    string case_name;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s %s: %s", corner, case_name, what);
        end
    endtask

    function automatic real error_of(input int c);
        return count_error(oscillator.frequency_table[c]);
    endfunction

    function automatic int best_code();
        int best;
        best = 0;
        for (int c = 1; c < 64; c++)
            if (error_of(c) < error_of(best)) best = c;
        return best;
    endfunction

    function automatic bit held_in_reset();
        return code === 6'd32 && done === 1'b0 && fail === 1'b0 && cmp_en === 1'b0;
    endfunction

    function automatic int clocks_since(input realtime from);
        return $rtoi((done_rise - from) / CLK_PERIOD_NS + 0.5);
    endfunction

    // The gated clock is watched over the whole case, EN low included, and
    // the search from the last enable only.
    task automatic begin_case(input string name);
        case_name    = name;
        stray_edges  = 0;
        stray_levels = 0;
        clear_monitors();
    endtask

    task automatic clear_monitors();
        osc_edges    = 0;
        osc_rises    = 0;
        max_count    = 0;
        lowest_code  = 63;
        seventh_code = -1;
        done_seen    = 1'b0;
        fail_seen    = 1'b0;
    endtask

    task automatic wait_done(input real limit_ns);
        realtime deadline;
        deadline = $realtime + limit_ns;
        while (done !== 1'b1 && $realtime < deadline) #(CLK_PERIOD_NS);
    endtask

    task automatic wait_edges(input int edges, input real limit_ns);
        realtime deadline;
        deadline = $realtime + limit_ns;
        while (osc_edges < edges && $realtime < deadline) #(CLK_PERIOD_NS / 4.0);
    endtask

    // EN low for 20 clock periods, then high
    task automatic restart();
        @(negedge clk);
        en = 1'b0;
        #1;
        check(held_in_reset(), "not reset at once by EN low");
        #(20 * CLK_PERIOD_NS);
        clear_monitors();
        en = 1'b1;
    endtask

    task automatic judge_calibration();
        int  best;
        real model_khz;

        check(done === 1'b1, "no DONE");
        if (done !== 1'b1) return;
        check(!$isunknown({code, fail, cmp_en}), "unknown output after DONE");
        if ($isunknown(code)) return;

        best      = best_code();
        model_khz = oscillator.frequency_table[code] / 1.0e3;
        $display("case %s %s: code %0d, best %0d, model %.3f kHz, count error %.2f, best %.2f",
                 corner, case_name, code, best, model_khz, error_of(code), error_of(best));

        check(fail === 1'b0, "FAIL set");
        check(cmp_en === 1'b0, "comparator enabled after DONE");
        check(accepted(code, best, error_of(code), error_of(best)),
              $sformatf("code %0d, best %0d, count errors %.2f and %.2f", code, best,
                        error_of(code), error_of(best)));

        if (seventh_code < 0) begin
            check(code == 63, $sformatf("seventh count skipped at code %0d", code));
            check(osc_edges == EDGES_AT_TOP,
                  $sformatf("%0d oscillator edges, not %0d", osc_edges, EDGES_AT_TOP));
        end else begin
            check(seventh_code >= int'(code) - 1 && seventh_code <= int'(code) + 1,
                  $sformatf("seventh count at code %0d for code %0d", seventh_code, code));
            check(osc_edges == EDGES_FULL,
                  $sformatf("%0d oscillator edges, not %0d", osc_edges, EDGES_FULL));
        end
        if (code == 63)
            check(lowest_code >= 32, $sformatf("code fell to %0d on the way to 63", lowest_code));
    endtask

    task automatic judge_failure(input realtime from, input int low, input int high);
        int clocks;
        check(done === 1'b1 && fail === 1'b1, $sformatf("DONE %b and FAIL %b", done, fail));
        check(code === 6'd32 && cmp_en === 1'b0,
              $sformatf("code %0d and comparator enable %b after FAIL", code, cmp_en));
        if (done === 1'b1) begin
            clocks = clocks_since(from);
            $display("case %s %s: FAIL after %0d clocks", corner, case_name, clocks);
            check(clocks >= low && clocks <= high,
                  $sformatf("watchdog after %0d clocks, not %0d to %0d", clocks, low, high));
        end
    endtask

    // DONE and its outputs hold with the gated clock stopped
    task automatic judge_hold();
        logic [8:0] outputs;
        outputs = {code, done, fail, cmp_en};
        #(HOLD_NS);
        check({code, done, fail, cmp_en} === outputs, "outputs moved after DONE");
        check(stray_edges == 0 && stray_levels == 0,
              $sformatf("gated clock moved after DONE or in reset (%0d edges, %0d samples not high)",
                        stray_edges, stray_levels));
    endtask

    task automatic calibrate(input string name);
        begin_case(name);
        restart();
        wait_done(DONE_LIMIT_NS);
        judge_calibration();
        judge_hold();
    endtask

    // ------------------------------------------------------------------------
    // Model settings
    // ------------------------------------------------------------------------

    real fitted_loop_gain;
    real fitted_dac_base;
    real fitted_dac_lsb;

    task automatic set_fitted();
        oscillator.loop_gain  = fitted_loop_gain;
        oscillator.dac_base_a = fitted_dac_base;
        oscillator.dac_lsb_a  = fitted_dac_lsb;
    endtask

    task automatic restore();
        set_fitted();
        oscillator.refresh();
    endtask

    // Loop gain at which code c runs at ratio x 50 kHz. The describing
    // function moves with the frequency, so the square law is repeated.
    task automatic place(input int c, input real ratio);
        set_fitted();
        for (int step = 0; step < 4; step++)
            oscillator.loop_gain *= (ratio * TARGET_HZ / oscillator.frequency(c)) ** 2;
        oscillator.refresh();
    endtask

    task automatic scale_dac(input real base, input real lsb);
        set_fitted();
        oscillator.dac_base_a *= base;
        oscillator.dac_lsb_a  *= lsb;
        oscillator.refresh();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    // 50 kHz at these codes, and off them by these ratios in turn
    int  sweep_codes  [30] = '{0, 1, 2, 3, 4, 6, 8, 10, 13, 16, 19, 22, 25, 28, 31,
                               32, 33, 35, 38, 41, 44, 47, 50, 53, 56, 58, 60, 61, 62, 63};
    real sweep_ratios [5]  = '{1.0, 1.003, 0.9975, 1.006, 0.995};

    // DAC lines, base and LSB factors
    real dac_bases [4] = '{0.85, 1.15, 1.0, 1.0};
    real dac_lsbs  [4] = '{0.85, 1.15, 0.8, 1.25};

    // Design review DR-7: EN is high from time zero with every register
    // unknown, and RDY rises once the supply has ramped.
    task automatic power_up();
        begin_case("power_up");
        #(RAMP_NS - 1.0e3);
        check(held_in_reset(), "not held in reset while RDY is low");
        check(stray_edges == 0 && stray_levels == 0, "gated clock moved while RDY is low");
        #1.0e3;
        supply_ready = 1'b1;
        wait_done(DONE_LIMIT_NS);
        judge_calibration();
        judge_hold();
    endtask

    task automatic sweep();
        foreach (sweep_codes[i]) begin
            place(sweep_codes[i], sweep_ratios[i % 5]);
            calibrate($sformatf("code_%0d_at_%.4f", sweep_codes[i], sweep_ratios[i % 5]));
        end

        place(0, 1.03);
        calibrate("beyond_code_0");
        place(0, 3.0);
        calibrate("far_beyond_code_0");
        place(63, 0.97);
        calibrate("beyond_code_63");
        place(63, 0.25);
        calibrate("far_beyond_code_63");
        check(max_count == COUNT_MAX, $sformatf("count reached %0d, not %0d", max_count, COUNT_MAX));

        foreach (dac_bases[i]) begin
            scale_dac(dac_bases[i], dac_lsbs[i]);
            calibrate($sformatf("dac_%.2f_%.2f", dac_bases[i], dac_lsbs[i]));
        end
        restore();
    endtask

    // EN low for width_ns after the given oscillator edge, or in the seventh
    // count, then a full calibration
    task automatic pulse(input string name, input int edges, input real width_ns, input real phase_ns);
        realtime deadline;
        begin_case(name);
        restart();
        if (edges > 0) begin
            wait_edges(edges, DONE_LIMIT_NS);
            check(osc_edges >= edges, $sformatf("only %0d oscillator edges", osc_edges));
        end else begin
            deadline = $realtime + DONE_LIMIT_NS;
            while (dut.state !== dut.SEVENTH && done !== 1'b1 && $realtime < deadline)
                #(CLK_PERIOD_NS);
            check(dut.state === dut.SEVENTH, "no seventh count");
        end
        @(posedge clk);
        #(phase_ns);
        en = 1'b0;
        #1;
        check(held_in_reset(), "not reset at once by the EN pulse");
        #(width_ns - 1.0);
        clear_monitors();
        en = 1'b1;
        wait_done(DONE_LIMIT_NS);
        judge_calibration();
        judge_hold();
    endtask

    // five 200 ns EN pulses 300 ns apart
    task automatic burst(input string name, input int edges);
        begin_case(name);
        restart();
        wait_edges(edges, DONE_LIMIT_NS);
        for (int i = 0; i < 5; i++) begin
            en = 1'b0;
            #1;
            check(held_in_reset(), $sformatf("not reset at once by pulse %0d", i + 1));
            #199;
            en = 1'b1;
            #300;
        end
        clear_monitors();
        wait_done(DONE_LIMIT_NS);
        judge_calibration();
        judge_hold();
    endtask

    // The clock is missing from the enable on, then starts.
    task automatic clock_absent();
        begin_case("clock_absent");
        @(negedge clk);
        en = 1'b0;
        clock_running = 1'b0;
        #(20 * CLK_PERIOD_NS);
        clear_monitors();
        en = 1'b1;
        #(STOPPED_NS);
        check(!done_seen && !fail_seen, $sformatf("DONE %b or FAIL %b rose without a clock",
                                                  done_seen, fail_seen));
        check(held_in_reset(), "outputs moved without a clock");
        clock_running = 1'b1;
        wait_done(DONE_LIMIT_NS);
        judge_calibration();
        judge_hold();
    endtask

    // The clock stops at the given level during the search, EN is dropped
    // with it stopped, and a calibration follows on a running clock.
    task automatic clock_stops(input string name, input logic level);
        begin_case(name);
        restart();
        wait_edges(30, DONE_LIMIT_NS);
        if (level) @(posedge clk); else @(negedge clk);
        #1;
        clock_running = 1'b0;
        #(STOPPED_NS);
        check(!done_seen && !fail_seen, $sformatf("DONE %b or FAIL %b rose without a clock",
                                                  done_seen, fail_seen));
        check(cmp_en === 1'b1, "comparator disabled without a clock");
        en = 1'b0;
        #1;
        check(held_in_reset(), "not reset by EN low without a clock");
        #(20 * CLK_PERIOD_NS);
        clock_running = 1'b1;
        clear_monitors();
        en = 1'b1;
        wait_done(DONE_LIMIT_NS);
        judge_calibration();
        judge_hold();
    endtask

    task automatic dead();
        oscillator.loop_gain = 0.0;
        oscillator.refresh();
        begin_case("dead");
        restart();
        wait_done(DONE_LIMIT_NS);
        judge_failure(cmp_en_rise, WATCHDOG, WATCHDOG + 2);
        judge_hold();
        restore();
    endtask

    // The oscillator stops at its 30th edge, in the third step.
    task automatic dies();
        begin_case("dies");
        die_after = 30;
        restart();
        wait_done(DONE_LIMIT_NS);
        die_after = -1;
        judge_failure(last_osc_edge, WATCHDOG, WATCHDOG + 4);
        judge_hold();
        restore();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    string inputs;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "search_tb: no +inputs=FILE");
        if (!$value$plusargs("corner=%s", corner)) corner = "model";
        oscillator.fit(inputs);
        fitted_loop_gain = oscillator.loop_gain;
        fitted_dac_base  = oscillator.dac_base_a;
        fitted_dac_lsb   = oscillator.dac_lsb_a;

        power_up();
        sweep();

        pulse("pulse_in_settling", 5, 100.0, 120.0);
        pulse("pulse_in_step_3", 30, 2.0e3, 380.0);
        pulse("pulse_in_seventh", 0, 20.0e3, 10.0);
        burst("pulse_burst", 44);

        clock_absent();
        clock_stops("clock_stops_high", 1'b1);
        clock_stops("clock_stops_low", 1'b0);

        dead();
        dies();

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(RUN_LIMIT_NS);
        $display("TIMEOUT search_tb: %s still running at %0t", corner, $time);
        $finish;
    end

endmodule
