module hokan_band_search #(
    parameter int WIDTH = 17
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic [3:0]       length_log2,
    output logic             window_start,
    output logic [3:0]       window_log2,
    input  logic             window_done,
    input  logic [WIDTH-1:0] count,
    output logic [3:0]       band,
    output logic             done,
    output logic             pass,
    output logic [3:0]       result
);
    typedef enum logic [2:0] {
        IDLE,
        STEPS,
        RECOUNT,
        DECIDE,
        FINISHED
    } state_t;

    state_t state;
    logic waiting;
    logic [1:0] bit_index;
    logic [3:0] kept;
    logic half;
    logic [WIDTH:0] scaled;
    logic [WIDTH:0] target;

    // counts of the bracketing bands, scaled to the full window
    logic [WIDTH:0] below;
    logic [WIDTH:0] above;
    logic [WIDTH:0] previous;

    logic signed [WIDTH+2:0] target_signed;
    logic signed [WIDTH+2:0] below_signed;
    logic signed [WIDTH+2:0] above_signed;
    logic signed [WIDTH+2:0] previous_signed;
    logic [3:0] choice;
    logic out_of_range;

    assign half = (state == STEPS) && bit_index[1];
    assign window_log2 = half ? length_log2 - 1'b1 : length_log2;
    assign scaled = half ? {count, 1'b0} : {1'b0, count};
    assign target = (WIDTH + 1)'(1) << (5'(length_log2) + 5'd1);

    assign target_signed = (WIDTH + 3)'(target);
    assign below_signed = (WIDTH + 3)'(below);
    assign above_signed = (WIDTH + 3)'(above);
    assign previous_signed = (WIDTH + 3)'(previous);

    // nearer of the bracketing bands, or the end band and its distance in band steps
    always_comb begin
        choice = kept;
        out_of_range = 1'b0;
        if (kept == 4'd15) begin
            out_of_range = 2 * (target_signed - below_signed) > below_signed - previous_signed;
        end else if (kept == 4'd0 && below > target) begin
            out_of_range = 2 * (below_signed - target_signed) > above_signed - below_signed;
        end else if (target_signed - below_signed > above_signed - target_signed) begin
            choice = kept + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            waiting <= 1'b0;
            bit_index <= '0;
            kept <= '0;
            below <= '0;
            above <= '0;
            previous <= '0;
            band <= 4'd8;
            window_start <= 1'b0;
            done <= 1'b0;
            pass <= 1'b0;
            result <= 4'd8;
        end else begin
            window_start <= 1'b0;
            done <= 1'b0;
            if (!enable) begin
                state <= IDLE;
                waiting <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        band <= 4'd8;
                        bit_index <= 2'd3;
                        kept <= '0;
                        below <= '0;
                        above <= '0;
                        previous <= '0;
                        pass <= 1'b0;
                        state <= STEPS;
                    end

                    // binary search, bits 3 and 2 at half the window
                    STEPS: begin
                        if (!waiting) begin
                            band <= kept | (4'd1 << bit_index);
                            window_start <= 1'b1;
                            waiting <= 1'b1;
                        end else if (window_done) begin
                            waiting <= 1'b0;
                            if (scaled <= target) begin
                                kept <= band;
                                previous <= below;
                                below <= scaled;
                            end else begin
                                above <= scaled;
                            end
                            bit_index <= bit_index - 1'b1;
                            if (bit_index == 2'd0 && scaled > target && kept[1:0] == 2'd0) begin
                                state <= RECOUNT;
                            end else if (bit_index == 2'd0) begin
                                state <= DECIDE;
                            end
                        end
                    end

                    // A kept band of 0, 4, 8 or 12 has no count or only a doubled half-window
                    // count, which can err by 2 and pick the farther band, so it is counted on W.
                    RECOUNT: begin
                        if (!waiting) begin
                            band <= kept;
                            window_start <= 1'b1;
                            waiting <= 1'b1;
                        end else if (window_done) begin
                            waiting <= 1'b0;
                            below <= scaled;
                            state <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        result <= choice;
                        band <= choice;
                        pass <= !out_of_range;
                        done <= 1'b1;
                        state <= FINISHED;
                    end

                    FINISHED: begin
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end
endmodule
