// the top level alone, without the parts it instantiates
module hokan_ctrl (
    input  logic       clk_logic,
    input  logic       rst_n,
    output logic       lock
);
    logic reset_n;

    hokan_reset_sync logic_reset (
        .clk       (clk_logic),
        .rst_n     (rst_n),
        .rst_sync_n(reset_n)
    );

    assign lock = !reset_n;
endmodule
