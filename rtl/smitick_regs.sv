// Register block on an APB-style port, clocked by ref_clk.
// Holds control, the requested N, the sticky status flags, the band table that
// calibration fills, the refresh keeps and software may rewrite, and the monitor's
// threshold. When the refresh moves the running entry's level a step, every other
// entry's level moves the same step, saturating at 0 and 31, and is marked stale. A
// write of N outside 9 to 18 leaves N as it was and sets the illegal-N flag. A table
// entry holds band [2:0], code [8:3], level [13:9], fail [14] and stale [15].
module smitick_regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pready,

    // control
    output logic        recalibrate,
    output logic        monitor_enable,
    output logic        monitor_start,
    output logic [4:0]  n,
    output logic        n_written,

    // status
    input  logic        locked,
    input  logic        lost,
    input  logic        cal_done,
    input  logic        hop_done,
    input  logic        window_high,
    input  logic        window_low,

    // band table
    input  logic        table_write,
    input  logic [3:0]  table_write_index,
    input  logic [15:0] table_write_entry,
    input  logic [3:0]  table_index,
    output logic [15:0] table_entry,
    input  logic        trip_fail,
    output logic        cal_fail,

    // refresh of the entry at table_index
    input  logic        level_write,
    input  logic [4:0]  new_level,
    input  logic        stale_clear,
    input  logic        shift_others,
    input  logic        shift_up,

    // monitor
    output logic [7:0]  monitor_threshold,
    input  logic [11:0] monitor_count,
    input  logic [11:0] monitor_total,
    input  logic        monitor_pass,
    input  logic        monitor_done
);

    localparam logic [5:0] CONTROL   = 6'h00;
    localparam logic [5:0] N_REG     = 6'h01;
    localparam logic [5:0] STATUS    = 6'h02;
    localparam logic [5:0] THRESHOLD = 6'h03;
    localparam logic [5:0] RESULT    = 6'h04;
    localparam logic [5:0] COUNT     = 6'h05;
    localparam logic [5:0] TABLE     = 6'h08;

    logic [15:0] band_table [10];
    logic        lost_flag;
    logic        high_flag;
    logic        low_flag;
    logic        illegal_flag;

    logic       write;
    logic [5:0] word;
    logic [3:0] table_address;
    logic       table_hit;
    assign pready        = 1'b1;
    assign write         = psel && penable && pwrite;
    assign word          = paddr[7:2];
    assign table_address = 4'(word - TABLE);
    assign table_hit     = word >= TABLE && word < TABLE + 6'd10;

    logic [9:0] failed;
    for (genvar i = 0; i < 10; i++)
        assign failed[i] = band_table[i][14];
    assign cal_fail = |failed || trip_fail;

    assign table_entry = table_index < 4'd10 ? band_table[table_index] : 16'd0;

    // shifted levels of the other entries, and the entry a bus write addresses
    logic [4:0] shifted [10];
    logic [9:0] bus_hit;
    for (genvar i = 0; i < 10; i++) begin : entry
        logic [4:0] stored;
        assign bus_hit[i] = write && table_hit && table_address == 4'(i);
        assign stored     = band_table[i][13:9];
        assign shifted[i] = shift_up ? (stored == 5'd31 ? stored : stored + 1'b1)
                                     : (stored == 5'd0 ? stored : stored - 1'b1);
    end

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            recalibrate       <= 1'b0;
            monitor_enable    <= 1'b0;
            monitor_start     <= 1'b0;
            n                 <= 5'd18;
            n_written         <= 1'b0;
            monitor_threshold <= 8'd0;
            lost_flag         <= 1'b0;
            high_flag         <= 1'b0;
            low_flag          <= 1'b0;
            illegal_flag      <= 1'b0;
            for (int i = 0; i < 10; i++)
                band_table[i] <= {1'b0, 1'b0, 5'd16, 6'd10, 3'd4};
        end else begin
            recalibrate   <= 1'b0;
            monitor_start <= 1'b0;
            n_written     <= 1'b0;

            // sticky status
            if (lost)
                lost_flag <= 1'b1;
            if (window_high && locked)
                high_flag <= 1'b1;
            if (window_low && locked)
                low_flag <= 1'b1;

            if (write) begin
                case (word)
                    CONTROL: begin
                        recalibrate    <= pwdata[0];
                        monitor_enable <= pwdata[1];
                        monitor_start  <= pwdata[2];
                    end
                    N_REG: begin
                        if (pwdata >= 16'd9 && pwdata <= 16'd18) begin
                            n         <= pwdata[4:0];
                            n_written <= 1'b1;
                        end else begin
                            illegal_flag <= 1'b1;
                        end
                    end
                    STATUS: begin
                        // write one to clear
                        if (pwdata[1]) lost_flag    <= lost;
                        if (pwdata[5]) high_flag    <= 1'b0;
                        if (pwdata[6]) low_flag     <= 1'b0;
                        if (pwdata[7]) illegal_flag <= 1'b0;
                    end
                    THRESHOLD: monitor_threshold <= pwdata[7:0];
                    default: if (table_hit)
                        band_table[table_address] <= pwdata;
                endcase
            end

            // A software write keeps its entry whole: the refresh's move or shift of that
            // entry in the same cycle is dropped, so no word mixes written and refreshed fields.
            for (int i = 0; i < 10; i++) begin
                if (!bus_hit[i]) begin
                    if (4'(i) == table_index) begin
                        if (level_write)
                            band_table[i][13:9] <= new_level;
                        if (stale_clear)
                            band_table[i][15] <= 1'b0;
                    end else if (shift_others) begin
                        band_table[i][13:9] <= shifted[i];
                        band_table[i][15]   <= 1'b1;
                    end
                end
            end

            // calibration wins over both
            if (table_write && table_write_index < 4'd10)
                band_table[table_write_index] <= table_write_entry;
        end
    end

    // reads
    always_comb begin
        prdata = 16'd0;
        if (psel) begin
            case (word)
                CONTROL:   prdata = {13'd0, 1'b0, monitor_enable, 1'b0};
                N_REG:     prdata = {11'd0, n};
                STATUS:    prdata = {8'd0, illegal_flag, low_flag, high_flag, hop_done,
                                     cal_done, cal_fail, lost_flag, locked};
                THRESHOLD: prdata = {8'd0, monitor_threshold};
                RESULT:    prdata = {2'd0, monitor_pass, monitor_done, monitor_total};
                COUNT:     prdata = {4'd0, monitor_count};
                default:   if (table_hit) prdata = band_table[table_address];
            endcase
        end
    end

endmodule
