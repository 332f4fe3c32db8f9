`timescale 1ps / 1ps

// logic cycles from pd_n rising to the release of preset and div_rst, for each entry that
// closes the loop from power-down without a trim or search: locked mode, band hold, and a
// calibration with both overrides set; the preset bench places its release with them
module hokan_ctrl_entry_tb;
    logic clk_logic = 1'b0;
    logic rst_n = 1'b0;
    logic fb_half = 1'b0;
    logic phase_err = 1'b0;
    logic vc_high = 1'b0;
    logic vc_low = 1'b0;
    logic [3:0] paddr = '0;
    logic [7:0] pwdata = '0;
    logic pwrite = 1'b0;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic [7:0] prdata;
    logic pd_n;
    logic preset;
    logic div_rst;
    logic [3:0] band;
    logic [4:0] offset;
    logic [2:0] icp;
    logic lock;
    logic cal_fail;

    // logic cycles since pd_n rose, 0 while it is low
    int since_pd = 0;
    int errors = 0;

    hokan_ctrl dut (.*);

    // 205 MHz reference: a 102.5 MHz logic clock
    always #4878 clk_logic = !clk_logic;

    always @(posedge clk_logic) begin
        since_pd <= pd_n ? since_pd + 1 : 0;
    end

`include "hokan_apb_write.svh"

    // power-down for 16 cycles, then the entry written to CTRL; prints the cycles from the
    // pd_n edge to the edge that lets go of preset, which must also let go of div_rst
    task automatic entry(input string name, input logic [7:0] ctrl);
        int cycles;
        apb_write(4'd0, 8'd0);
        repeat (16) @(posedge clk_logic);
        if (pd_n !== 1'b0 || preset !== 1'b1 || div_rst !== 1'b1) begin
            $display("entry_error %s: power-down reads pd_n %b preset %b div_rst %b", name, pd_n, preset, div_rst);
            errors++;
        end
        apb_write(4'd0, ctrl);
        wait (preset !== 1'b1);
        #1;
        cycles = since_pd;
        if (pd_n !== 1'b1 || preset !== 1'b0 || div_rst !== 1'b0) begin
            $display("entry_error %s: the release reads pd_n %b preset %b div_rst %b", name, pd_n, preset, div_rst);
            errors++;
        end
        $display("entry_cycles_%s = %0d", name, cycles);
    endtask

    initial begin
        repeat (4) @(posedge clk_logic);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk_logic);
        entry("locked", 8'h02);
        entry("band_hold", 8'h03);
        apb_write(4'd2, 8'h80 | 8'd7);
        apb_write(4'd3, 8'h80 | 8'd16);
        entry("overrides", 8'h05);
        $display("entry_errors = %0d", errors);
        $finish;
    end

    // a release that never comes ends the run with the error count short of its lines
    initial begin
        #100ms;
        $display("entry_error timeout");
        $finish;
    end
endmodule
