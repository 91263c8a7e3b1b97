// Calibration of N = 9 to 18 with the loop open and the preset driving the filter.
// For each N a binary search at the middle level finds the band that brackets the
// target nearest, counts at levels 6 steps either side give Kvco and so the pump
// code, and a binary search of the level on a longer count finds the lock point,
// keeping the nearer of the two codes around it. Last, the comparator's trip code is
// searched once with the filter left where the driver set it, so both offsets cancel.
module smitick_bandcal #(
    parameter int WINDOW        = 64,
    parameter int LEVEL_WINDOW  = 256,
    // wait after a band or level change: the driver slews 57 pF over the whole DAC
    // in about 250 ns, and the regulator follows within a few cycles
    parameter int SETTLE        = 24,
    parameter int TRIP_PRESET   = 32,
    // above reaches us four edges after the reference changes (comparator, two flops),
    // so the decision read was sampled TRIP_WAIT - 3 cycles (240 ns) after the code change:
    // vset's time constant is 19 to 50 ns, and a search step jumps it up to 50 mV
    parameter int TRIP_WAIT     = 15,
    // round(CODE_SCALE / (c22 - c10)) = round(k x N / Kvco), with levels 10 and 22
    // nominally 0.15 V apart and k = 1.75e9: 1.75e9 x WINDOW x 0.15 / 50e6 = 5.25 x WINDOW.
    // The DAC's step runs about 20% over nominal at ss, which lowers the codes by as
    // much, so k sits 5% above the first loop's 1.667e9 to keep ss above 1.5 MHz.
    parameter int CODE_SCALE    = 21 * WINDOW / 4,
    parameter int HOP_TIMEOUT   = 255
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        running,
    output logic        done,

    // settings through the hop module
    output logic        hop_start,
    output logic [4:0]  hop_n,
    output logic [2:0]  hop_band,
    input  logic        hop_busy,
    input  logic        hop_done,

    // preset and comparator
    output logic        drive,
    output logic [4:0]  level,
    output logic        half,
    input  logic        above,
    output logic [5:0]  trip,
    output logic        trip_fail,

    input  logic [13:0] fb_count,

    // table write
    output logic        write,
    output logic [3:0]  write_index,
    output logic [2:0]  write_band,
    output logic [5:0]  write_code,
    output logic [4:0]  write_level,
    output logic        write_fail
);

    typedef enum logic [3:0] {
        IDLE, NEXT_N, SEARCH, SEARCH_RESULT, CHOOSE, OUTER_LOW, OUTER_HIGH, DIVIDE, STORE,
        MEASURE_SET, MEASURE_WAIT, MEASURE_SETTLE, MEASURE_COUNT, TRIP_HOLD, TRIP_SEARCH,
        TRIP_RESULT
    } state_t;

    localparam int COUNT_BITS = 10;
    localparam logic [4:0] LMID = 5'd16;
    localparam logic [4:0] GAIN_STEPS = 5'd6;

    state_t                state;
    state_t                after_measure;
    logic [3:0]            index;
    logic                  level_search;
    logic [5:0]            low;
    logic [5:0]            high;
    logic [5:0]            middle;
    logic [COUNT_BITS-1:0] count_at_low;
    logic [COUNT_BITS-1:0] count_at_high;
    logic [COUNT_BITS-1:0] count_level_low;
    logic [COUNT_BITS-1:0] measured;
    logic [2:0]            band;
    logic [8:0]            timer;
    logic [13:0]           count_start;
    logic                  timed_out;

    // division for the pump code
    logic [11:0]           remainder;
    logic [11:0]           quotient;
    logic [11:0]           divisor;
    logic [3:0]            division_step;

    logic [13:0]           window_count;
    logic [COUNT_BITS-1:0] window_saturated;
    logic [COUNT_BITS-1:0] target;
    assign window_count     = fb_count - count_start;
    assign window_saturated = (window_count > 14'((1 << COUNT_BITS) - 1)) ?
                              COUNT_BITS'((1 << COUNT_BITS) - 1) : window_count[COUNT_BITS-1:0];
    assign target           = level_search ? COUNT_BITS'(LEVEL_WINDOW) : COUNT_BITS'(WINDOW);
    assign middle           = 6'((7'(low) + 7'(high)) >> 1);

    // Kvco from the outer levels, in WINDOW counts over 12 steps
    logic signed [COUNT_BITS+1:0] difference;
    logic signed [COUNT_BITS+1:0] gain;
    assign difference = $signed({2'b00, measured}) - $signed({2'b00, count_level_low});

    // A level search that ends at an end of the DAC is kept only if the lock point
    // lies within half a step beyond it: a step is gain / 3 counts of LEVEL_WINDOW.
    logic [13:0] beyond;
    logic        outside;
    assign beyond  = high == 6'd0 ? 14'(count_at_high - target) : 14'(target - count_at_low);
    assign outside = (high == 6'd0 || high == 6'd32) && 6 * beyond > 14'($unsigned(gain));

    assign hop_n    = 5'(index + 9);
    assign hop_band = band;
    assign running  = state != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            after_measure   <= IDLE;
            index           <= '0;
            level_search    <= 1'b0;
            low             <= '0;
            high            <= '0;
            count_at_low    <= '0;
            count_at_high   <= '0;
            count_level_low <= '0;
            gain            <= '0;
            measured        <= '0;
            band            <= '0;
            drive           <= 1'b1;
            level           <= LMID;
            half            <= 1'b0;
            trip            <= '0;
            trip_fail       <= 1'b0;
            timer           <= '0;
            count_start     <= '0;
            timed_out       <= 1'b0;
            remainder       <= '0;
            quotient        <= '0;
            divisor         <= '0;
            division_step   <= '0;
            hop_start       <= 1'b0;
            done            <= 1'b0;
            write           <= 1'b0;
            write_index     <= '0;
            write_band      <= '0;
            write_code      <= '0;
            write_level     <= '0;
            write_fail      <= 1'b0;
        end else begin
            hop_start <= 1'b0;
            done      <= 1'b0;
            write     <= 1'b0;

            case (state)
                IDLE: if (start) begin
                    index <= '0;
                    state <= NEXT_N;
                end

                NEXT_N: begin
                    level_search <= 1'b0;
                    low          <= 6'd0;
                    high         <= 6'd8;
                    timed_out    <= 1'b0;
                    state        <= SEARCH;
                end

                // lowest band, or level, whose count reaches the target
                SEARCH: begin
                    if (low == high) begin
                        state <= CHOOSE;
                    end else begin
                        if (level_search) begin
                            level <= middle[4:0];
                        end else begin
                            band  <= middle[2:0];
                            level <= LMID;
                        end
                        after_measure <= SEARCH_RESULT;
                        state         <= MEASURE_SET;
                    end
                end

                SEARCH_RESULT: begin
                    if (measured >= target) begin
                        high          <= middle;
                        count_at_high <= measured;
                    end else begin
                        low          <= middle + 1'b1;
                        count_at_low <= measured;
                    end
                    state <= SEARCH;
                end

                // nearer of the two codes around the target
                CHOOSE: begin
                    if (level_search) begin
                        if (high == 6'd32)
                            level <= 5'd31;
                        else if (high == 6'd0 || count_at_high - target <= target - count_at_low)
                            level <= high[4:0];
                        else
                            level <= 5'(high - 1'b1);
                        state <= STORE;
                    end else begin
                        if (high == 6'd8)
                            band <= 3'd7;
                        else if (high == 6'd0 || count_at_high - target <= target - count_at_low)
                            band <= high[2:0];
                        else
                            band <= 3'(high - 1'b1);
                        level         <= LMID - GAIN_STEPS;
                        after_measure <= OUTER_LOW;
                        state         <= MEASURE_SET;
                    end
                end

                OUTER_LOW: begin
                    count_level_low <= measured;
                    level           <= LMID + GAIN_STEPS;
                    after_measure   <= OUTER_HIGH;
                    state           <= MEASURE_SET;
                end

                // code = round(CODE_SCALE / gain) by restoring division
                OUTER_HIGH: begin
                    gain          <= difference;
                    remainder     <= '0;
                    quotient      <= 12'(2 * CODE_SCALE) + 12'($unsigned(difference));
                    divisor       <= 12'(2 * $unsigned(difference));
                    division_step <= 4'd12;
                    state         <= DIVIDE;
                end

                DIVIDE: begin
                    if (division_step == 0 || gain <= 0) begin
                        level_search <= 1'b1;
                        low          <= 6'd0;
                        high         <= 6'd32;
                        state        <= SEARCH;
                    end else begin
                        if ({remainder[10:0], quotient[11]} >= divisor) begin
                            remainder <= {remainder[10:0], quotient[11]} - divisor;
                            quotient  <= {quotient[10:0], 1'b1};
                        end else begin
                            remainder <= {remainder[10:0], quotient[11]};
                            quotient  <= {quotient[10:0], 1'b0};
                        end
                        division_step <= division_step - 1'b1;
                    end
                end

                STORE: begin
                    write       <= 1'b1;
                    write_index <= index;
                    write_band  <= band;
                    write_code  <= (gain <= 0 || quotient == 0) ? 6'd1 :
                                   (quotient > 12'd63) ? 6'd63 : quotient[5:0];
                    write_level <= level;
                    write_fail  <= timed_out || gain <= 0 || outside;
                    if (index == 4'd9) begin
                        level <= LMID;
                        timer <= 9'(TRIP_PRESET - 1);
                        state <= TRIP_HOLD;
                    end else begin
                        index <= index + 1'b1;
                        state <= NEXT_N;
                    end
                end

                // one count: set N and band, settle at the level, count the window
                MEASURE_SET: if (!hop_busy) begin
                    hop_start <= 1'b1;
                    timer     <= 9'(HOP_TIMEOUT);
                    state     <= MEASURE_WAIT;
                end

                MEASURE_WAIT: begin
                    if (hop_done || timer == 0) begin
                        timed_out <= timed_out | !hop_done;
                        timer     <= 9'(SETTLE - 1);
                        state     <= MEASURE_SETTLE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                MEASURE_SETTLE: begin
                    if (timer == 0) begin
                        count_start <= fb_count;
                        timer       <= level_search ? 9'(LEVEL_WINDOW - 1) : 9'(WINDOW - 1);
                        state       <= MEASURE_COUNT;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                MEASURE_COUNT: begin
                    if (timer == 0) begin
                        measured <= window_saturated;
                        state    <= after_measure;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                // The driver sets the filter to LMID and lets go; the half-code at
                // which above falls is the driver's level as the comparator sees it.
                TRIP_HOLD: begin
                    if (timer == 0) begin
                        drive <= 1'b0;
                        low   <= 6'd16;
                        high  <= 6'd48;
                        state <= TRIP_SEARCH;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                TRIP_SEARCH: begin
                    if (low == high) begin
                        trip      <= 6'(high - 6'd32);
                        trip_fail <= high == 6'd16 || high == 6'd48;
                        drive     <= 1'b1;
                        level     <= LMID;
                        half      <= 1'b0;
                        done      <= 1'b1;
                        state     <= IDLE;
                    end else begin
                        level <= middle[5:1];
                        half  <= middle[0];
                        timer <= 9'(TRIP_WAIT - 1);
                        state <= TRIP_RESULT;
                    end
                end

                TRIP_RESULT: begin
                    if (timer == 0) begin
                        if (above)
                            low <= middle + 1'b1;
                        else
                            high <= middle;
                        state <= TRIP_SEARCH;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
