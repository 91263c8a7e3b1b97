// Hop timing: applies a new divider setting, band and pump code in the fb domain.
// A request toggles a flag that crosses into the fb domain through two flops while
// its data stays still. p and s change on the first fb edge that sees it, band and
// code on the next, when the counter starts its first count at the new N, and the
// fb side then toggles an acknowledge back. A closing request opens the loop and has
// the preset drive the filter to the entry's level from the request until
// PRESET_CYCLES after the acknowledge, then closes the loop in the acquisition mode
// (boost and acq) for ACQ_CYCLES.
module smitick_hop #(
    parameter int PRESET_CYCLES = 8,
    parameter int ACQ_CYCLES    = 48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       fb_rst_n,

    // request, reference domain
    input  logic       start,
    input  logic       close,
    input  logic [4:0] n,
    input  logic [2:0] band,
    input  logic [5:0] code,
    input  logic [4:0] level,
    output logic       busy,
    output logic       done,

    // loop held open by the sequencer or calibration
    input  logic       open_loop,
    input  logic       open_drive,
    input  logic [4:0] open_level,
    input  logic       open_half,

    // comparator reference once the loop is closed
    input  logic [4:0] refresh_level,
    input  logic       refresh_half,

    // analog controls
    output logic [3:0] p,
    output logic       s,
    output logic [2:0] band_out,
    output logic [5:0] code_out,
    output logic       cal,
    output logic       drive,
    output logic [4:0] level_out,
    output logic       half,
    output logic       boost,
    output logic       acq,
    output logic       closed
);

    typedef enum logic [1:0] {IDLE, WAIT_ACK, PRESET} state_t;

    state_t     state;
    logic       request;
    logic       acknowledge;
    logic       acknowledge_sync;
    logic [4:0] n_held;
    logic [2:0] band_held;
    logic [5:0] code_held;
    logic [4:0] level_held;
    logic       close_held;
    logic [4:0] timer;
    logic [$clog2(ACQ_CYCLES)-1:0] acquire_timer;
    logic       acquire;
    logic       acquire_late;

    assign busy      = state != IDLE;
    assign cal       = open_loop | !closed;
    assign drive     = open_loop ? open_drive : !closed;
    assign level_out = open_loop ? open_level : closed ? refresh_level : level_held;
    assign half      = open_loop ? open_half : closed & refresh_half;

    // The mode covers ACQ_CYCLES pump pulses from the closing edge. Its falling-edge
    // copy holds it to the falling edge after the last, so the pump and filter change
    // between pulses. Both terms are flops, so the pins never see the count's decode.
    assign boost = acquire | acquire_late;
    assign acq   = acquire | acquire_late;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            acquire_late <= 1'b0;
        else
            acquire_late <= acquire;
    end

    // reference side
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            request       <= 1'b0;
            n_held        <= 5'd18;
            band_held     <= 3'd4;
            code_held     <= 6'd10;
            level_held    <= 5'd16;
            close_held    <= 1'b0;
            timer         <= '0;
            acquire_timer <= '0;
            acquire       <= 1'b0;
            closed        <= 1'b0;
            done          <= 1'b0;
        end else begin
            done <= 1'b0;
            if (acquire) begin
                if (acquire_timer == 0)
                    acquire <= 1'b0;
                else
                    acquire_timer <= acquire_timer - 1'b1;
            end
            if (open_loop) begin
                closed        <= 1'b0;
                acquire       <= 1'b0;
            end

            case (state)
                IDLE: if (start) begin
                    n_held     <= n;
                    band_held  <= band;
                    code_held  <= code;
                    level_held <= level;
                    close_held <= close;
                    request    <= !request;
                    if (close) begin
                        closed  <= 1'b0;
                        acquire <= 1'b0;
                    end
                    state <= WAIT_ACK;
                end

                WAIT_ACK: if (acknowledge_sync == request) begin
                    if (close_held) begin
                        timer <= 5'(PRESET_CYCLES - 1);
                        state <= PRESET;
                    end else begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                PRESET: if (timer == 0) begin
                    closed        <= !open_loop;
                    acquire       <= !open_loop;
                    acquire_timer <= ($bits(acquire_timer))'(ACQ_CYCLES - 2);
                    done          <= 1'b1;
                    state         <= IDLE;
                end else begin
                    timer <= timer - 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

    smitick_sync sync_acknowledge (
        .clk(clk), .rst_n(rst_n), .d(acknowledge), .q(acknowledge_sync)
    );

    // fb side
    logic request_sync;
    logic request_seen;
    logic pending;

    smitick_sync sync_request (
        .clk(fb_clk), .rst_n(fb_rst_n), .d(request), .q(request_sync)
    );

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            request_seen <= 1'b0;
            pending      <= 1'b0;
            acknowledge  <= 1'b0;
            p            <= 4'd9;
            s            <= 1'b0;
            band_out     <= 3'd4;
            code_out     <= 6'd10;
        end else if (pending) begin
            band_out    <= band_held;
            code_out    <= code_held;
            acknowledge <= request_seen;
            pending     <= 1'b0;
        end else if (request_sync != request_seen) begin
            p            <= n_held[4:1];
            s            <= n_held[0];
            request_seen <= request_sync;
            pending      <= 1'b1;
        end
    end

endmodule
