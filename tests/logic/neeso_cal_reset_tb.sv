// ----------------------------------------------------------------------------
// neeso_cal_reset_tb.sv    power-up and reset testbench with unknown registers
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module neeso_cal_reset_tb;

    import neeso_cal_rule::*;

    localparam real CLK_PERIOD_NS = 500.0;
    localparam int  UNITS         = 5;
    localparam real SETTLE_NS     = 2000.0;   // outputs must be known after this

    // Every register starts unknown. The variables below take their levels
    // before time zero, so no edge on EN or RDY reaches the logic at start.
    //
    //   unit 0  EN and RDY high from time zero
    //   unit 1  EN high from time zero, RDY rising at 20 us (bias start-up)
    //   unit 2  EN and RDY low from time zero, rising at 10 us
    //   unit 3  as unit 0, then EN pulsed low after DONE (20 us, then 100 ns)
    //   unit 4  as unit 0, then RDY dropping for 5 us during the search
    //
    // RDY is driven here and not by the model's BRDY, so that unit 0 can have
    // it high from time zero. Each model sees its EN 1 ns late, so that at
    // time zero it reads the fitted bias time and not its default.

    logic             clk = 1'b0;
    logic [UNITS-1:0] en  = 5'b11011;
    logic [UNITS-1:0] rdy = 5'b11001;
    logic [UNITS-1:0] osc;
    logic [5:0]       code   [UNITS];
    logic [UNITS-1:0] done;
    logic [UNITS-1:0] fail;
    logic [UNITS-1:0] cmp_en;
    logic [UNITS-1:0] model_en;
    logic [UNITS-1:0] brdy;
    real              freq_hz  [UNITS];
    real              v1_amp_v [UNITS];
    real              v2_amp_v [UNITS];

    int failures        = 0;
    int unknown_outputs = 0;

    // clock edges seen while the reset is asserted, gated clock samples that
    // are not high, and the time the reset was last asserted
    int      reset_clk_edges  [UNITS];
    int      reset_gclk_edges [UNITS];
    int      reset_gclk_low   [UNITS];
    realtime reset_asserted   [UNITS];

    always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        neeso_cal dut (
            .clk    (clk),
            .en     (en[unit]),
            .rdy    (rdy[unit]),
            .osc    (osc[unit]),
            .code   (code[unit]),
            .done   (done[unit]),
            .fail   (fail[unit]),
            .cmp_en (cmp_en[unit])
        );

        assign #1 model_en[unit] = en[unit];

        neeso_osc_model oscillator (
            .en       (model_en[unit]),
            .code     (code[unit]),
            .cmp_en   (cmp_en[unit]),
            .brdy     (brdy[unit]),
            .cmp_out  (osc[unit]),
            .freq_hz  (freq_hz[unit]),
            .v1_amp_v (v1_amp_v[unit]),
            .v2_amp_v (v2_amp_v[unit])
        );

        initial begin : fit
            string inputs;
            if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "reset_tb: no +inputs=FILE");
            oscillator.fit(inputs);
        end

        // The gated clock must rest high in reset. Any change of it while EN
        // or RDY is low is a failure, to or from X included, except at the
        // instant the reset is asserted, which the asynchronous reset
        // overrides. Time zero counts as that instant. The check waits for
        // the end of the time step, because a CLK edge at that instant can
        // reach gclk before the reset does.
        always @(negedge dut.reset_n) reset_asserted[unit] = $realtime;

        always @(dut.gclk) begin
            #0;
            if ((en[unit] !== 1'b1 || rdy[unit] !== 1'b1) && $realtime != reset_asserted[unit]) begin
                reset_gclk_edges[unit]++;
                if (reset_gclk_edges[unit] == 1)
                    $display("FAIL unit %0d first gated clock edge in reset at %0t (EN %b RDY %b)",
                             unit, $time, en[unit], rdy[unit]);
            end
        end

        always @(clk)
            if ((en[unit] !== 1'b1 || rdy[unit] !== 1'b1) && dut.gclk !== 1'b1) begin
                reset_gclk_low[unit]++;
                if (reset_gclk_low[unit] == 1)
                    $display("FAIL unit %0d gated clock %b in reset at %0t (EN %b RDY %b)",
                             unit, dut.gclk, $time, en[unit], rdy[unit]);
            end

        always @(posedge clk)
            if (en[unit] !== 1'b1 || rdy[unit] !== 1'b1) reset_clk_edges[unit]++;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    // Each output bit of each unit counts once if it is ever X or Z after
    // SETTLE_NS, sampled on both clock edges and on every output change.
    bit [8:0] unknown_seen [UNITS];

    function automatic logic [8:0] outputs_of(input int unit);
        return {code[unit], done[unit], fail[unit], cmp_en[unit]};
    endfunction

    task automatic sample_unknowns();
        logic [8:0] value;
        if ($realtime < SETTLE_NS) return;
        for (int unit = 0; unit < UNITS; unit++) begin
            value = outputs_of(unit);
            for (int b = 0; b < 9; b++)
                if ($isunknown(value[b]) && !unknown_seen[unit][b]) begin
                    unknown_seen[unit][b] = 1'b1;
                    unknown_outputs++;
                    $display("UNKNOWN unit %0d output bit %0d at %0t", unit, b, $time);
                end
        end
    endtask

    always @(clk) sample_unknowns();

    always @(code[0], code[1], code[2], code[3], code[4], done, fail, cmp_en)
        #0 sample_unknowns();

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (condition) begin
            $display("PASS %s", what);
        end else begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic wait_done(input int unit, input real limit_ns);
        realtime deadline;
        deadline = $realtime + limit_ns;
        while (done[unit] !== 1'b1 && $realtime < deadline) @(negedge clk);
    endtask

    // Every unit's model is fitted to the same inputs, so unit 0's serves all.
    function automatic real error_of(input int c);
        return count_error(units[0].oscillator.frequency_table[c]);
    endfunction

    function automatic bit finished_well(input int unit);
        int best;
        if (done[unit] !== 1'b1 || fail[unit] !== 1'b0 || cmp_en[unit] !== 1'b0 || $isunknown(code[unit]))
            return 1'b0;
        best = 0;
        for (int c = 1; c < 64; c++)
            if (error_of(c) < error_of(best)) best = c;
        return accepted(code[unit], best, error_of(code[unit]), error_of(best));
    endfunction

    function automatic bit held_in_reset(input int unit);
        return code[unit] === 6'd32 && done[unit] === 1'b0 && fail[unit] === 1'b0 &&
               cmp_en[unit] === 1'b0;
    endfunction

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        #(SETTLE_NS);
        check(held_in_reset(2), "unit 2 held in reset while EN and RDY are low");
        check(held_in_reset(1), "unit 1 held in reset while RDY is low");
    end

    initial begin
        #10.0e3;
        en[2]  = 1'b1;
        rdy[2] = 1'b1;
    end

    initial begin
        #20.0e3;
        rdy[1] = 1'b1;
    end

    // unit 3: EN pulses after a completed calibration
    initial begin
        wait_done(3, 3.0e6);
        check(finished_well(3), "unit 3 first calibration");

        #50.0e3;
        en[3] = 1'b0;
        #1;
        check(held_in_reset(3), "unit 3 reset at once by EN low after DONE");
        #20.0e3;
        en[3] = 1'b1;
        #(10 * CLK_PERIOD_NS);
        check(done[3] === 1'b0 && cmp_en[3] === 1'b1, "unit 3 restarted after 20 us EN pulse");
        wait_done(3, 3.0e6);
        check(finished_well(3), "unit 3 calibration after 20 us EN pulse");

        #50.0e3;
        @(posedge clk);
        #100;
        en[3] = 1'b0;
        #100;
        en[3] = 1'b1;
        #1;
        check(held_in_reset(3), "unit 3 reset by 100 ns EN pulse");
        wait_done(3, 3.0e6);
        check(finished_well(3), "unit 3 calibration after 100 ns EN pulse");
    end

    // unit 4: RDY drops during the search
    initial begin
        #600.0e3;
        check(done[4] === 1'b0 && cmp_en[4] === 1'b1, "unit 4 searching at 600 us");
        rdy[4] = 1'b0;
        #1;
        check(held_in_reset(4), "unit 4 reset at once by RDY low");
        #5.0e3;
        rdy[4] = 1'b1;
        wait_done(4, 3.0e6);
        check(finished_well(4), "unit 4 calibration after RDY drop");
    end

    // end of run
    initial begin
        #6.0e6;
        for (int unit = 0; unit < 3; unit++)
            check(finished_well(unit), $sformatf("unit %0d calibration", unit));

        // units 1 to 4 each spend some clock cycles in reset
        for (int unit = 1; unit < UNITS; unit++)
            check(reset_clk_edges[unit] > 0 && reset_gclk_edges[unit] == 0 && reset_gclk_low[unit] == 0,
                  $sformatf("unit %0d gated clock high and still over %0d clock cycles in reset (%0d edges, %0d low)",
                            unit, reset_clk_edges[unit], reset_gclk_edges[unit], reset_gclk_low[unit]));
        sample_unknowns();
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
