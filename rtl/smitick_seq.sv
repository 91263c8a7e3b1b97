// Start-up and mode sequencer.
// After reset it enables the analog block, waits for bias and then for the regulator
// with the loop held open at vmid, calibrates all ten N, and closes the loop at the
// requested N through a preset hop. A legal write of N hops to it; the loop opens
// again for calibration only on a recalibration command, and clk_out is gated from
// the start of any calibration until lock is claimed. While locked and idle it keeps
// the running entry's level on the lock point from vwin's above flag, and every other
// entry's level moves the same step with it.
module smitick_seq #(
    parameter int BIAS_CYCLES      = 32,
    // from a cold en V0 settles through the offset's filter in about 8 us at tt, later at ss;
    // after a short reset the filter's bypass does not fire and it settles slower still
    parameter int REGULATOR_CYCLES = 512,
    // edges from a change of the comparator's reference to its result at above
    parameter int ABOVE_LATENCY    = 4,
    // cycles of each refresh test, the first OVERDRIVE of them a step further out; vset
    // follows a code change with a time constant of 19 to 50 ns
    parameter int REFRESH_HOLD     = 6,
    parameter int OVERDRIVE        = 2
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        recalibrate,
    input  logic [4:0]  n,
    input  logic        n_written,

    // calibration
    output logic        cal_start,
    input  logic        cal_running,
    input  logic        cal_finished,
    output logic        cal_done,

    // hop
    output logic        hop_start,
    output logic [4:0]  hop_n,
    input  logic        hop_busy,
    input  logic        loop_closed,
    output logic [3:0]  table_index,
    input  logic        entry_fail,

    // refresh of the running entry
    input  logic [4:0]  entry_level,
    input  logic [5:0]  trip,
    input  logic        above,
    output logic [4:0]  test_level,
    output logic        test_half,
    output logic        level_write,
    output logic [4:0]  new_level,
    output logic        stale_clear,
    output logic        shift_others,
    output logic        shift_up,

    // loop state
    output logic        enable,
    output logic        open_loop,
    output logic        lock_enable,
    input  logic        locked,
    output logic        clk_gate
);

    typedef enum logic [2:0] {OFF, BIAS, REGULATOR, CALIBRATE, CLOSE, HOPPING, RUN, PARK} state_t;

    state_t     state;
    logic [9:0] timer;
    logic       hop_pending;
    logic       recal_pending;
    logic [4:0] target;

    assign hop_n       = target;
    assign table_index = 4'(target - 5'd9);
    assign lock_enable = state == RUN && loop_closed && !hop_pending && !n_written;
    assign open_loop   = state == OFF || state == BIAS || state == REGULATOR ||
                         state == CALIBRATE || state == PARK;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= OFF;
            timer       <= '0;
            enable      <= 1'b0;
            cal_start   <= 1'b0;
            cal_done    <= 1'b0;
            hop_start   <= 1'b0;
            hop_pending <= 1'b0;
            recal_pending <= 1'b0;
            target      <= 5'd18;
            clk_gate    <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            hop_start <= 1'b0;

            // N written while busy is taken up after the current step
            if (n_written)
                hop_pending <= 1'b1;
            if (recalibrate)
                recal_pending <= 1'b1;

            case (state)
                OFF: begin
                    enable <= 1'b1;
                    timer  <= 10'(BIAS_CYCLES - 1);
                    state  <= BIAS;
                end

                BIAS: if (timer == 0) begin
                    timer <= 10'(REGULATOR_CYCLES - 1);
                    state <= REGULATOR;
                end else begin
                    timer <= timer - 1'b1;
                end

                REGULATOR: if (timer == 0) begin
                    cal_start     <= 1'b1;
                    recal_pending <= 1'b0;
                    cal_done  <= 1'b0;
                    state     <= CALIBRATE;
                end else begin
                    timer <= timer - 1'b1;
                end

                CALIBRATE: if (cal_finished) begin
                    cal_done <= 1'b1;
                    state    <= CLOSE;
                end

                // preset hop to the requested N, or park open if its entry failed
                CLOSE: if (!hop_busy && !cal_running) begin
                    target      <= n;
                    hop_pending <= 1'b0;
                    state       <= HOPPING;
                end

                HOPPING: begin
                    if (entry_fail) begin
                        clk_gate <= 1'b0;
                        state    <= PARK;
                    end else begin
                        hop_start <= 1'b1;
                        state     <= RUN;
                    end
                end

                RUN: begin
                    if (locked)
                        clk_gate <= 1'b1;
                    if (recal_pending && !hop_busy) begin
                        clk_gate  <= 1'b0;
                        cal_start <= 1'b1;
                        recal_pending <= 1'b0;
                        cal_done  <= 1'b0;
                        state     <= CALIBRATE;
                    end else if (hop_pending && !hop_busy) begin
                        state <= CLOSE;
                    end
                end

                PARK: begin
                    if (recal_pending && !hop_busy) begin
                        cal_start <= 1'b1;
                        recal_pending <= 1'b0;
                        cal_done  <= 1'b0;
                        state     <= CALIBRATE;
                    end else if (hop_pending) begin
                        state <= CLOSE;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // Refresh. The comparator's reference takes the up test 2L + trip + 1 and the down
    // test 2L + trip - 1 in turn (half-codes, L the entry's level), each held for
    // REFRESH_HOLD cycles, because vset needs several cycles to settle on a code change.
    // Only the decision sampled in a hold's last cycle is judged: it reaches above
    // ABOVE_LATENCY - 1 edges after the code has changed again, so it is read at that
    // count of the next hold, against the type of the hold before. Two up results in a
    // row move L up a step, two down results move it down; in between lies the dead
    // band. A move restarts the hold on the new level and voids the judgement pending.
    // The first OVERDRIVE cycles of a hold put the code a step further out, so that vset
    // reaches the test code from outside the dead band: what it has not settled then
    // widens the band a little, where an approach from inside would leave a gap between
    // neighbouring levels' bands and the level would hunt across it.
    localparam int HOLD_BITS = $clog2(REFRESH_HOLD);

    logic                 refreshing;
    logic                 test_up;
    logic [HOLD_BITS-1:0] hold;
    logic                 pending;
    logic                 up_seen;
    logic                 down_seen;
    logic                 not_down;
    logic                 hold_end;
    logic                 move_up;
    logic                 move_down;
    logic signed [7:0]    test_code;
    logic                 result_up;
    logic                 result_valid;

    assign refreshing   = lock_enable && locked;
    assign hold_end     = hold == HOLD_BITS'(REFRESH_HOLD - 1);
    assign result_up    = !test_up;
    assign result_valid = pending && refreshing && hold == HOLD_BITS'(ABOVE_LATENCY - 2);
    assign move_up      = result_valid && result_up && above && up_seen && entry_level != 5'd31;
    assign move_down    = result_valid && !result_up && !above && down_seen && entry_level != 5'd0;

    assign test_code  = $signed({2'd0, entry_level, 1'b0}) + $signed({{2{trip[5]}}, trip})
                        + (test_up ? 8'sd1 : -8'sd1)
                        + (hold < HOLD_BITS'(OVERDRIVE) ? (test_up ? 8'sd2 : -8'sd2) : 8'sd0);
    assign {test_level, test_half} = test_code < 0 ? 6'd0 : test_code > 63 ? 6'd63 : 6'(test_code);

    assign level_write  = move_up || move_down;
    assign new_level    = move_up ? entry_level + 1'b1 : entry_level - 1'b1;
    assign shift_others = level_write;
    assign shift_up     = move_up;
    assign stale_clear  = result_valid && result_up && !above && not_down;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_up   <= 1'b0;
            hold      <= '0;
            pending   <= 1'b0;
            up_seen   <= 1'b0;
            down_seen <= 1'b0;
            not_down  <= 1'b0;
        end else if (!refreshing || level_write) begin
            hold      <= '0;
            pending   <= 1'b0;
            up_seen   <= 1'b0;
            down_seen <= 1'b0;
            not_down  <= 1'b0;
        end else begin
            if (hold_end) begin
                test_up <= !test_up;
                hold    <= '0;
                pending <= 1'b1;
            end else begin
                hold <= hold + 1'b1;
            end
            if (result_valid) begin
                pending <= 1'b0;
                if (result_up) begin
                    up_seen <= above;
                end else begin
                    down_seen <= !above;
                    if (above)
                        not_down <= 1'b1;
                end
            end
        end
    end

endmodule
