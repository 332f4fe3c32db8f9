`timescale 1ns / 1ps

// hokan_trim against a plain reference of the same rules, on random count tables
module hokan_trim_tb;
    localparam int WIDTH = 17;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic window_start;
    logic window_done = 1'b0;
    logic [WIDTH-1:0] count = '0;
    logic [4:0] code;
    logic done;
    logic pass;
    logic [2:0] cause;
    logic [4:0] result;
    logic [4:0] plateau_low;
    logic [4:0] plateau_high;

    int counts[32];
    int failures = 0;
    int windows;
    int causes[8];

    hokan_trim #(.WIDTH(WIDTH)) dut (.*);

    always #5 clk = !clk;

    // the window answers a few cycles after each start with the count of the code on the output
    always @(posedge clk) begin
        if (window_start) begin
            windows++;
            repeat (3) @(posedge clk);
            count <= WIDTH'(counts[code]);
            window_done <= 1'b1;
            @(posedge clk);
            window_done <= 1'b0;
        end
    end

    function automatic int spread_ok(int least, int most, int value);
        int high;
        int low;
        high = (value > most) ? value : most;
        low = (value < least) ? value : least;
        return (high - low) <= 1;
    endfunction

    // reference: cause, low, high and centre
    task automatic reference(output int cause_expected, output int low, output int high, output int centre);
        int best_first;
        int best_last;
        int least;
        int most;
        int outside;
        int best_rise;
        int best_distance;
        best_first = -1;
        best_last = -1;
        for (int first = 0; first < 8; first++) begin
            int last;
            int run_least;
            int run_most;
            int rise;
            int distance;
            last = first;
            run_least = counts[4 * first];
            run_most = run_least;
            while (last < 7 && spread_ok(run_least, run_most, counts[4 * (last + 1)])) begin
                last++;
                if (counts[4 * last] < run_least) run_least = counts[4 * last];
                if (counts[4 * last] > run_most) run_most = counts[4 * last];
            end
            rise = counts[4 * last] - counts[4 * first];
            distance = (first + last > 8) ? first + last - 8 : 8 - first - last;
            if (last > first && (best_first < 0 || last - first > best_last - best_first
                || (last - first == best_last - best_first
                    && (rise < best_rise || (rise == best_rise && distance < best_distance))))) begin
                best_rise = rise;
                best_distance = distance;
                best_first = first;
                best_last = last;
                least = run_least;
                most = run_most;
            end
        end
        low = 0;
        high = 0;
        centre = 16;
        if (best_first < 0) begin
            cause_expected = 1;
            return;
        end
        low = 4 * best_first;
        high = 4 * best_last;
        outside = low - 4;
        while (low > 0 && low - outside > 1) begin
            int middle;
            middle = (low + outside) / 2;
            if (spread_ok(least, most, counts[middle])) begin
                low = middle;
                if (counts[middle] < least) least = counts[middle];
                if (counts[middle] > most) most = counts[middle];
            end else begin
                outside = middle;
            end
        end
        outside = high + 4;
        while (outside - high > 1) begin
            int middle;
            middle = (high + outside) / 2;
            if (spread_ok(least, most, counts[middle])) begin
                high = middle;
                if (counts[middle] < least) least = counts[middle];
                if (counts[middle] > most) most = counts[middle];
            end else begin
                outside = middle;
            end
        end
        centre = (low + high + 1) / 2;
        if (high - low + 1 < 6) cause_expected = 2;
        else if (low == 0 || high == 31) cause_expected = 3;
        else if (!spread_ok(least, most, counts[centre])) cause_expected = 5;
        else cause_expected = 0;
    endtask

    initial begin
        int seed;
        int trials;
        seed = 7;
        trials = 0;
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        for (int trial = 0; trial < 3000; trial++) begin
            int expected;
            int low;
            int high;
            int centre;
            int edge_low;
            int edge_high;
            int locked_count;
            int slope;

            // a ramp of unlocked codes with a plateau, a hole now and then, and noise of 0 or 1
            locked_count = 100 + $urandom(seed) % 60;
            slope = 1 + $urandom % 3;
            edge_low = $urandom % 32;
            edge_high = edge_low + $urandom % 20;
            if (edge_high > 31) edge_high = 31;
            for (int c = 0; c < 32; c++) begin
                if (c >= edge_low && c <= edge_high) begin
                    counts[c] = locked_count;
                end else begin
                    counts[c] = locked_count + slope * (c - (edge_low + edge_high) / 2);
                end
                counts[c] += $urandom % 2;
            end
            if ($urandom % 8 == 0) begin
                counts[$urandom % 32] += 5;
            end
            if ($urandom % 16 == 0) begin
                for (int c = 0; c < 32; c++) counts[c] = locked_count + $urandom % 2;
            end

            // a slow walk, where runs overlap and break in the middle
            if ($urandom % 4 == 0) begin
                int level;
                level = locked_count;
                for (int c = 0; c < 32; c++) begin
                    if (c % 4 == 0) level += $urandom % 3;
                    counts[c] = level + $urandom % 2;
                end
            end

            reference(expected, low, high, centre);
            causes[expected]++;
            windows = 0;
            @(posedge clk);
            enable <= 1'b1;
            wait (done);
            @(posedge clk);
            if (int'(cause) != expected || (expected != 1 && (int'(plateau_low) != low || int'(plateau_high) != high
                || int'(result) != centre)) || (expected == 1 && result != 5'd16) || pass != (expected == 0)
                || windows > 13) begin
                failures++;
                if (failures < 10) begin
                    $display("trial %0d: cause %0d (expected %0d), plateau %0d to %0d (expected %0d to %0d), result %0d (expected %0d), %0d windows",
                             trial, cause, expected, plateau_low, plateau_high, low, high, result, centre, windows);
                end
            end
            enable <= 1'b0;
            repeat (2) @(posedge clk);
            trials++;
        end
        $display("expected causes 0 to 5: %0d %0d %0d %0d %0d %0d", causes[0], causes[1], causes[2],
                 causes[3], causes[4], causes[5]);
        $display("trim_checks = %0d", trials);
        $display("trim_failures = %0d", failures);
        $finish;
    end
endmodule
