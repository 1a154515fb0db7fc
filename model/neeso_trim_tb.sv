// ----------------------------------------------------------------------------
// neeso_trim_tb.sv    calibration logic searching against the fitted model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module neeso_trim_tb;

    localparam real CLK_PERIOD_NS = 500.0;
    localparam real ENABLE_NS     = 10.0e3;
    localparam real TIMEOUT_NS    = 10.0e6;
    localparam real TARGET_HZ     = 50.0e3;

    logic       clk = 1'b0;
    logic       en  = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       fail;
    logic       cmp_en;
    logic       brdy;
    logic       cmp_out;
    real        freq_hz;
    real        v1_amp_v;
    real        v2_amp_v;

    always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

    neeso_cal calibration (
        .clk    (clk),
        .en     (en),
        .rdy    (brdy),
        .osc    (cmp_out),
        .code   (code),
        .done   (done),
        .fail   (fail),
        .cmp_en (cmp_en)
    );

    neeso_osc_model model (
        .en       (en),
        .code     (code),
        .cmp_en   (cmp_en),
        .brdy     (brdy),
        .cmp_out  (cmp_out),
        .freq_hz  (freq_hz),
        .v1_amp_v (v1_amp_v),
        .v2_amp_v (v2_amp_v)
    );

    function automatic real distance(input int c);
        real difference;
        difference = model.frequency_table[c] - TARGET_HZ;
        return difference < 0.0 ? -difference : difference;
    endfunction

    // the model's own nearest code to 50 kHz
    function automatic int best_code();
        int best;
        best = 0;
        for (int c = 1; c < 64; c++)
            if (distance(c) < distance(best)) best = c;
        return best;
    endfunction

    string inputs;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs))
            $fatal(1, "trim_tb: no +inputs=FILE");
        model.fit(inputs);
        model.show();

        #(ENABLE_NS);
        en = 1'b1;
        fork : search
            wait (done === 1'b1);
            #(TIMEOUT_NS);
        join_any
        disable search;

        $display("trim_done %0d", done === 1'b1);
        $display("trim_fail %0d", fail === 1'b1);
        $display("trim_time_s %.4e", ($realtime - ENABLE_NS) * 1.0e-9);
        if (done === 1'b1 && !$isunknown(code)) begin
            $display("trim_code %0d", code);
            $display("trim_model_freq_hz %.6e", model.frequency_table[code]);
        end
        $display("trim_best_code %0d", best_code());
        $display("trim_best_freq_hz %.6e", model.frequency_table[best_code()]);
        $finish;
    end

endmodule
