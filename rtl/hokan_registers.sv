module hokan_registers (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [3:0]       paddr,
    input  logic [7:0]       pwdata,
    input  logic             pwrite,
    input  logic             psel,
    input  logic             penable,
    output logic [7:0]       prdata,

    // control
    output logic             ctrl_write,
    output logic [1:0]       write_mode,
    output logic             write_start,
    output logic             auto_recal,
    output logic [3:0]       trim_log2,
    output logic [3:0]       search_log2,
    output logic             band_override_use,
    output logic [3:0]       band_override,
    output logic             offset_override_use,
    output logic [4:0]       offset_override,
    output logic [15:0][2:0] icp_table,

    // read back
    input  logic [1:0]       mode,
    input  logic [2:0]       step,
    input  logic             lock,
    input  logic             cal_fail,
    input  logic             loss_seen,
    input  logic             slip_seen,
    input  logic             vc_high,
    input  logic             vc_low,
    input  logic [3:0]       band,
    input  logic [2:0]       icp,
    input  logic [4:0]       offset,
    input  logic [4:0]       plateau_low,
    input  logic [4:0]       plateau_high,
    input  logic [15:0]      last_count,
    input  logic [2:0]       fail_cause
);
    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] WINDOW = 4'd1;
    localparam logic [3:0] BAND_OVR = 4'd2;
    localparam logic [3:0] OFFSET_OVR = 4'd3;
    localparam logic [3:0] STATUS = 4'd12;
    localparam logic [3:0] CODES = 4'd13;
    localparam logic [3:0] READ_SEL = 4'd14;
    localparam logic [3:0] READ_DATA = 4'd15;

    logic write;
    logic [2:0] read_select;
    logic [7:0] read_data;
    logic [2:0] table_index;
    logic [7:0] count_low;
    logic [7:0] count_high;

    assign write = psel && penable && pwrite;
    assign table_index = 3'(paddr - 4'd4);

    // the requested mode lives in the sequencer, which takes the write on the same edge
    assign ctrl_write = write && (paddr == CTRL);
    assign write_mode = pwdata[1:0];
    assign write_start = pwdata[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            auto_recal <= 1'b0;
            trim_log2 <= 4'd6;
            search_log2 <= 4'd8;
            band_override_use <= 1'b0;
            band_override <= '0;
            offset_override_use <= 1'b0;
            offset_override <= '0;
            for (int i = 0; i < 16; i++) begin
                icp_table[i] <= 3'd1;
            end
            read_select <= '0;
        end else if (write) begin
            case (paddr)
                CTRL: auto_recal <= pwdata[3];
                WINDOW: begin
                    trim_log2 <= pwdata[3:0];
                    search_log2 <= pwdata[7:4];
                end
                BAND_OVR: begin
                    band_override <= pwdata[3:0];
                    band_override_use <= pwdata[7];
                end
                OFFSET_OVR: begin
                    offset_override <= pwdata[4:0];
                    offset_override_use <= pwdata[7];
                end
                4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11: begin
                    icp_table[{table_index, 1'b0}] <= pwdata[2:0];
                    icp_table[{table_index, 1'b1}] <= pwdata[6:4];
                end
                READ_SEL: read_select <= pwdata[2:0];
                default: begin
                end
            endcase
        end
    end

    assign count_low = last_count[7:0];
    assign count_high = last_count[15:8];

    always_comb begin
        case (read_select)
            3'd0: read_data = {3'b000, offset};
            3'd1: read_data = {3'b000, plateau_low};
            3'd2: read_data = {3'b000, plateau_high};
            3'd3: read_data = count_low;
            3'd4: read_data = count_high;
            3'd5: read_data = {5'b00000, fail_cause};
            3'd6: read_data = {6'b000000, vc_high, vc_low};
            default: read_data = 8'h00;
        endcase
    end

    always_comb begin
        case (paddr)
            CTRL: prdata = {4'b0000, auto_recal, 1'b0, mode};
            WINDOW: prdata = {search_log2, trim_log2};
            BAND_OVR: prdata = {band_override_use, 3'b000, band_override};
            OFFSET_OVR: prdata = {offset_override_use, 2'b00, offset_override};
            4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11:
                prdata = {1'b0, icp_table[{table_index, 1'b1}], 1'b0, icp_table[{table_index, 1'b0}]};
            STATUS: prdata = {vc_high || vc_low, slip_seen, loss_seen, cal_fail, lock, step};
            CODES: prdata = {1'b0, icp, band};
            READ_SEL: prdata = {5'b00000, read_select};
            READ_DATA: prdata = read_data;
            default: prdata = 8'h00;
        endcase
    end
endmodule
