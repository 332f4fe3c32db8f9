// controller stand-in whose lock output is unknown, on which every bench case must crash
module hokan_ctrl (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       phase_err,
    input  logic       vc_high,
    input  logic       vc_low,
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
    assign prdata = 8'd0;
    assign pd_n = 1'b0;
    assign preset = 1'b1;
    assign div_rst = 1'b1;
    assign band = 4'd8;
    assign offset = 5'd16;
    assign icp = 3'd1;
    assign lock = 1'bx;
    assign cal_fail = 1'b0;
endmodule
