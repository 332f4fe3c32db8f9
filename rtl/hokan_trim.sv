module hokan_trim #(
    parameter int WIDTH = 17
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    output logic             window_start,
    input  logic             window_done,
    input  logic [WIDTH-1:0] count,
    output logic [4:0]       code,
    output logic             done,
    output logic             pass,
    output logic [2:0]       cause,
    output logic [4:0]       result,
    output logic [4:0]       plateau_low,
    output logic [4:0]       plateau_high
);
    localparam logic [2:0] NO_PLATEAU = 3'd1;
    localparam logic [2:0] NARROW = 3'd2;
    localparam logic [2:0] AT_END = 3'd3;
    localparam logic [2:0] CONFIRM_OFF = 3'd5;

    typedef enum logic [2:0] {
        IDLE,
        COARSE,
        PLATEAU,
        LOW_EDGE,
        HIGH_EDGE,
        CHECK,
        CONFIRM,
        FINISHED
    } state_t;

    state_t state;
    logic waiting;
    logic [2:0] index;

    // coarse runs
    logic [WIDTH-1:0] previous;
    logic [WIDTH-1:0] run_least;
    logic [WIDTH-1:0] run_most;
    logic [2:0] run_first;
    logic [WIDTH-1:0] run_first_count;
    logic [2:0] tail_first;
    logic [WIDTH-1:0] best_least;
    logic [WIDTH-1:0] best_most;
    logic [2:0] best_first;
    logic [2:0] best_last;
    logic [1:0] best_rise;
    logic [3:0] best_distance;
    logic best_found;

    logic [WIDTH-1:0] next_least;
    logic [WIDTH-1:0] next_most;
    logic [2:0] next_first;
    logic [2:0] next_tail;
    logic [WIDTH-1:0] next_first_count;
    logic [1:0] next_rise;
    logic [3:0] next_distance;
    logic [3:0] best_span;
    logic [3:0] next_span;
    logic better;

    // plateau edges and the counts inside it
    logic [4:0] low;
    logic [4:0] high;
    logic [5:0] outside;
    logic [WIDTH-1:0] least;
    logic [WIDTH-1:0] most;
    logic joins;
    logic [4:0] centre;
    logic [5:0] width;

    // distance of a run's middle from code 16, in half steps of four codes
    function automatic logic [3:0] from_centre(input logic [2:0] first, input logic [2:0] last);
        logic [3:0] sum;
        sum = 4'(first) + 4'(last);
        return (sum > 4'd8) ? sum - 4'd8 : 4'd8 - sum;
    endfunction

    function automatic logic within_one(input logic [WIDTH-1:0] bottom, input logic [WIDTH-1:0] top,
                                        input logic [WIDTH-1:0] value);
        logic [WIDTH-1:0] highest;
        logic [WIDTH-1:0] lowest;
        highest = (value > top) ? value : top;
        lowest = (value < bottom) ? value : bottom;
        return (highest - lowest) <= WIDTH'(1);
    endfunction

    // A count that breaks the run starts a new one from the trailing codes of equal count
    // when it lies one count from them, so the longest run ending at each code is kept.
    always_comb begin
        next_first = run_first;
        next_least = (count < run_least) ? count : run_least;
        next_most = (count > run_most) ? count : run_most;
        next_tail = (count == previous) ? tail_first : index;
        next_first_count = run_first_count;
        if (index == 3'd0) begin
            next_first = 3'd0;
            next_least = count;
            next_most = count;
            next_tail = 3'd0;
            next_first_count = count;
        end else if (!within_one(run_least, run_most, count)) begin
            if (count == previous + 1'b1 || previous == count + 1'b1) begin
                next_first = tail_first;
                next_least = (count < previous) ? count : previous;
                next_most = (count > previous) ? count : previous;
                next_first_count = previous;
            end else begin
                next_first = index;
                next_least = count;
                next_most = count;
                next_first_count = count;
            end
            next_tail = index;
        end

        // Of two runs of equal length, the one whose count rises less across it wins, then the
        // one nearer code 16, then the lower. Two unlocked codes can read one count apart, but
        // only rising along the bank's slope, while a locked run reads -1, 0 or +1.
        next_rise = (count > next_first_count) ? 2'd2 : ((count == next_first_count) ? 2'd1 : 2'd0);
        next_distance = from_centre(next_first, index);
        next_span = 4'(index - next_first);
        best_span = 4'(best_last - best_first);
        better = (index != next_first)
                 && (!best_found || next_span > best_span
                     || (next_span == best_span
                         && (next_rise < best_rise || (next_rise == best_rise && next_distance < best_distance))));
    end

    assign joins = within_one(least, most, count);
    assign centre = 5'((6'(low) + 6'(high) + 6'd1) >> 1);
    assign width = 6'(high) - 6'(low) + 6'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            waiting <= 1'b0;
            index <= '0;
            previous <= '0;
            run_least <= '0;
            run_most <= '0;
            run_first <= '0;
            run_first_count <= '0;
            tail_first <= '0;
            best_least <= '0;
            best_most <= '0;
            best_first <= '0;
            best_last <= '0;
            best_rise <= '0;
            best_distance <= '0;
            best_found <= 1'b0;
            low <= '0;
            high <= '0;
            outside <= '0;
            least <= '0;
            most <= '0;
            code <= 5'd16;
            window_start <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            cause <= '0;
            result <= 5'd16;
            plateau_low <= '0;
            plateau_high <= '0;
        end else begin
            window_start <= 1'b0;
            done <= 1'b0;
            if (!enable) begin
                state <= IDLE;
                waiting <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        code <= 5'd16;
                        index <= '0;
                        best_found <= 1'b0;
                        pass <= 1'b0;
                        cause <= '0;
                        plateau_low <= '0;
                        plateau_high <= '0;
                        state <= COARSE;
                    end

                    // every fourth code
                    COARSE: begin
                        if (!waiting) begin
                            code <= {index, 2'b00};
                            window_start <= 1'b1;
                            waiting <= 1'b1;
                        end else if (window_done) begin
                            waiting <= 1'b0;
                            previous <= count;
                            run_first <= next_first;
                            run_first_count <= next_first_count;
                            run_least <= next_least;
                            run_most <= next_most;
                            tail_first <= next_tail;
                            if (better) begin
                                best_found <= 1'b1;
                                best_first <= next_first;
                                best_last <= index;
                                best_rise <= next_rise;
                                best_distance <= next_distance;
                                best_least <= next_least;
                                best_most <= next_most;
                            end
                            index <= index + 1'b1;
                            if (index == 3'd7) begin
                                state <= PLATEAU;
                            end
                        end
                    end

                    PLATEAU: begin
                        if (!best_found) begin
                            cause <= NO_PLATEAU;
                            result <= 5'd16;
                            state <= FINISHED;
                            done <= 1'b1;
                        end else begin
                            low <= {best_first, 2'b00};
                            high <= {best_last, 2'b00};
                            outside <= (best_first == 3'd0) ? 6'd0 : {1'b0, best_first, 2'b00} - 6'd4;
                            least <= best_least;
                            most <= best_most;
                            state <= LOW_EDGE;
                        end
                    end

                    LOW_EDGE: begin
                        if (!waiting) begin
                            if (low == 5'd0 || 6'(low) - outside <= 6'd1) begin
                                outside <= 6'(high) + 6'd4;
                                state <= HIGH_EDGE;
                            end else begin
                                code <= 5'((6'(low) + outside) >> 1);
                                window_start <= 1'b1;
                                waiting <= 1'b1;
                            end
                        end else if (window_done) begin
                            waiting <= 1'b0;
                            if (joins) begin
                                low <= code;
                                least <= (count < least) ? count : least;
                                most <= (count > most) ? count : most;
                            end else begin
                                outside <= 6'(code);
                            end
                        end
                    end

                    HIGH_EDGE: begin
                        if (!waiting) begin
                            if (outside - 6'(high) <= 6'd1) begin
                                state <= CHECK;
                            end else begin
                                code <= 5'((6'(high) + outside) >> 1);
                                window_start <= 1'b1;
                                waiting <= 1'b1;
                            end
                        end else if (window_done) begin
                            waiting <= 1'b0;
                            if (joins) begin
                                high <= code;
                                least <= (count < least) ? count : least;
                                most <= (count > most) ? count : most;
                            end else begin
                                outside <= 6'(code);
                            end
                        end
                    end

                    CHECK: begin
                        plateau_low <= low;
                        plateau_high <= high;
                        result <= centre;
                        if (width < 6'd6) begin
                            cause <= NARROW;
                            state <= FINISHED;
                            done <= 1'b1;
                        end else if (low == 5'd0 || high == 5'd31) begin
                            cause <= AT_END;
                            state <= FINISHED;
                            done <= 1'b1;
                        end else begin
                            state <= CONFIRM;
                        end
                    end

                    // one more window at the centre
                    CONFIRM: begin
                        if (!waiting) begin
                            code <= centre;
                            window_start <= 1'b1;
                            waiting <= 1'b1;
                        end else if (window_done) begin
                            waiting <= 1'b0;
                            pass <= joins;
                            cause <= joins ? 3'd0 : CONFIRM_OFF;
                            state <= FINISHED;
                            done <= 1'b1;
                        end
                    end

                    FINISHED: begin
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end
endmodule
