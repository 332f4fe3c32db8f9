module hokan_ctrl (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       fb_half,
    input  logic       phase_err,
    input  logic       vc_high,
    input  logic       vc_low,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    input  logic       pwrite,
    input  logic       psel,
    input  logic       penable,
    output logic [7:0] prdata,
    output logic       pd_n,
    output logic       preset,
    output logic       div_rst,
    output logic [3:0] band,
    output logic [4:0] offset,
    output logic [2:0] icp,
    output logic       lock,
    output logic       cal_fail
);
    localparam int COUNT_WIDTH = 17;

    logic reset_n;
    logic [COUNT_WIDTH-1:0] rise_gray;
    logic [COUNT_WIDTH-1:0] fall_gray;
    logic fb_level;
    logic vc_high_sync;
    logic vc_low_sync;

    logic ctrl_write;
    logic [1:0] write_mode;
    logic write_start;
    logic auto_recal;
    logic [3:0] trim_log2;
    logic [3:0] search_log2;
    logic [3:0] search_length;
    logic [3:0] entry_trim_log2;
    logic [3:0] entry_search_log2;
    logic band_override_use;
    logic [3:0] band_override;
    logic offset_override_use;
    logic [4:0] offset_override;
    logic [15:0][2:0] icp_table;

    logic [1:0] mode;
    logic [2:0] step;
    logic loss_seen;
    logic slip_seen;
    logic [2:0] fail_cause;

    logic window_clear;
    logic window_start;
    logic window_settle;
    logic [3:0] window_log2;
    logic window_done;
    logic [COUNT_WIDTH-1:0] window_count;
    logic [15:0] last_count;

    logic trim_enable;
    logic trim_window_start;
    logic [4:0] trim_code;
    logic trim_done;
    logic trim_pass;
    logic [2:0] trim_cause;
    logic [4:0] trim_result;
    logic [4:0] plateau_low;
    logic [4:0] plateau_high;

    logic search_enable;
    logic search_window_start;
    logic [3:0] search_window_log2;
    logic [3:0] search_band;
    logic search_done;
    logic search_pass;
    logic [3:0] search_result;

    logic close;
    logic closed;
    logic locked;
    logic monitor_window_start;
    logic lock_ready;
    logic loss;

    hokan_reset_sync logic_reset (
        .clk       (clk_logic),
        .rst_n     (rst_n),
        .rst_sync_n(reset_n)
    );

    // fb/2 domain
    hokan_edge_counter #(.WIDTH(COUNT_WIDTH)) edge_counter (
        .fb_half  (fb_half),
        .rst_n    (rst_n),
        .rise_gray(rise_gray),
        .fall_gray(fall_gray)
    );

    // fb/2 level for slips; in lock every logic edge sits 2.5 ns from every fb/2 edge
    hokan_sync #(.WIDTH(1)) level_sync (
        .clk  (clk_logic),
        .rst_n(reset_n),
        .d    (fb_half),
        .q    (fb_level)
    );

    // control-voltage monitor flags, asynchronous to every clock here
    hokan_sync #(.WIDTH(2)) vctrl_sync (
        .clk  (clk_logic),
        .rst_n(reset_n),
        .d    ({vc_high, vc_low}),
        .q    ({vc_high_sync, vc_low_sync})
    );

    hokan_registers registers (
        .clk                (clk_logic),
        .rst_n              (reset_n),
        .paddr              (paddr),
        .pwdata             (pwdata),
        .pwrite             (pwrite),
        .psel               (psel),
        .penable            (penable),
        .prdata             (prdata),
        .ctrl_write         (ctrl_write),
        .write_mode         (write_mode),
        .write_start        (write_start),
        .auto_recal         (auto_recal),
        .trim_log2          (trim_log2),
        .search_log2        (search_log2),
        .band_override_use  (band_override_use),
        .band_override      (band_override),
        .offset_override_use(offset_override_use),
        .offset_override    (offset_override),
        .icp_table          (icp_table),
        .mode               (mode),
        .step               (step),
        .lock               (lock),
        .cal_fail           (cal_fail),
        .loss_seen          (loss_seen),
        .slip_seen          (slip_seen),
        .vc_high            (vc_high_sync),
        .vc_low             (vc_low_sync),
        .band               (band),
        .icp                (icp),
        .offset             (offset),
        .plateau_low        (plateau_low),
        .plateau_high       (plateau_high),
        .last_count         (last_count),
        .fail_cause         (fail_cause)
    );

    // The search halves its window for the first two steps, so it needs at least 2 cycles.
    // WINDOW writes take effect at the next mode entry, so no window changes length or
    // target while it is open.
    assign search_length = (entry_search_log2 == 4'd0) ? 4'd1 : entry_search_log2;

    // one window at a time: trim, search and the locked background check never overlap
    assign window_clear = !(trim_enable || search_enable || locked);
    assign window_start = trim_window_start || search_window_start || monitor_window_start;
    assign window_settle = trim_enable || search_enable;
    assign window_log2 = trim_enable ? entry_trim_log2 : (search_enable ? search_window_log2 : search_length);

    hokan_window #(.WIDTH(COUNT_WIDTH)) window (
        .clk        (clk_logic),
        .rst_n      (reset_n),
        .rise_gray  (rise_gray),
        .fall_gray  (fall_gray),
        .clear      (window_clear),
        .start      (window_start),
        .settle     (window_settle),
        .length_log2(window_log2),
        .done       (window_done),
        .count      (window_count),
        .last_count (last_count)
    );

    hokan_trim #(.WIDTH(COUNT_WIDTH)) trim (
        .clk         (clk_logic),
        .rst_n       (reset_n),
        .enable      (trim_enable),
        .window_start(trim_window_start),
        .window_done (window_done),
        .count       (window_count),
        .code        (trim_code),
        .done        (trim_done),
        .pass        (trim_pass),
        .cause       (trim_cause),
        .result      (trim_result),
        .plateau_low (plateau_low),
        .plateau_high(plateau_high)
    );

    hokan_band_search #(.WIDTH(COUNT_WIDTH)) band_search (
        .clk         (clk_logic),
        .rst_n       (reset_n),
        .enable      (search_enable),
        .length_log2 (search_length),
        .window_start(search_window_start),
        .window_log2 (search_window_log2),
        .window_done (window_done),
        .count       (window_count),
        .band        (search_band),
        .done        (search_done),
        .pass        (search_pass),
        .result      (search_result)
    );

    hokan_lock_monitor #(.WIDTH(COUNT_WIDTH)) lock_monitor (
        .clk         (clk_logic),
        .rst_n       (reset_n),
        .close       (close),
        .closed      (closed),
        .locked      (locked),
        .fb_level    (fb_level),
        .phase_err   (phase_err),
        .vc_high     (vc_high_sync),
        .vc_low      (vc_low_sync),
        .length_log2 (search_length),
        .window_start(monitor_window_start),
        .window_done (window_done),
        .count       (window_count),
        .ready       (lock_ready),
        .loss        (loss),
        .slip_seen   (slip_seen)
    );

    hokan_sequencer sequencer (
        .clk                (clk_logic),
        .rst_n              (reset_n),
        .ctrl_write         (ctrl_write),
        .write_mode         (write_mode),
        .write_start        (write_start),
        .auto_recal         (auto_recal),
        .trim_log2          (trim_log2),
        .search_log2        (search_log2),
        .band_override_use  (band_override_use),
        .band_override      (band_override),
        .offset_override_use(offset_override_use),
        .offset_override    (offset_override),
        .icp_table          (icp_table),
        .trim_enable        (trim_enable),
        .trim_done          (trim_done),
        .trim_pass          (trim_pass),
        .trim_cause         (trim_cause),
        .trim_code          (trim_code),
        .trim_result        (trim_result),
        .search_enable      (search_enable),
        .search_done        (search_done),
        .search_pass        (search_pass),
        .search_band        (search_band),
        .search_result      (search_result),
        .close              (close),
        .closed             (closed),
        .locked             (locked),
        .lock_ready         (lock_ready),
        .loss               (loss),
        .entry_trim_log2    (entry_trim_log2),
        .entry_search_log2  (entry_search_log2),
        .mode               (mode),
        .step               (step),
        .loss_seen          (loss_seen),
        .fail_cause         (fail_cause),
        .pd_n               (pd_n),
        .preset             (preset),
        .div_rst            (div_rst),
        .band               (band),
        .offset             (offset),
        .icp                (icp),
        .lock               (lock),
        .cal_fail           (cal_fail)
    );
endmodule
