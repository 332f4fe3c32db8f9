// plays two plans through the logic bench's top and prints every clk_logic and fb_half edge
module logic_bench_top_tb;
    timeunit 1ps;
    timeprecision 1ps;

    function automatic logic [31:0] entry(input int delay, input int code, input int value);
        return 32'(delay) << 12 | 32'(code) << 8 | 32'(value);
    endfunction

    always @(logic_bench_top.clk_logic) $display("%0t clk_logic %b", $time, logic_bench_top.clk_logic);
    always @(logic_bench_top.fb_half) $display("%0t fb_half %b", $time, logic_bench_top.fb_half);

    initial begin
        // written at time 0, before the driver first runs
        logic_bench_top.plan[0] = entry(0, 6, 0);
        logic_bench_top.plan[1] = entry(0, 1, 0);
        logic_bench_top.plan[2] = entry(0, 2, 0);
        logic_bench_top.plan[3] = entry(10, 6, 1);
        logic_bench_top.plan[4] = entry(990, 1, 1);
        logic_bench_top.plan[5] = entry(1000, 1, 0);
        logic_bench_top.plan[6] = entry(1000, 1, 1);
        logic_bench_top.plan[7] = entry(1000, 1, 0);
        logic_bench_top.plan[8] = entry(1000, 1, 1);
        logic_bench_top.plan[9] = entry(0, 2, 1);
        logic_bench_top.plan[10] = 32'd0;
        logic_bench_top.go = 1'b1;

        // fb_half rose in the clock's own step, so the level flop took it
        #5500;
        $display("same step: level %b", logic_bench_top.ctrl.level_sync.first);

        logic_bench_top.plan[0] = entry(500, 1, 0);
        logic_bench_top.plan[1] = entry(500, 2, 0);
        logic_bench_top.plan[2] = entry(500, 1, 1);
        logic_bench_top.plan[3] = entry(1, 2, 1);
        logic_bench_top.plan[4] = entry(299, 15, 0);
        logic_bench_top.plan[5] = entry(100, 1, 0);
        logic_bench_top.plan[6] = 32'd0;
        logic_bench_top.plan[7] = entry(1, 1, 1);
        logic_bench_top.go = 1'b0;

        // one step after the clock, so it did not
        #2000;
        $display("next step: level %b", logic_bench_top.ctrl.level_sync.first);
        #2000;
        $finish;
    end
endmodule
