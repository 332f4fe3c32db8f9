module logic_bench_top;
    timeunit 1ps;
    timeprecision 1ps;

    localparam int SLOTS = 64;

    logic clk_logic;
    logic fb_half;
    logic phase_err;
    logic vc_high;
    logic vc_low;
    logic rst_n;
    logic psel;
    logic penable;
    logic pwrite;
    logic [3:0] paddr;
    logic [7:0] pwdata;

    wire [7:0] prdata;
    wire pd_n;
    wire preset;
    wire div_rst;
    wire [3:0] band;
    wire [4:0] offset;
    wire [2:0] icp;
    wire lock;
    wire cal_fail;

    // the inputs as model/cosim.py plans them: each entry is a delay in steps after the entry
    // before (bits 30:12), an input's code (11:8, 15 for a wait alone) and its value (7:0), and
    // code 0 ends the plan
    logic [31:0] plan [SLOTS];
    // flips once a plan, after its entries are written; the driver waits on its level, which
    // also takes the plan written at time 0, before the driver first runs
    logic go;
    logic played = 1'b0;
    logic [31:0] entry;
    integer slot;

    hokan_ctrl ctrl (
        .clk_logic(clk_logic),
        .rst_n    (rst_n),
        .fb_half  (fb_half),
        .phase_err(phase_err),
        .vc_high  (vc_high),
        .vc_low   (vc_low),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .pwrite   (pwrite),
        .psel     (psel),
        .penable  (penable),
        .prdata   (prdata),
        .pd_n     (pd_n),
        .preset   (preset),
        .div_rst  (div_rst),
        .band     (band),
        .offset   (offset),
        .icp      (icp),
        .lock     (lock),
        .cal_fail (cal_fail)
    );

    // entries with no delay between them land before any flop samples them, as the writes of
    // one simulator step would
    always begin
        wait (go === !played);
        played = go;
        slot = 0;
        entry = plan[0];
        while (entry[11:8] != 4'd0) begin
            if (entry[30:12] != 19'd0) #(entry[30:12]);
            case (entry[11:8])
                4'd1: clk_logic = entry[0];
                4'd2: fb_half = entry[0];
                4'd3: phase_err = entry[0];
                4'd4: vc_high = entry[0];
                4'd5: vc_low = entry[0];
                4'd6: rst_n = entry[0];
                4'd7: psel = entry[0];
                4'd8: penable = entry[0];
                4'd9: pwrite = entry[0];
                4'd10: paddr = entry[3:0];
                4'd11: pwdata = entry[7:0];
                default: ;
            endcase
            slot = slot + 1;
            entry = slot < SLOTS ? plan[slot] : 32'd0;
        end
    end
endmodule
