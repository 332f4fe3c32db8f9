`timescale 1ps / 1ps

// toy plant, not the model plant
module directed_plant (
    input  logic       pd_n,
    input  logic       preset,
    input  logic       div_rst,
    input  logic [3:0] band,
    input  logic [4:0] offset,
    output logic       clk_logic,
    output logic       fb_half,
    output logic       phase_err,
    output logic       vc_high,
    output logic       vc_low
);
    real reference_mhz = 200.0;
    real band_low_ghz = 5.95;
    real band_step_ghz = 0.058;
    real tank_error = 0.0;
    real lock_half_range = 0.021;
    int hole_code = -1;
    int settle_cycles = 150;
    bit reach_short = 1'b0;
    bit polarity = 1'b1;
    bit double_rate = 1'b0;
    int error_cycles = 0;
    bit vctrl_high = 1'b0;
    bit vctrl_low = 1'b0;
    int high_cycles = 0;

    int closed_cycles;

    function automatic real vco_ghz();
        return band_low_ghz + band * band_step_ghz;
    endfunction

    function automatic real ilfd_ghz();
        real half;
        real free;
        half = vco_ghz() / 2.0;
        free = half * (1.0 + tank_error + 0.005 * (int'(offset) - 16));
        if (int'(offset) == hole_code) begin
            return free * 1.03;
        end
        if ((half - free) <= lock_half_range * half && (free - half) <= lock_half_range * half) begin
            return half;
        end
        return free;
    endfunction

    function automatic real open_half_ps();
        real fb_half_ghz;
        fb_half_ghz = ilfd_ghz() / 32.0;
        if (!preset && reach_short) begin
            fb_half_ghz = reference_mhz * 1e-3 / 2.0 * 0.997;
        end
        return 500.0 / fb_half_ghz;
    endfunction

    initial clk_logic = 1'b0;
    always #(1e6 / reference_mhz) clk_logic = !clk_logic;

    initial fb_half = 1'b0;
    always begin
        if (div_rst || !pd_n) begin
            fb_half = 1'b0;
            @(div_rst or pd_n);
        end else if (!preset && !reach_short) begin
            @(posedge clk_logic);
            if (!div_rst && !preset && double_rate) begin
                // twice the rate, low at every logic edge, so only the count sees it
                #(0.25e6 / reference_mhz) fb_half = 1'b1;
                #(0.5e6 / reference_mhz) fb_half = 1'b0;
                #(0.5e6 / reference_mhz) fb_half = 1'b1;
                #(0.5e6 / reference_mhz) fb_half = 1'b0;
            end else if (!div_rst && !preset) begin
                #(0.5e6 / reference_mhz) fb_half = polarity;
                #(1e6 / reference_mhz) fb_half = !polarity;
            end
        end else begin
            #(open_half_ps()) fb_half = !fb_half;
        end
    end

    always @(posedge clk_logic) begin
        if (preset || div_rst) begin
            closed_cycles <= 0;
        end else begin
            closed_cycles <= closed_cycles + 1;
        end
    end

    always @(posedge clk_logic) begin
        if (error_cycles > 0) begin
            error_cycles <= error_cycles - 1;
        end
        if (high_cycles > 0) begin
            high_cycles <= high_cycles - 1;
        end
    end

    assign phase_err = !preset && !div_rst &&
                       (closed_cycles < settle_cycles || reach_short || error_cycles > 0);

    // set by the bench in any step, preset included; the monitor is off in power-down
    assign vc_high = pd_n && (vctrl_high || high_cycles > 0);
    assign vc_low = pd_n && vctrl_low;
endmodule
