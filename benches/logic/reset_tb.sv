// Reset test: every output must be 0 or 1 in reset and after it
`timescale 1ps / 1ps

module reset_tb;

    reg         ref_clk = 1'b0, fb = 1'b0, strobe = 1'b0, rst_n = 1'b1;
    reg         psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    reg  [7:0]  paddr = 8'd0;
    reg  [15:0] pwdata = 16'd0;
    reg         wide = 1'b0, hi = 1'b0, lo = 1'b0, above = 1'b0, edge_pulse = 1'b0;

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

    localparam integer WIDTH = 44;
    wire [WIDTH-1:0] outputs = {prdata, pready, p, s, band, code, cal, boost, acq, drive, level,
                                half, en, mon_en, clk_gate};

    integer unknown = 0;
    integer samples = 0;

    task automatic sample(input [8*24-1:0] label);
        integer i, here;
        begin
            here = 0;
            for (i = 0; i < WIDTH; i = i + 1)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    here = here + 1;
            if (here != 0)
                $display("unknown output bits %0s: %0d (%b)", label, here, outputs);
            unknown = unknown + here;
            samples = samples + 1;
        end
    endtask

    // clocks start only after reset has been checked with every clock still
    reg running = 1'b0;
    always #10000 if (running) ref_clk = !ref_clk;
    always #1111  if (running) fb = !fb;
    always #4444  if (running) strobe = !strobe;

    // reset falls 1 ns in, as a power-on reset would, so the flops see its edge
    initial begin
        #1000 rst_n = 1'b0;
        #4000 sample("in reset, no clock");
        psel = 1'b1;
        #1000 sample("in reset, read");
        psel = 1'b0;
        running = 1'b1;
        #100000 sample("in reset, clocks");
        rst_n = 1'b1;
        repeat (20) begin
            #50000 sample("after reset");
            psel  = !psel;
            paddr = paddr + 8'd4;
        end
        $display("reset test: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
