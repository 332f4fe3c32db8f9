`timescale 1ps / 1ps

module hokan_ctrl_reset_tb;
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

    int unknowns = 0;

    hokan_ctrl dut (.*);

    // 195 MHz reference: 97.5 MHz logic clock, fb/2 a little off it
    always #5128 clk_logic = !clk_logic;
    always #5003 fb_half = !fb_half;

    function automatic int unknown_bits(input logic [7:0] value, input int width);
        int total;
        total = 0;
        for (int i = 0; i < width; i++) begin
            if ($isunknown(value[i])) begin
                total++;
            end
        end
        return total;
    endfunction

    // every output bit, and prdata at every address as an access phase reads it
    task automatic count_unknowns(input string phase);
        int found;
        found = unknown_bits(8'(pd_n), 1) + unknown_bits(8'(preset), 1) + unknown_bits(8'(div_rst), 1)
              + unknown_bits(8'(band), 4) + unknown_bits(8'(offset), 5) + unknown_bits(8'(icp), 3)
              + unknown_bits(8'(lock), 1) + unknown_bits(8'(cal_fail), 1);
        for (int address = 0; address < 16; address++) begin
            paddr = 4'(address);
            psel = 1'b1;
            penable = 1'b1;
            #100;
            found += unknown_bits(prdata, 8);
            if (unknown_bits(prdata, 8) != 0) begin
                $display("unknown prdata bits %s: address %0d reads %b", phase, address, prdata);
            end
        end
        psel = 1'b0;
        penable = 1'b0;
        paddr = '0;
        $display("unknown bits %s: %0d (pd_n %b preset %b div_rst %b band %b offset %b icp %b lock %b cal_fail %b)",
                 phase, found, pd_n, preset, div_rst, band, offset, icp, lock, cal_fail);
        unknowns += found;
    endtask

    initial begin
        repeat (8) @(posedge clk_logic);
        #1000;
        count_unknowns("in reset");

        @(negedge clk_logic);
        rst_n = 1'b1;
        repeat (16) @(posedge clk_logic);
        #1000;
        count_unknowns("after reset");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
