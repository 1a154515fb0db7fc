// ----------------------------------------------------------------------------
// neeso_model_tb.sv    model runs at the model bench's codes
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module neeso_model_tb;

    localparam int  PERIODS   = 16;
    localparam real SETTLE_NS = 1.5e6;

    logic       en     = 1'b0;
    logic       cmp_en = 1'b0;
    logic [5:0] code   = 6'd0;
    logic       brdy;
    logic       cmp_out;
    real        freq_hz;
    real        v1_amp_v;
    real        v2_amp_v;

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

    int      codes [5] = '{0, 16, 32, 48, 63};
    string   inputs;
    realtime enabled;
    realtime first_edge;
    realtime last_edge;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs))
            $fatal(1, "model_tb: no +inputs=FILE");
        model.fit(inputs);
        model.show();
        for (int c = 0; c < 64; c++)
            $display("model_curve %0d %.6e %.6e %.6e", c, model.frequency_table[c],
                     model.v1_table[c], model.v2_table[c]);

        foreach (codes[i]) begin
            en     = 1'b0;
            cmp_en = 1'b0;
            #1000;
            code    = codes[i];
            cmp_en  = 1'b1;
            en      = 1'b1;
            enabled = $realtime;

            @(posedge cmp_out);
            $display("model_first_edge %0d %.4e", codes[i], ($realtime - enabled) * 1.0e-9);

            #(SETTLE_NS);
            @(posedge cmp_out);
            first_edge = $realtime;
            repeat (PERIODS) @(posedge cmp_out);
            last_edge = $realtime;
            $display("model_point %0d %.6e %.6e %.6e", codes[i],
                     PERIODS * 1.0e9 / (last_edge - first_edge), v1_amp_v, v2_amp_v);
        end
        $finish;
    end

endmodule
