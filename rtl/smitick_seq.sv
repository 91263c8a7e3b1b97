// Start-up and mode sequencer.
// After reset it enables the analog block, waits for bias and then for the regulator
// with the loop held open at vmid, calibrates all ten N, and closes the loop at the
// requested N through a preset hop. A legal write of N hops to it; the loop opens
// again for calibration only on a recalibration command, and clk_out is gated from
// the start of any calibration until lock is claimed.
module smitick_seq #(
    parameter int BIAS_CYCLES      = 32,
    // V0 settles through the divider's filter in about 10 us after en
    parameter int REGULATOR_CYCLES = 512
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

endmodule
