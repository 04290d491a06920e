`timescale 1ns / 1ps

module reset_tb;
    logic ref_clk = 1'b0;
    logic fb_clk = 1'b0;
    logic rst_n;
    logic fb_running = 1'b0;

    logic [31:0] prdata;
    logic pready, pslverr;
    logic [2:0] band, nsel;
    logic bias_en, preset_en, pump_en, lock, no_band;
    logic [1:0] preset_tap;
    logic [7:0] status;

    pll_ctrl dut (
        .ref_clk, .fb_clk, .rst_n,
        .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(2'b00), .pwdata(32'd0),
        .prdata, .pready, .pslverr,
        .band, .nsel, .bias_en, .preset_en, .preset_tap, .pump_en, .lock, .no_band, .status
    );

    always #10 ref_clk = ~ref_clk;
    always #1.25 if (fb_running) fb_clk = ~fb_clk;

    localparam int OUTPUTS = 12;
    logic [OUTPUTS-1:0] unknown = '0;

    task automatic sample();
        unknown |= {$isunknown(prdata), $isunknown(pready), $isunknown(pslverr), $isunknown(band),
                    $isunknown(nsel), $isunknown(bias_en), $isunknown(preset_en), $isunknown(preset_tap),
                    $isunknown(pump_en), $isunknown(lock), $isunknown(no_band), $isunknown(status)};
    endtask

    initial begin
        // power up with every flop unknown, then assert reset between clock edges
        rst_n = 1'bx;
        #25 rst_n = 1'b0;
        #1 sample();
        repeat (5) @(negedge ref_clk) sample();

        // release with fb stopped, as before the bias starts
        #3 rst_n = 1'b1;
        repeat (200) @(negedge ref_clk) sample();

        // fb starts at 400 MHz while the search runs
        fb_running = 1'b1;
        repeat (2000) @(negedge ref_clk) sample();

        // assert reset again mid-sequence, away from any edge
        #3 rst_n = 1'b0;
        #1 sample();
        repeat (5) @(negedge ref_clk) sample();
        rst_n = 1'b1;
        repeat (50) @(negedge ref_clk) sample();

        $display("unknown outputs: %b", unknown);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end
endmodule
