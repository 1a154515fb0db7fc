// ----------------------------------------------------------------------------
// neeso_cal_rule.sv    acceptance rule of the calibration testbenches
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

package neeso_cal_rule;

    localparam real CLOCK_HZ     = 2.0e6;
    localparam real PERIODS      = 4.0;
    localparam real TARGET_COUNT = 160.0;
    localparam real QUANTUM      = 2.0;     // two clocks: the seventh count sums two counts

    // Count of an ideal four-period window against the model's frequency. A
    // stopped oscillator counts as far slower than any code.
    function automatic real ideal_count(input real freq_hz);
        return freq_hz > 0.0 ? PERIODS * CLOCK_HZ / freq_hz : 1.0e9;
    endfunction

    function automatic real count_error(input real freq_hz);
        real difference;
        difference = ideal_count(freq_hz) - TARGET_COUNT;
        return difference < 0.0 ? -difference : difference;
    endfunction

    // A calibration passes on the model's best code, the one whose ideal count
    // is nearest 160, or on a neighbour of it whose count error is at most one
    // quantum larger. The seventh decision compares the sum of two counts of
    // whole clocks, each up to one clock short, with 320, so it can keep a
    // code up to two clocks worse than its neighbour (1.25 % of f).
    function automatic bit accepted(input int code, input int best,
                                    input real code_error, input real best_error);
        if (code == best) return 1'b1;
        return (code == best - 1 || code == best + 1) && code_error <= best_error + QUANTUM;
    endfunction

endpackage
