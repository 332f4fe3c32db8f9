module hokan_lock_monitor #(
    parameter int WIDTH = 17
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             close,
    input  logic             closed,
    input  logic             locked,
    input  logic             fb_level,
    input  logic             phase_err,
    input  logic             vc_high,
    input  logic             vc_low,
    input  logic [3:0]       length_log2,
    output logic             window_start,
    input  logic             window_done,
    input  logic [WIDTH-1:0] count,
    output logic             ready,
    output logic             loss,
    output logic             slip_seen
);
    localparam int CLEAN_CYCLES = 64;
    localparam int ERROR_RUN = 4;
    localparam int VCTRL_RUN = 4;
    localparam int COUNT_LIMIT = 4;
    localparam int ARM_CYCLES = 4;

    logic [2:0] arm_timer;
    logic armed;
    logic reference;
    logic [6:0] clean;
    logic [2:0] error_run;
    logic vctrl_out;
    logic [2:0] vctrl_run;
    logic vctrl_seen;
    logic busy;
    logic count_seen;
    logic slip;
    logic error_loss;
    logic count_loss;
    logic vctrl_loss;
    logic [WIDTH-1:0] target;
    logic [WIDTH-1:0] distance;

    // The reference level is taken a few cycles after the release, because the first
    // samples may still hold the level that fb_half had in reset.
    assign slip = closed && armed && (fb_level != reference);
    assign error_loss = locked && phase_err && (error_run == 3'(ERROR_RUN - 1));
    assign vctrl_out = vc_high || vc_low;
    assign vctrl_loss = locked && vctrl_out && (vctrl_run == 3'(VCTRL_RUN - 1));
    assign target = WIDTH'(1) << (5'(length_log2) + 5'd1);
    assign distance = (count > target) ? count - target : target - count;
    assign count_loss = locked && busy && window_done && (distance >= WIDTH'(COUNT_LIMIT));
    assign loss = slip || error_loss || count_loss || vctrl_loss;
    assign ready = closed && armed && !slip_seen && !count_seen && !vctrl_seen
                   && (clean == 7'(CLEAN_CYCLES));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm_timer <= '0;
            armed <= 1'b0;
            reference <= 1'b0;
            clean <= '0;
            error_run <= '0;
            vctrl_run <= '0;
            slip_seen <= 1'b0;
            count_seen <= 1'b0;
            vctrl_seen <= 1'b0;
            busy <= 1'b0;
            window_start <= 1'b0;
        end else begin
            window_start <= 1'b0;
            if (close) begin
                arm_timer <= 3'(ARM_CYCLES);
                armed <= 1'b0;
                clean <= '0;
                error_run <= '0;
                vctrl_run <= '0;
                slip_seen <= 1'b0;
                count_seen <= 1'b0;
                vctrl_seen <= 1'b0;
                busy <= 1'b0;
            end else if (!closed) begin
                armed <= 1'b0;
                clean <= '0;
                error_run <= '0;
                vctrl_run <= '0;
                busy <= 1'b0;
            end else begin
                // slips
                if (!armed) begin
                    if (arm_timer == 0) begin
                        armed <= 1'b1;
                        reference <= fb_level;
                    end else begin
                        arm_timer <= arm_timer - 1'b1;
                    end
                end else if (slip) begin
                    reference <= fb_level;
                    slip_seen <= 1'b1;
                end

                // detector flags
                if (phase_err || vctrl_out || loss) begin
                    clean <= '0;
                end else if (clean != 7'(CLEAN_CYCLES)) begin
                    clean <= clean + 1'b1;
                end
                if (!phase_err) begin
                    error_run <= '0;
                end else if (error_run != 3'(ERROR_RUN)) begin
                    error_run <= error_run + 1'b1;
                end

                // control-voltage monitor flags
                if (!vctrl_out) begin
                    vctrl_run <= '0;
                end else if (vctrl_run != 3'(VCTRL_RUN)) begin
                    vctrl_run <= vctrl_run + 1'b1;
                end

                // A flag run holds lock low until the loop closes again, as a slip does, because
                // with vctrl at the pump's rail phase_err can stay low for hundreds of cycles.
                if (vctrl_loss) begin
                    vctrl_seen <= 1'b1;
                end

                // A count this far off with no slip means the level sampling aliases, so it
                // holds lock low until the loop closes again, as a slip does.
                if (count_loss) begin
                    count_seen <= 1'b1;
                end

                // background windows while locked
                if (!locked || loss) begin
                    busy <= 1'b0;
                end else if (!busy) begin
                    window_start <= 1'b1;
                    busy <= 1'b1;
                end else if (window_done) begin
                    busy <= 1'b0;
                end
            end
        end
    end
endmodule
