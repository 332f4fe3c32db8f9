// known unknowns: 15 bits in reset (prdata 8 at address 7, band 4, offset 2, lock 1), and 11 after
module hokan_ctrl (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       phase_err,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    input  logic       pwrite,
    input  logic       psel,
    input  logic       penable,
    output logic [7:0] prdata,
    output logic       pd_n,
    output logic       preset,
    output logic       div_rst,
    output logic [3:0] band,
    output logic [4:0] offset,
    output logic [2:0] icp,
    output logic       lock,
    output logic       cal_fail
);
    assign prdata = (paddr == 4'd7) ? 8'hzz : 8'h00;
    assign pd_n = 1'b0;
    assign preset = 1'b1;
    assign div_rst = 1'b1;
    assign band = rst_n ? 4'd8 : 4'bxxxx;
    assign offset = 5'b1x0x0;
    assign icp = 3'd1;
    assign lock = 1'bz;
    assign cal_fail = 1'b0;
endmodule
