module hokan_window #(
    parameter int WIDTH = 17,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] rise_gray,
    input  logic [WIDTH-1:0] fall_gray,
    input  logic             clear,
    input  logic             start,
    input  logic             settle,
    input  logic [3:0]       length_log2,
    output logic             done,
    output logic [WIDTH-1:0] count,
    output logic [15:0]      last_count
);
    typedef enum logic [1:0] {
        IDLE,
        SETTLING,
        OPEN
    } state_t;

    state_t state;
    logic [WIDTH-1:0] rise_sync;
    logic [WIDTH-1:0] fall_sync;
    logic [WIDTH-1:0] rise_binary;
    logic [WIDTH-1:0] fall_binary;
    logic [WIDTH-1:0] total;
    logic [WIDTH-1:0] opening;
    logic [15:0] remaining;
    logic [15:0] length_last;
    logic [WIDTH-1:0] difference;

    // count crossing
    hokan_sync #(.WIDTH(WIDTH)) rise_crossing (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (rise_gray),
        .q    (rise_sync)
    );

    hokan_sync #(.WIDTH(WIDTH)) fall_crossing (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (fall_gray),
        .q    (fall_sync)
    );

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] binary;
        binary[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) begin
            binary[i] = binary[i+1] ^ gray[i];
        end
        return binary;
    endfunction

    assign rise_binary = to_binary(rise_sync);
    assign fall_binary = to_binary(fall_sync);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total <= '0;
        end else begin
            total <= rise_binary + fall_binary;
        end
    end

    // window timer
    assign length_last = 16'((17'd1 << length_log2) - 17'd1);
    assign difference = total - opening;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            remaining <= '0;
            opening <= '0;
            done <= 1'b0;
            count <= '0;
            last_count <= '0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            if (settle) begin
                                remaining <= 16'(SETTLE_CYCLES - 1);
                                state <= SETTLING;
                            end else begin
                                opening <= total;
                                remaining <= length_last;
                                state <= OPEN;
                            end
                        end
                    end
                    SETTLING: begin
                        if (remaining == 0) begin
                            opening <= total;
                            remaining <= length_last;
                            state <= OPEN;
                        end else begin
                            remaining <= remaining - 1'b1;
                        end
                    end
                    OPEN: begin
                        if (remaining == 0) begin
                            count <= difference;
                            last_count <= (difference > WIDTH'(16'hffff)) ? 16'hffff : difference[15:0];
                            done <= 1'b1;
                            state <= IDLE;
                        end else begin
                            remaining <= remaining - 1'b1;
                        end
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end
endmodule
