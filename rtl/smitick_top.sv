// smitick logic top: sequencer, calibration, hop, lock detector, registers and monitor
module smitick_top (
    input  logic        ref_clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    // from the analog block
    input  logic        fb,
    input  logic        wide,
    input  logic        hi,
    input  logic        lo,
    input  logic        above,
    input  logic        strobe,
    input  logic        edge_pulse,

    // to the analog block
    output logic [3:0]  p,
    output logic        s,
    output logic [2:0]  band,
    output logic [5:0]  code,
    output logic        cal,
    output logic        boost,
    output logic        acq,
    output logic        drive,
    output logic [4:0]  level,
    output logic        half,
    output logic        en,
    output logic        mon_en,
    output logic        clk_gate
);

    // domain resets
    logic fb_rst_n;
    logic strobe_rst_n;
    logic ref_rst_n;

    smitick_reset_sync reset_ref    (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
    smitick_reset_sync reset_fb     (.clk(fb),      .rst_n(rst_n), .rst_n_sync(fb_rst_n));
    smitick_reset_sync reset_strobe (.clk(strobe),  .rst_n(rst_n), .rst_n_sync(strobe_rst_n));

    // detector and comparator flags
    logic wide_sync;
    logic hi_sync;
    logic lo_sync;
    logic above_sync;

    smitick_sync #(.WIDTH(4)) sync_flags (
        .clk(ref_clk), .rst_n(ref_rst_n), .d({wide, hi, lo, above}),
        .q({wide_sync, hi_sync, lo_sync, above_sync})
    );

    // fb count
    logic [13:0] fb_count;

    smitick_fbcount fbcount (
        .clk(ref_clk), .rst_n(ref_rst_n), .fb_clk(fb), .fb_rst_n(fb_rst_n), .count(fb_count)
    );

    // registers
    logic        recalibrate;
    logic        monitor_start;
    logic [4:0]  n;
    logic        n_written;
    logic        locked;
    logic        lost;
    logic        cal_done;
    logic        hop_done;
    logic        table_write;
    logic [3:0]  table_write_index;
    logic [15:0] table_write_entry;
    logic [3:0]  table_index;
    logic [15:0] table_entry;
    logic        cal_fail;
    logic        trip_fail;
    logic        level_write;
    logic [4:0]  new_level;
    logic        stale_clear;
    logic        shift_others;
    logic        shift_up;
    logic [7:0]  monitor_threshold;
    logic [11:0] monitor_count;
    logic [11:0] monitor_total;
    logic        monitor_pass;
    logic        monitor_done;

    smitick_regs regs (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .recalibrate, .monitor_enable(mon_en), .monitor_start, .n, .n_written,
        .locked, .lost, .cal_done, .hop_done,
        .window_high(hi_sync), .window_low(lo_sync),
        .table_write, .table_write_index, .table_write_entry,
        .table_index, .table_entry, .trip_fail, .cal_fail,
        .level_write, .new_level, .stale_clear, .shift_others, .shift_up,
        .monitor_threshold, .monitor_count, .monitor_total, .monitor_pass, .monitor_done
    );

    // sequencer
    logic       cal_start;
    logic       cal_running;
    logic       cal_finished;
    logic       seq_hop_start;
    logic [4:0] seq_hop_n;
    logic       hop_busy;
    logic       hop_finished;
    logic       open_loop;
    logic       lock_enable;
    logic       loop_closed;
    logic [5:0] trip;
    logic [4:0] test_level;
    logic       test_half;

    smitick_seq seq (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .recalibrate, .n, .n_written,
        .cal_start, .cal_running, .cal_finished, .cal_done,
        .hop_start(seq_hop_start), .hop_n(seq_hop_n), .hop_busy, .loop_closed,
        .table_index, .entry_fail(table_entry[14]),
        .entry_level(table_entry[13:9]), .trip, .above(above_sync),
        .test_level, .test_half, .level_write, .new_level, .stale_clear, .shift_others, .shift_up,
        .enable(en), .open_loop, .lock_enable, .locked, .clk_gate
    );

    // calibration
    logic       cal_hop_start;
    logic [4:0] cal_hop_n;
    logic [2:0] cal_hop_band;
    logic       cal_drive;
    logic [4:0] cal_level;
    logic       cal_half;
    logic [2:0] write_band;
    logic [5:0] write_code;
    logic [4:0] write_level;
    logic       write_fail;

    smitick_bandcal bandcal (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .start(cal_start), .running(cal_running), .done(cal_finished),
        .hop_start(cal_hop_start), .hop_n(cal_hop_n), .hop_band(cal_hop_band),
        .hop_busy, .hop_done(hop_finished),
        .drive(cal_drive), .level(cal_level), .half(cal_half), .above(above_sync),
        .trip, .trip_fail,
        .fb_count,
        .write(table_write), .write_index(table_write_index),
        .write_band, .write_code, .write_level, .write_fail
    );

    assign table_write_entry = {1'b0, write_fail, write_level, write_code, write_band};

    // hop
    logic [2:0] band_code;

    smitick_hop hop (
        .clk(ref_clk), .rst_n(ref_rst_n), .fb_clk(fb), .fb_rst_n,
        .start(cal_running ? cal_hop_start : seq_hop_start),
        .close(!cal_running),
        .n(cal_running ? cal_hop_n : seq_hop_n),
        .band(cal_running ? cal_hop_band : table_entry[2:0]),
        .code(table_entry[8:3]),
        .level(table_entry[13:9]),
        .busy(hop_busy), .done(hop_finished),
        .open_loop, .open_drive(cal_drive), .open_level(cal_level), .open_half(cal_half),
        .refresh_level(test_level), .refresh_half(test_half),
        .p, .s, .band_out(band_code), .code_out(code),
        .cal, .drive, .level_out(level), .half, .boost, .acq, .closed(loop_closed)
    );

    // The ring decodes the pins to its thermometer bank, so they carry the band code as it is.
    assign band = band_code;

    // lock detector
    smitick_lockdet lockdet (
        .clk(ref_clk), .rst_n(ref_rst_n), .enable(lock_enable), .wide(wide_sync),
        .fb_count, .locked, .lost, .hop_done
    );

    // monitor
    smitick_mon mon (
        .clk(ref_clk), .rst_n(ref_rst_n), .strobe, .strobe_rst_n, .edge_pulse,
        .start(monitor_start), .threshold(monitor_threshold),
        .count(monitor_count), .total(monitor_total), .pass(monitor_pass), .done(monitor_done)
    );

endmodule
