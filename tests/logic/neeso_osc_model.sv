// ----------------------------------------------------------------------------
// neeso_osc_model.sv    behavioural oscillator and comparator for logic tests
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The frequency follows the DAC's square-root law, f = f0 * sqrt((34 + code) / 60),
// so f0 is the frequency at code 26. A new code takes effect at the next half
// period. f0 = 0 stops the oscillator. The output is low while cmp_en is low.
module neeso_osc_model (
    input  logic [5:0] code,
    input  logic       cmp_en,
    output logic       osc
);

    real  f0_hz = 50.0e3;
    logic wave  = 1'b0;

    function automatic real frequency(input real f0, input logic [5:0] c);
        return f0 * $sqrt((34.0 + c) / 60.0);
    endfunction

    always begin
        if (f0_hz > 0.0 && !$isunknown(code)) begin
            #(0.5e9 / frequency(f0_hz, code));
            wave = f0_hz > 0.0 ? ~wave : 1'b0;
        end else begin
            #100;
            wave = 1'b0;
        end
    end

    assign osc = wave & cmp_en;

endmodule
