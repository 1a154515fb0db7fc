// ----------------------------------------------------------------------------
// neeso_cal_search_tb.sv    self-checking search testbench around the oscillator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module neeso_cal_search_tb;

    localparam real CLK_PERIOD_NS = 500.0;
    localparam real TARGET_COUNT  = 160.0;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic       rdy = 1'b0;
    logic       osc;
    logic [5:0] code;
    logic       done;
    logic       fail;
    logic       cmp_en;

    int failures = 0;

    always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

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
        .code   (code),
        .cmp_en (cmp_en),
        .osc    (osc)
    );

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    int      osc_edges;
    int      gated_edges_after_done;
    int      lowest_code;
    realtime last_osc_edge;
    realtime cmp_en_rise;
    realtime done_rise;
    int      stop_after_edges = -1;

    always @(posedge osc) begin
        if (cmp_en) osc_edges++;
        last_osc_edge = $realtime;
        if (osc_edges == stop_after_edges) oscillator.f0_hz = 0.0;
    end

    always @(posedge cmp_en) cmp_en_rise = $realtime;
    always @(posedge done)   done_rise   = $realtime;

    always @(posedge dut.gclk)
        if (done === 1'b1) gated_edges_after_done++;

    always @(code)
        if (!$isunknown(code) && code < lowest_code) lowest_code = code;

    // ------------------------------------------------------------------------
    // Reference figures
    // ------------------------------------------------------------------------

    function automatic real ideal_count(input real f0, input int c);
        return 4.0 * 1.0e9 / (CLK_PERIOD_NS * oscillator.frequency(f0, c));
    endfunction

    function automatic real count_error(input real f0, input int c);
        real difference;
        difference = ideal_count(f0, c) - TARGET_COUNT;
        return difference < 0.0 ? -difference : difference;
    endfunction

    function automatic real best_error(input real f0);
        real best;
        best = count_error(f0, 0);
        for (int c = 1; c < 64; c++)
            if (count_error(f0, c) < best) best = count_error(f0, c);
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string failed_checks;

    task automatic check(input bit condition, input string what);
        if (!condition) failed_checks = {failed_checks, " ", what};
    endtask

    task automatic report(input string name, input real f0);
        if (failed_checks == "") begin
            $display("PASS %-14s f0 = %6.2f kHz  code = %2d  fail = %0d  edges = %0d",
                     name, f0 / 1.0e3, code, fail, osc_edges);
        end else begin
            failures++;
            $display("FAIL %-14s f0 = %6.2f kHz  code = %2d  fail = %0d  edges = %0d :%s",
                     name, f0 / 1.0e3, code, fail, osc_edges, failed_checks);
        end
    endtask

    // ------------------------------------------------------------------------
    // One calibration
    // ------------------------------------------------------------------------

    // Every run must end within 1.5 counts of the best code's count error.
    // A negative expected_code checks nothing more.
    task automatic calibrate(input string name, input real f0, input int expected_code,
                             input int tolerance, input bit use_rdy, input bit expect_fail);
        realtime deadline;
        real     error;

        failed_checks = "";

        // reset
        @(negedge clk);
        if (use_rdy) rdy = 1'b0; else en = 1'b0;
        #1;
        check(code === 6'd32 && done === 1'b0 && fail === 1'b0 && cmp_en === 1'b0,
              "reset_values");
        #(20 * CLK_PERIOD_NS);

        oscillator.f0_hz       = f0;
        if (f0 <= 0.0) oscillator.wave = 1'b0;
        osc_edges              = 0;
        gated_edges_after_done = 0;
        lowest_code            = 63;

        @(negedge clk);
        en  = 1'b1;
        rdy = 1'b1;

        deadline = $realtime + 40.0e6;
        while (done !== 1'b1 && $realtime < deadline) @(negedge clk);

        check(done === 1'b1, "no_done");
        check(!$isunknown({code, done, fail, cmp_en}), "unknown_output");
        check(cmp_en === 1'b0, "cmp_en_high");

        if (expect_fail) begin
            check(fail === 1'b1, "no_fail");
            check(code === 6'd32, "fail_code");
        end else begin
            error = count_error(f0, code);
            check(fail === 1'b0, "fail");
            check(error <= best_error(f0) + 1.5, "not_nearest");
            if (expected_code >= 0)
                check(code >= expected_code - tolerance && code <= expected_code + tolerance,
                      "wrong_code");

            // 16 settling edges, six steps of six and the seventh count
            if (code == 63 && ideal_count(f0, 63) > TARGET_COUNT + 1.0)
                check(osc_edges == 52, "seventh_at_63");
            else if (code != 63)
                check(osc_edges == 58, "edge_total");
            if (expected_code == 63) check(lowest_code >= 32, "code_wrapped");
        end

        // the gated clock must stay still after DONE
        #(100 * CLK_PERIOD_NS);
        check(gated_edges_after_done == 0, "clock_not_stopped");
        check(done === 1'b1 && cmp_en === 1'b0, "done_lost");

        report(name, f0);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real f0;
    int  clocks;

    initial begin
        #(10 * CLK_PERIOD_NS);

        // named cases
        // A code one step from the nearest is accepted where the count
        // quantum (0.6%) is close to the code step. Codes 0 and 63 are exact.
        calibrate("mid",        50.0e3,                              26, 1, 1'b0, 1'b0);
        calibrate("near_zero",  50.0e3 / $sqrt(36.0 / 60.0),          2, 1, 1'b0, 1'b0);
        calibrate("fast",       50.0e3 / $sqrt(34.0 / 60.0) * 1.05,   0, 0, 1'b0, 1'b0);
        calibrate("exactly_63", 49.6e3 / $sqrt(97.0 / 60.0),         63, 0, 1'b0, 1'b0);
        calibrate("slow",       44.0e3 / $sqrt(97.0 / 60.0),         63, 0, 1'b1, 1'b0);
        calibrate("saturating",  3.0e3,                              63, 0, 1'b0, 1'b0);
        calibrate("upper_half", 50.0e3 * $sqrt(60.0 / 77.0),         43, 1, 1'b1, 1'b0);

        // dead oscillator: FAIL exactly 1024 clocks after the comparator is enabled
        calibrate("dead", 0.0, -1, 0, 1'b0, 1'b1);
        clocks = $rtoi((done_rise - cmp_en_rise) / CLK_PERIOD_NS + 0.5);
        if (clocks != 1024) begin
            failures++;
            $display("FAIL %-14s watchdog after %0d clocks", "dead_timing", clocks);
        end else
            $display("PASS %-14s watchdog after %0d clocks", "dead_timing", clocks);

        // oscillator stopping during the search
        stop_after_edges = 30;
        calibrate("dies", 50.0e3, -1, 0, 1'b0, 1'b1);
        stop_after_edges = -1;
        clocks = $rtoi((done_rise - last_osc_edge) / CLK_PERIOD_NS + 0.5);
        if (clocks < 1024 || clocks > 1028) begin
            failures++;
            $display("FAIL %-14s watchdog after %0d clocks", "dies_timing", clocks);
        end else
            $display("PASS %-14s watchdog after %0d clocks", "dies_timing", clocks);

        // EN dropped in the middle of a search, then a full run
        failed_checks = "";
        oscillator.f0_hz = 47.0e3;
        @(negedge clk);
        en = 1'b0;
        #(20 * CLK_PERIOD_NS);
        en = 1'b1;
        #(600.0e3);
        en = 1'b0;
        #1;
        check(code === 6'd32 && done === 1'b0 && cmp_en === 1'b0, "async_reset");
        report("abort", 47.0e3);
        calibrate("after_abort", 47.0e3, -1, 0, 1'b0, 1'b0);

        // sweep of the centre frequency
        for (int step = 0; step <= 36; step++) begin
            f0 = 36.0e3 + 1.0e3 * step;
            calibrate($sformatf("sweep_%0d", step), f0, -1, 0, step % 2, 1'b0);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
