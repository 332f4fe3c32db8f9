module hokan_sequencer (
    input  logic             clk,
    input  logic             rst_n,

    // host
    input  logic             ctrl_write,
    input  logic [1:0]       write_mode,
    input  logic             write_start,
    input  logic             auto_recal,
    input  logic [3:0]       trim_log2,
    input  logic [3:0]       search_log2,
    input  logic             band_override_use,
    input  logic [3:0]       band_override,
    input  logic             offset_override_use,
    input  logic [4:0]       offset_override,
    input  logic [15:0][2:0] icp_table,

    // trim and band search
    output logic             trim_enable,
    input  logic             trim_done,
    input  logic             trim_pass,
    input  logic [2:0]       trim_cause,
    input  logic [4:0]       trim_code,
    input  logic [4:0]       trim_result,
    output logic             search_enable,
    input  logic             search_done,
    input  logic             search_pass,
    input  logic [3:0]       search_band,
    input  logic [3:0]       search_result,

    // lock
    output logic             close,
    output logic             closed,
    output logic             locked,
    input  logic             lock_ready,
    input  logic             loss,

    // window lengths, taken at each mode entry
    output logic [3:0]       entry_trim_log2,
    output logic [3:0]       entry_search_log2,

    // state
    output logic [1:0]       mode,
    output logic [2:0]       step,
    output logic             loss_seen,
    output logic [2:0]       fail_cause,

    // analog controls
    output logic             pd_n,
    output logic             preset,
    output logic             div_rst,
    output logic [3:0]       band,
    output logic [4:0]       offset,
    output logic [2:0]       icp,
    output logic             lock,
    output logic             cal_fail
);
    localparam logic [1:0] POWER_DOWN = 2'd0;
    localparam logic [1:0] CALIBRATE = 2'd1;
    localparam logic [1:0] LOCKED_MODE = 2'd2;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] PRESET = 3'd1;
    localparam logic [2:0] TRIM = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] CLOSE = 3'd4;
    localparam logic [2:0] SETTLE = 3'd5;
    localparam logic [2:0] LOCKED = 3'd6;
    localparam logic [2:0] FAILED = 3'd7;

    localparam logic [2:0] BAND_OUT_OF_RANGE = 3'd4;
    localparam logic [2:0] NO_LOCK = 3'd6;

    // 32 cycles is 0.33 us at a 97.5 MHz logic clock
    localparam int PRESET_CYCLES = 32;
    localparam int CLOSE_CYCLES = 4;
    // the pump's replica loop slews pgate on its compensation capacitors from where
    // power-down left it, and balances 0.75 us after pd_n at slow; 256 cycles is 2.5 us
    // at 102.5 MHz, so the loop never closes sooner after pd_n rises
    localparam int POWER_UP_CYCLES = 256;
    // 5.3 us at 97.5 MHz, against about 1.3 us for the slowest healthy lock
    localparam int LOCK_TIMEOUT_CYCLES = 512;

    logic [5:0] timer;
    logic [7:0] powered;
    logic pump_ready;
    logic [9:0] lock_timer;
    logic calibrating;
    logic [3:0] stored_band;
    logic [4:0] stored_offset;
    logic mode_write;
    logic recalibrate;
    logic enter;
    logic [1:0] enter_mode;
    logic [3:0] enter_band;
    logic [4:0] enter_offset;

    // The mode field holds what the host asked for and the hardware never changes it, so a
    // write of the same mode without start only changes auto_recal.
    assign mode_write = ctrl_write && (write_mode != mode || write_start);
    // A loss in step 5 of a calibration leaves it to lock or time out, so that auto_recal
    // cannot restart a calibration that never locks again and again.
    assign recalibrate = loss && auto_recal && !calibrating && (mode == CALIBRATE || mode == LOCKED_MODE);
    assign enter = mode_write || recalibrate;
    assign enter_mode = mode_write ? write_mode : CALIBRATE;

    assign enter_band = (enter_mode == CALIBRATE) ? 4'd8 : stored_band;
    assign enter_offset = (enter_mode == CALIBRATE) ? 5'd16 : stored_offset;

    // the edge that lets go of preset comes POWER_UP_CYCLES or more after pd_n's
    assign pump_ready = (powered == 8'(POWER_UP_CYCLES - 1));

    assign trim_enable = (step == TRIM);
    assign search_enable = (step == SEARCH);
    assign closed = (step == SETTLE) || (step == LOCKED);
    assign locked = (step == LOCKED);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= POWER_DOWN;
            step <= IDLE;
            timer <= '0;
            powered <= '0;
            lock_timer <= '0;
            calibrating <= 1'b0;
            entry_trim_log2 <= 4'd6;
            entry_search_log2 <= 4'd8;
            stored_band <= 4'd8;
            stored_offset <= 5'd16;
            loss_seen <= 1'b0;
            fail_cause <= '0;
            close <= 1'b0;
            pd_n <= 1'b0;
            preset <= 1'b1;
            div_rst <= 1'b1;
            band <= 4'd8;
            offset <= 5'd16;
            icp <= 3'd1;
            lock <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            close <= 1'b0;

            // logic cycles since pd_n rose, held at the count that readies the close
            if (!pd_n) begin
                powered <= '0;
            end else if (!pump_ready) begin
                powered <= powered + 1'b1;
            end

            // mode entry, from the host or from a loss of lock with auto_recal; every code
            // takes a whole value here, so an abort leaves no half-searched code
            if (enter) begin
                if (mode_write) begin
                    mode <= write_mode;
                end
                calibrating <= (enter_mode == CALIBRATE);
                entry_trim_log2 <= trim_log2;
                entry_search_log2 <= search_log2;
                loss_seen <= !mode_write;
                cal_fail <= 1'b0;
                fail_cause <= '0;
                lock <= 1'b0;
                preset <= 1'b1;
                div_rst <= 1'b1;
                if (enter_mode == POWER_DOWN) begin
                    step <= IDLE;
                    pd_n <= 1'b0;
                    band <= stored_band;
                    offset <= stored_offset;
                end else begin
                    step <= PRESET;
                    timer <= 6'(PRESET_CYCLES - 1);
                    pd_n <= 1'b1;
                    band <= enter_band;
                    offset <= enter_offset;
                end
            end else begin
                case (step)
                    PRESET: begin
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else if (!calibrating || (offset_override_use && band_override_use)) begin
                            if (calibrating) begin
                                band <= band_override;
                                offset <= offset_override;
                            end
                            step <= CLOSE;
                            timer <= 6'(CLOSE_CYCLES - 1);
                        end else begin
                            div_rst <= 1'b0;
                            if (offset_override_use) begin
                                offset <= offset_override;
                                step <= SEARCH;
                            end else begin
                                step <= TRIM;
                            end
                        end
                    end

                    TRIM: begin
                        offset <= trim_code;
                        if (trim_done) begin
                            offset <= trim_result;
                            if (!trim_pass) begin
                                step <= FAILED;
                                cal_fail <= 1'b1;
                                fail_cause <= trim_cause;
                                div_rst <= 1'b1;
                            end else if (band_override_use) begin
                                band <= band_override;
                                step <= CLOSE;
                                timer <= 6'(CLOSE_CYCLES - 1);
                                div_rst <= 1'b1;
                            end else begin
                                step <= SEARCH;
                            end
                        end
                    end

                    SEARCH: begin
                        band <= search_band;
                        if (search_done) begin
                            band <= search_result;
                            div_rst <= 1'b1;
                            if (search_pass) begin
                                step <= CLOSE;
                                timer <= 6'(CLOSE_CYCLES - 1);
                            end else begin
                                step <= FAILED;
                                cal_fail <= 1'b1;
                                fail_cause <= BAND_OUT_OF_RANGE;
                            end
                        end
                    end

                    // icp from the band, then preset and div_rst released on one edge, no
                    // sooner than POWER_UP_CYCLES after pd_n rose
                    CLOSE: begin
                        icp <= icp_table[band];
                        lock_timer <= 10'(LOCK_TIMEOUT_CYCLES - 1);
                        if (calibrating) begin
                            stored_band <= band;
                            stored_offset <= offset;
                        end
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else if (pump_ready) begin
                            preset <= 1'b0;
                            div_rst <= 1'b0;
                            close <= 1'b1;
                            step <= SETTLE;
                        end
                    end

                    // only a calibration times out; a hold on stored codes keeps trying
                    SETTLE: begin
                        if (lock_timer != 0) begin
                            lock_timer <= lock_timer - 1'b1;
                        end
                        if (loss) begin
                            loss_seen <= 1'b1;
                        end else if (lock_ready) begin
                            step <= LOCKED;
                            lock <= 1'b1;
                            calibrating <= 1'b0;
                        end
                        if (calibrating && lock_timer == 0 && !lock_ready) begin
                            step <= FAILED;
                            cal_fail <= 1'b1;
                            fail_cause <= NO_LOCK;
                            preset <= 1'b1;
                            div_rst <= 1'b1;
                            calibrating <= 1'b0;
                        end
                    end

                    LOCKED: begin
                        if (loss) begin
                            loss_seen <= 1'b1;
                            lock <= 1'b0;
                            step <= SETTLE;
                        end
                    end

                    default: begin
                    end
                endcase
            end
        end
    end
endmodule
