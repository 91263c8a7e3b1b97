// Testbench wrapper: clock pulses from ticks, inputs delayed off the reference edge
`timescale 1ps / 1ps

module tb_logic;

    // Each tick change makes one clock edge, so the bench sets one value an edge:
    // ref_tick a rising edge of ref_clk, ref_fall_tick its falling edge, and fb_tick
    // one 100 ps fb pulse.
    reg ref_tick      = 1'b0;
    reg ref_fall_tick = 1'b0;
    reg fb_tick       = 1'b0;
    reg ref_clk       = 1'b0;
    reg fb            = 1'b0;
    reg strobe        = 1'b0;
    reg rst_n         = 1'b0;

    always @(ref_tick)
        ref_clk = 1'b1;

    always @(ref_fall_tick)
        ref_clk = 1'b0;

    always @(fb_tick) begin
        fb = 1'b1;
        #100 fb = 1'b0;
    end

    // Inputs are written at a reference edge and applied 1 ns later to avoid a race
    // with the flops that sample them.
    reg        psel_in = 1'b0, penable_in = 1'b0, pwrite_in = 1'b0;
    reg [7:0]  paddr_in = 8'd0;
    reg [15:0] pwdata_in = 16'd0;
    reg        wide_in = 1'b0, hi_in = 1'b0, lo_in = 1'b0, above_in = 1'b0, edge_in = 1'b0;

    wire        psel, penable, pwrite, wide, hi, lo, above, edge_pulse;
    wire [7:0]  paddr;
    wire [15:0] pwdata;
    assign #1000 psel       = psel_in;
    assign #1000 penable    = penable_in;
    assign #1000 pwrite     = pwrite_in;
    assign #1000 paddr      = paddr_in;
    assign #1000 pwdata     = pwdata_in;
    assign #1000 wide       = wide_in;
    assign #1000 hi         = hi_in;
    assign #1000 lo         = lo_in;
    assign #1000 above      = above_in;
    assign #1000 edge_pulse = edge_in;

    wire [15:0] prdata;
    wire        pready;
    wire [3:0]  p;
    wire        s;
    wire [2:0]  band;
    wire [5:0]  code;
    wire [4:0]  level;
    wire        cal, boost, acq, drive, half, en, mon_en, clk_gate;

    smitick_top dut (
        .ref_clk, .rst_n,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .fb, .wide, .hi, .lo, .above, .strobe, .edge_pulse,
        .p, .s, .band, .code, .cal, .boost, .acq, .drive, .level, .half,
        .en, .mon_en, .clk_gate
    );

endmodule
