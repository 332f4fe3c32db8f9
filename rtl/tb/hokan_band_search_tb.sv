`timescale 1ns / 1ps

// hokan_band_search against a plain reference of the same rules, on random tuning tables
module hokan_band_search_tb;
    localparam int WIDTH = 17;
    localparam int LENGTH_LOG2 = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic [3:0] length_log2 = 4'(LENGTH_LOG2);
    logic window_start;
    logic [3:0] window_log2;
    logic window_done = 1'b0;
    logic [WIDTH-1:0] count = '0;
    logic [3:0] band;
    logic done;
    logic pass;
    logic [3:0] result;

    real ratio[16];
    int measured[16];
    int measured_log2[16];
    int first[16];
    int first_log2[16];
    int failures = 0;
    int windows;
    int half_mask;

    hokan_band_search #(.WIDTH(WIDTH)) dut (.*);

    always #5 clk = !clk;

    // a window counts the band's frequency against target with a random gating phase
    always @(posedge clk) begin
        if (window_start) begin
            windows++;
            if (window_log2 != 4'(LENGTH_LOG2)) half_mask |= 1 << (windows - 1);
            @(posedge clk);
            measured[band] = int'($floor(ratio[band] * (2.0 ** (int'(window_log2) + 1)) + ($urandom % 1000) / 1000.0));
            measured_log2[band] = int'(window_log2);
            if (first[band] < 0) begin
                first[band] = measured[band];
                first_log2[band] = measured_log2[band];
            end
            count <= WIDTH'(measured[band]);
            window_done <= 1'b1;
            @(posedge clk);
            window_done <= 1'b0;
        end
    end

    // reference on the counts the search saw, each scaled to the full window; the steps
    // take each band's first count and the choice its last
    task automatic reference(output int chosen, output int ok, output int fifth);
        int kept;
        int target;
        int scaled[16];
        int stepped[16];
        target = 2 ** (LENGTH_LOG2 + 1);
        for (int b = 0; b < 16; b++) begin
            scaled[b] = measured[b] * (2 ** (LENGTH_LOG2 - measured_log2[b]));
            stepped[b] = first[b] * (2 ** (LENGTH_LOG2 - first_log2[b]));
        end
        kept = 0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            int trial;
            trial = kept | (1 << bit_index);
            if (stepped[trial] <= target) kept = trial;
        end
        chosen = kept;
        fifth = (kept % 4 == 0);
        ok = 1;
        if (kept == 15) begin
            ok = !(2 * (target - scaled[15]) > scaled[15] - scaled[14]);
        end else if (kept == 0 && scaled[0] > target) begin
            ok = !(2 * (scaled[0] - target) > scaled[1] - scaled[0]);
        end else if (target - scaled[kept] > scaled[kept + 1] - target) begin
            chosen = kept + 1;
        end
    endtask

    initial begin
        int seed;
        int trials;
        int fails;
        seed = 11;
        void'($urandom(seed));
        trials = 0;
        fails = 0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        for (int trial = 0; trial < 3000; trial++) begin
            real step;
            real start;
            int chosen;
            int ok;
            int fifth;

            // bands about 0.9 % apart, with the target anywhere from below band 0 to above band 15
            step = 0.004 + ($urandom % 1000) * 0.00001;
            start = 1.0 - step * (($urandom % 1900) / 100.0 - 1.5);
            for (int b = 0; b < 16; b++) begin
                ratio[b] = start + b * step * (0.8 + ($urandom % 400) / 1000.0);
                measured[b] = -1;
                measured_log2[b] = LENGTH_LOG2;
                first[b] = -1;
                first_log2[b] = LENGTH_LOG2;
            end

            windows = 0;
            half_mask = 0;
            @(posedge clk);
            enable <= 1'b1;
            wait (done);
            @(posedge clk);
            reference(chosen, ok, fifth);
            if (!ok) fails++;
            if (int'(result) != chosen || int'(pass) != ok || half_mask != 3
                || windows != (fifth ? 5 : 4)) begin
                failures++;
                if (failures < 10) begin
                    $display("trial %0d: band %0d pass %0d (expected %0d, %0d), %0d windows, half-length mask %b",
                             trial, result, pass, chosen, ok, windows, half_mask);
                end
            end
            enable <= 1'b0;
            repeat (2) @(posedge clk);
            trials++;
        end
        $display("failed searches expected: %0d", fails);
        $display("search_checks = %0d", trials);
        $display("search_failures = %0d", failures);
        $finish;
    end
endmodule
