// ----------------------------------------------------------------------------
// neeso_cal.sv    successive-approximation frequency calibration
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module neeso_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       rdy,
    input  logic       osc,
    output logic [5:0] code,
    output logic       done,
    output logic       fail,
    output logic       cmp_en
);

    // --------------------------------------------------------------------
    // Constants
    // --------------------------------------------------------------------

    localparam logic [8:0] TARGET         = 9'd160;   // 4 x 2 MHz / 50 kHz
    localparam logic [8:0] COUNT_MAX      = 9'd511;
    localparam logic [9:0] WATCHDOG_LAST  = 10'd1023;
    localparam logic [3:0] SETTLE_LAST    = 4'd15;    // 16 oscillator edges
    localparam logic [3:0] WINDOW_OPEN    = 4'd1;     // second edge of a step
    localparam logic [3:0] WINDOW_CLOSE   = 4'd5;     // sixth edge of a step
    localparam logic [5:0] CODE_START     = 6'd32;
    localparam logic [5:0] CODE_TOP       = 6'd63;
    localparam logic [2:0] BIT_FIRST      = 3'd5;

    typedef enum logic [2:0] {
        IDLE     = 3'd0,
        SETTLE   = 3'd1,
        SEARCH   = 3'd2,
        SEVENTH  = 3'd3,
        FINISHED = 3'd4
    } state_t;

    // --------------------------------------------------------------------
    // Reset and clock gate
    // --------------------------------------------------------------------

    logic       reset_n;
    logic       gate_open;
    logic       gclk;
    logic [1:0] release_sync;
    logic       released;

    // always_comb runs once at time zero after the flip-flops have started,
    // so a reset held low from power-up reaches them as an edge in
    // simulation. A continuous assignment settles before they start, and
    // with the gate closed in reset no clock edge clears them either.
    always_comb reset_n = en & rdy;

    assign released  = release_sync[1];

    // The gate closes while the reset is asserted as well as after DONE, so
    // no flip-flop is clocked in power-down. It opens on the asynchronous
    // reset_n, not on the synchronised release, because the release
    // synchroniser itself needs the gated clock.
    assign gate_open = reset_n & ~done;

    // An OR gate rests high when closed, and none of its nodes switch with
    // CLK. The enable falls only as DONE rises just after a CLK rise, while
    // CLK holds gclk high, so gclk cannot glitch. EN or RDY falling while CLK
    // is low raises gclk together with the asynchronous reset, which
    // dominates, and the release only lowers it, so the first edge is the next
    // CLK rise, as with the latch gate. The cell is placed by hand so that
    // CLK reaches no other pin.
    sg13g2_or2_1 clock_gate (
        .X (gclk),
        .A (~gate_open),
        .B (clk)
    );

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};

    // --------------------------------------------------------------------
    // Oscillator synchroniser and edge detect
    // --------------------------------------------------------------------

    logic [2:0] osc_sync;
    logic       osc_rise;

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) osc_sync <= 3'b000;
        else          osc_sync <= {osc_sync[1:0], osc};

    assign osc_rise = osc_sync[1] & ~osc_sync[2];

    // --------------------------------------------------------------------
    // Search
    // --------------------------------------------------------------------

    state_t     state;
    logic [3:0] periods;
    logic [8:0] count;
    logic [9:0] watchdog;
    logic [2:0] bit_index;
    logic       seventh_up;
    logic       window_open;
    logic       window_close;
    logic       in_window;
    logic       slow;
    logic       keep_seventh;
    logic [5:0] trial_bit;
    logic [5:0] kept;

    assign window_open  = osc_rise && periods == WINDOW_OPEN;
    assign window_close = osc_rise && periods == WINDOW_CLOSE;
    assign in_window    = periods > WINDOW_OPEN;
    assign slow         = count > TARGET;
    assign trial_bit    = 6'b000001 << bit_index;
    assign kept         = slow ? code : code & ~trial_bit;

    // The seventh count is added to the sixth, and codes c and c+1 give
    // n(c) >= n(c+1), so their sum against 2 x 160 tells the nearer one.
    assign keep_seventh = seventh_up ? count > 2 * TARGET : count < 2 * TARGET;

    always_ff @(posedge gclk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            code       <= CODE_START;
            cmp_en     <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            periods    <= '0;
            count      <= '0;
            watchdog   <= '0;
            bit_index  <= BIT_FIRST;
            seventh_up <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (osc_rise) begin
                        periods <= periods + 1'b1;
                        if (periods == SETTLE_LAST) begin
                            periods   <= '0;
                            bit_index <= BIT_FIRST;
                            state     <= SEARCH;
                        end
                    end
                end

                SEARCH, SEVENTH: begin
                    if (osc_rise)
                        periods <= periods + 1'b1;

                    // count clocks over edges 2 to 6 of each step
                    if (window_open && state == SEARCH)
                        count <= 9'd1;
                    else if ((window_open || (in_window && !window_close)) && count != COUNT_MAX)
                        count <= count + 1'b1;

                    if (window_close) begin
                        periods <= '0;

                        if (state == SEVENTH) begin
                            if (!keep_seventh)
                                code <= seventh_up ? code - 1'b1 : code + 1'b1;
                            state  <= FINISHED;
                            done   <= 1'b1;
                            cmp_en <= 1'b0;
                        end else if (bit_index != '0) begin
                            code      <= kept | (trial_bit >> 1);
                            bit_index <= bit_index - 1'b1;
                        end else if (kept == CODE_TOP) begin
                            // c + 1 does not exist, so the seventh count is skipped
                            code   <= kept;
                            state  <= FINISHED;
                            done   <= 1'b1;
                            cmp_en <= 1'b0;
                        end else begin
                            seventh_up <= slow;
                            code       <= slow ? kept + 1'b1 : kept;
                            state      <= SEVENTH;
                        end
                    end
                end

                FINISHED: ;

                // Unused encodings fall back to IDLE. Registers that power up
                // unknown take known values on the first gated clock edge.
                default: begin
                    state    <= IDLE;
                    code     <= CODE_START;
                    cmp_en   <= 1'b0;
                    done     <= 1'b0;
                    fail     <= 1'b0;
                    periods  <= '0;
                    watchdog <= '0;

                    if (released) begin
                        state  <= SETTLE;
                        cmp_en <= 1'b1;
                    end
                end
            endcase

            // watchdog
            if (state == SETTLE || state == SEARCH || state == SEVENTH) begin
                if (osc_rise)
                    watchdog <= '0;
                else if (watchdog == WATCHDOG_LAST) begin
                    state  <= FINISHED;
                    code   <= CODE_START;
                    done   <= 1'b1;
                    fail   <= 1'b1;
                    cmp_en <= 1'b0;
                end else
                    watchdog <= watchdog + 1'b1;
            end
        end

endmodule
