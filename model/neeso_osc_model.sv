// ----------------------------------------------------------------------------
// neeso_osc_model.sv    real-number model of the oscillator and comparator
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The loop runs at
//
//   w^2 = gm1(code) * DF1(V2) * N / (C_A * C_B)
//   gm1 = I(code) / (n UT (1 + sqrt(1 + 4 IC))),   IC = I(code) / Is
//
// with I(code) on the DAC's least-squares line and gm1 in moderate inversion
// (the EKV interpolation, which is I / 2nUT in weak inversion). DF1 is the
// describing function of a tanh pair whose linear range is I / gm1, taken at
// the V2 amplitude. V1's amplitude is set by the X pairs and moves little with
// code, and V2 = v2_gain_hz * V1 / f is the integral of the X current on C2.
// fit() takes the DAC line, Is, N / (C_A C_B), v2_gain_hz, the amplitude and
// the start-up from transistor runs at one corner. The slope factor and the
// comparator's threshold are fixed below.
module neeso_osc_model (
    input  logic       en,
    input  logic [5:0] code,
    input  logic       cmp_en,
    output logic       brdy,
    output logic       cmp_out,
    output real        freq_hz,
    output real        v1_amp_v,
    output real        v2_amp_v
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PI          = 3.14159265358979;
    localparam real K_OVER_Q    = 8.617333262e-5;   // V/K
    localparam real KELVIN      = 273.15;
    localparam int  DF_POINTS   = 64;
    localparam int  SOLVE_STEPS = 40;

    // Moderate-inversion slope factor of the PMOS pair. It only sets the
    // pair's linear range in DF1; the model bench's error moved by under
    // 0.4 % at tt between n = 1.2 and 1.4.
    localparam real SLOPE_FACTOR = 1.3;

    // The comparator squares V1 once the envelope is above its offset and
    // hysteresis. The logic waits 16 periods after it starts, so the value
    // only moves the first edge.
    localparam real SQUARING_V = 0.010;
    localparam real START_V    = 0.060;

    // ------------------------------------------------------------------------
    // Parameters, set by fit() or by a testbench
    // ------------------------------------------------------------------------

    real temp_c         = 27.0;
    real dac_base_a     = 188.0e-9;   // I(code) = dac_base_a + dac_lsb_a * code
    real dac_lsb_a      = 7.88e-9;
    real spec_current_a = 305.0e-9;   // Is of the gm1 pair
    real loop_gain      = 0.0;        // N / (C_A C_B), rad^2/s^2 per siemens
    real v2_gain_hz     = 15.4e3;     // V2 * f / V1
    real v1_code0_v     = 0.118;
    real v1_code63_v    = 0.118;
    real bias_time_s    = 17.0e-6;    // EN to BRDY
    real start_code0_s  = 85.0e-6;    // EN to 60 mV at V1
    real start_code63_s = 85.0e-6;
    real growth_code0   = 42.0e3;     // 1/s
    real growth_code63  = 42.0e3;

    real frequency_table [0:63];
    real v1_table        [0:63];
    real v2_table        [0:63];

    // ------------------------------------------------------------------------
    // Law
    // ------------------------------------------------------------------------

    function automatic real thermal_voltage();
        return K_OVER_Q * (temp_c + KELVIN);
    endfunction

    function automatic real dac_current(input int c);
        return dac_base_a + dac_lsb_a * c;
    endfunction

    function automatic real inversion(input real current);
        return 1.0 + $sqrt(1.0 + 4.0 * current / spec_current_a);
    endfunction

    function automatic real gm1(input real current);
        return current / (SLOPE_FACTOR * thermal_voltage() * inversion(current));
    endfunction

    function automatic real linear_range(input real current);
        return SLOPE_FACTOR * thermal_voltage() * inversion(current);
    endfunction

    // fundamental of tanh(x sin t) over x, midpoint rule over a half period
    function automatic real describing(input real x);
        real sum;
        real angle;
        if (x < 1.0e-6) return 1.0;
        sum = 0.0;
        for (int i = 0; i < DF_POINTS; i++) begin
            angle = PI * (i + 0.5) / DF_POINTS;
            sum += $tanh(x * $sin(angle)) * $sin(angle);
        end
        return 2.0 * sum / (DF_POINTS * x);
    endfunction

    function automatic real along_code(input real at0, input real at63, input int c);
        return at0 + (at63 - at0) * c / 63.0;
    endfunction

    function automatic real v1_amplitude(input int c);
        return along_code(v1_code0_v, v1_code63_v, c);
    endfunction

    // V2 depends on f and DF1 on V2, so the two are solved together.
    function automatic real frequency(input int c);
        real current;
        real f;
        real v2;
        if (loop_gain <= 0.0) return 0.0;
        current = dac_current(c);
        if (current <= 0.0) return 0.0;
        f = $sqrt(loop_gain * gm1(current)) / (2.0 * PI);
        for (int step = 0; step < SOLVE_STEPS; step++) begin
            v2 = v2_gain_hz * v1_amplitude(c) / f;
            f  = $sqrt(loop_gain * gm1(current) * describing(v2 / linear_range(current))) / (2.0 * PI);
        end
        return f;
    endfunction

    // Tables for the running model, remade after any parameter changes.
    event refreshed;

    task automatic refresh();
        for (int c = 0; c < 64; c++) begin
            frequency_table[c] = frequency(c);
            v1_table[c]        = v1_amplitude(c);
            v2_table[c]        = frequency_table[c] > 0.0
                               ? v2_gain_hz * v1_table[c] / frequency_table[c] : 0.0;
        end
        -> refreshed;
    endtask

    // ------------------------------------------------------------------------
    // Fit to transistor runs
    // ------------------------------------------------------------------------

    // Lines of the input file, blank and # lines skipped:
    //   temp_c  T
    //   dac     CODE CURRENT_A               the DAC sweep
    //   tail    CURRENT_A VSG_V              gm1's source against its gates
    //   run     CODE FREQ_HZ V1_V V2_V BIAS_S START_S GROWTH_PER_S
    // One run sets the loop gain alone; runs at codes 0 and 63 also set the
    // code dependence of the amplitude and start-up.
    int    dac_count;
    int    dac_codes    [0:63];
    real   dac_currents [0:63];
    int    tail_count;
    real   tail_currents[0:63];
    real   tail_voltages[0:63];
    int    run_count;
    int    run_codes    [0:1];
    real   run_values   [0:1][0:6];

    task automatic read_inputs(input string path);
        int    handle;
        int    status;
        string line;
        string key;
        int    number;
        real   values [0:6];

        dac_count  = 0;
        tail_count = 0;
        run_count  = 0;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: cannot read %s", path);
        while ($fgets(line, handle) > 0) begin
            if (line.len() < 2 || line[0] == "#") continue;
            status = $sscanf(line, "%s", key);
            if (key == "temp_c") begin
                status = $sscanf(line, "%s %f", key, values[0]);
                if (status != 2) $fatal(1, "model: garbled line in %s: %s", path, line);
                temp_c = values[0];
            end else if (key == "dac") begin
                status = $sscanf(line, "%s %d %f", key, number, values[0]);
                if (status != 3 || dac_count > 63) $fatal(1, "model: garbled line in %s: %s", path, line);
                dac_codes[dac_count]    = number;
                dac_currents[dac_count] = values[0];
                dac_count++;
            end else if (key == "tail") begin
                status = $sscanf(line, "%s %f %f", key, values[0], values[1]);
                if (status != 3 || tail_count > 63) $fatal(1, "model: garbled line in %s: %s", path, line);
                tail_currents[tail_count] = values[0];
                tail_voltages[tail_count] = values[1];
                tail_count++;
            end else if (key == "run") begin
                status = $sscanf(line, "%s %d %f %f %f %f %f %f", key, number,
                                 values[0], values[1], values[2], values[3], values[4], values[5]);
                if (status != 8 || run_count > 1) $fatal(1, "model: garbled line in %s: %s", path, line);
                run_codes[run_count] = number;
                for (int i = 0; i < 6; i++) run_values[run_count][i] = values[i];
                run_count++;
            end else
                $fatal(1, "model: unknown line in %s: %s", path, line);
        end
        $fclose(handle);

        if (dac_count < 2)  $fatal(1, "model: %s has %0d DAC points, 2 needed", path, dac_count);
        if (tail_count < 2) $fatal(1, "model: %s has %0d tail points, 2 needed", path, tail_count);
        if (run_count < 1)  $fatal(1, "model: %s has no transistor run", path);
        if (run_count == 2 && !(run_codes[0] == 0 && run_codes[1] == 63))
            $fatal(1, "model: two runs must be at codes 0 and 63, not %0d and %0d",
                   run_codes[0], run_codes[1]);
    endtask

    task automatic fit_dac_line();
        real mean_code;
        real mean_current;
        real sxx;
        real sxy;
        mean_code    = 0.0;
        mean_current = 0.0;
        for (int i = 0; i < dac_count; i++) begin
            mean_code    += real'(dac_codes[i]) / dac_count;
            mean_current += dac_currents[i] / dac_count;
        end
        sxx = 0.0;
        sxy = 0.0;
        for (int i = 0; i < dac_count; i++) begin
            sxx += (dac_codes[i] - mean_code) ** 2;
            sxy += (dac_codes[i] - mean_code) * (dac_currents[i] - mean_current);
        end
        if (sxx <= 0.0) $fatal(1, "model: the DAC points share one code");
        dac_lsb_a  = sxy / sxx;
        dac_base_a = mean_current - dac_lsb_a * mean_code;
        if (dac_lsb_a <= 0.0) $fatal(1, "model: the DAC current falls with code");
    endtask

    // Squared residual of VSG = V0 + 2 UT ln(exp(sqrt(I / Is)) - 1), the
    // source of a saturated EKV device, with V0 at its least-squares value.
    function automatic real tail_residual(input real specific);
        real offsets [0:63];
        real mean;
        real sum;
        mean = 0.0;
        for (int i = 0; i < tail_count; i++) begin
            offsets[i] = tail_voltages[i] - 2.0 * thermal_voltage()
                       * $ln($exp($sqrt(tail_currents[i] / specific)) - 1.0);
            mean += offsets[i] / tail_count;
        end
        sum = 0.0;
        for (int i = 0; i < tail_count; i++) sum += (offsets[i] - mean) ** 2;
        return sum;
    endfunction

    // golden-section search on log Is from 1 nA to 100 uA
    task automatic fit_specific_current();
        real low;
        real high;
        real inner_low;
        real inner_high;
        real ratio;
        low   = $ln(1.0e-9);
        high  = $ln(100.0e-6);
        ratio = ($sqrt(5.0) - 1.0) / 2.0;
        for (int step = 0; step < 80; step++) begin
            inner_low  = high - ratio * (high - low);
            inner_high = low + ratio * (high - low);
            if (tail_residual($exp(inner_low)) < tail_residual($exp(inner_high)))
                high = inner_high;
            else
                low = inner_low;
        end
        spec_current_a = $exp((low + high) / 2.0);
        if (spec_current_a < 1.1e-9 || spec_current_a > 90.0e-6)
            $fatal(1, "model: the tail points give no specific current (%g A)", spec_current_a);
    endtask

    task automatic fit(input string path);
        real loop_log;
        real gain_log;
        real current;
        real f;
        real v1;
        real v2;

        read_inputs(path);
        fit_dac_line();
        fit_specific_current();

        // loop gain and V2 gain, geometric means over the runs
        loop_log = 0.0;
        gain_log = 0.0;
        for (int r = 0; r < run_count; r++) begin
            current = dac_current(run_codes[r]);
            f       = run_values[r][0];
            v1      = run_values[r][1];
            v2      = run_values[r][2];
            if (f <= 0.0 || v1 <= 0.0 || v2 <= 0.0)
                $fatal(1, "model: run at code %0d did not oscillate", run_codes[r]);
            loop_log += $ln((2.0 * PI * f) ** 2
                            / (gm1(current) * describing(v2 / linear_range(current)))) / run_count;
            gain_log += $ln(v2 * f / v1) / run_count;
        end
        loop_gain  = $exp(loop_log);
        v2_gain_hz = $exp(gain_log);

        // amplitude and start-up, constant from one run
        bias_time_s    = run_values[0][3];
        v1_code0_v     = run_values[0][1];
        start_code0_s  = run_values[0][4];
        growth_code0   = run_values[0][5];
        v1_code63_v    = v1_code0_v;
        start_code63_s = start_code0_s;
        growth_code63  = growth_code0;
        if (run_count == 2) begin
            bias_time_s    = (run_values[0][3] + run_values[1][3]) / 2.0;
            v1_code63_v    = run_values[1][1];
            start_code63_s = run_values[1][4];
            growth_code63  = run_values[1][5];
        end

        refresh();
    endtask

    task automatic show();
        $display("model_parameter temp_c %.2f",         temp_c);
        $display("model_parameter dac_base_a %.5e",     dac_base_a);
        $display("model_parameter dac_lsb_a %.5e",      dac_lsb_a);
        $display("model_parameter spec_current_a %.5e", spec_current_a);
        $display("model_parameter loop_gain %.5e",      loop_gain);
        $display("model_parameter v2_gain_hz %.5e",     v2_gain_hz);
        $display("model_parameter v1_code0_v %.5e",     v1_code0_v);
        $display("model_parameter v1_code63_v %.5e",    v1_code63_v);
        $display("model_parameter bias_time_s %.5e",    bias_time_s);
        $display("model_parameter start_code0_s %.5e",  start_code0_s);
        $display("model_parameter start_code63_s %.5e", start_code63_s);
        $display("model_parameter growth_code0 %.5e",   growth_code0);
        $display("model_parameter growth_code63 %.5e",  growth_code63);
    endtask

    initial refresh();

    // ------------------------------------------------------------------------
    // Bias ready
    // ------------------------------------------------------------------------

    realtime enabled_at = 0.0;

    always begin
        brdy = 1'b0;
        wait (en === 1'b1);

        // A testbench may fit the model at time zero with EN already high, so
        // the bias time is read after every process of that instant has run.
        #0;
        enabled_at = $realtime;
        fork : bias_start
            #(bias_time_s * 1.0e9);
            wait (en !== 1'b1);
        join_any
        disable bias_start;
        if (en === 1'b1) begin
            brdy = 1'b1;
            wait (en !== 1'b1);
        end
    end

    // ------------------------------------------------------------------------
    // Envelope and squared output
    // ------------------------------------------------------------------------

    // V1 grows from the kick at the code's own rate and stops at its
    // amplitude. The code at each instant sets both.
    function automatic real envelope(input int c);
        real elapsed;
        real grown;
        if (en !== 1'b1 || frequency_table[c] <= 0.0) return 0.0;
        elapsed = ($realtime - enabled_at) * 1.0e-9;
        grown   = START_V * $exp(along_code(growth_code0, growth_code63, c)
                                 * (elapsed - along_code(start_code0_s, start_code63_s, c)));
        return grown < v1_table[c] ? grown : v1_table[c];
    endfunction

    logic phase = 1'b0;
    int   present;

    always @(code) present = $isunknown(code) ? 0 : code;

    always begin
        if (en === 1'b1 && brdy === 1'b1 && !$isunknown(code) && frequency_table[present] > 0.0) begin
            #(0.5e9 / frequency_table[present]);
            phase = ~phase;
        end else begin
            phase = 1'b0;
            @(en or brdy or code or refreshed);
        end
    end

    always @(phase or cmp_en or en or brdy) begin
        cmp_out  = cmp_en === 1'b1 && brdy === 1'b1 && envelope(present) >= SQUARING_V
                 ? phase : 1'b0;
        freq_hz  = en === 1'b1 ? frequency_table[present] : 0.0;
        v1_amp_v = envelope(present);
        v2_amp_v = v1_table[present] > 0.0 ? v2_table[present] * v1_amp_v / v1_table[present] : 0.0;
    end

endmodule
