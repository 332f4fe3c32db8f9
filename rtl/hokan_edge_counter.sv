module hokan_edge_counter #(
    parameter int WIDTH = 17
) (
    input  logic             fb_half,
    input  logic             rst_n,
    output logic [WIDTH-1:0] rise_gray,
    output logic [WIDTH-1:0] fall_gray
);
    logic run_n;
    logic [WIDTH-1:0] rise_count;
    logic [WIDTH-1:0] fall_count;
    logic [WIDTH-1:0] rise_next;
    logic [WIDTH-1:0] fall_next;

    // fb_half stops while the dividers are held, so the reset can stay asserted here
    // until the dividers run again
    hokan_reset_sync release_sync (
        .clk       (fb_half),
        .rst_n     (rst_n),
        .rst_sync_n(run_n)
    );

    assign rise_next = rise_count + 1'b1;
    assign fall_next = fall_count + 1'b1;

    // gray codes come straight from flops, so the logic domain sees one bit change at a time
    always_ff @(posedge fb_half or negedge run_n) begin
        if (!run_n) begin
            rise_count <= '0;
            rise_gray <= '0;
        end else begin
            rise_count <= rise_next;
            rise_gray <= rise_next ^ (rise_next >> 1);
        end
    end

    always_ff @(negedge fb_half or negedge run_n) begin
        if (!run_n) begin
            fall_count <= '0;
            fall_gray <= '0;
        end else begin
            fall_count <= fall_next;
            fall_gray <= fall_next ^ (fall_next >> 1);
        end
    end
endmodule
