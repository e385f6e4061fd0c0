// Digital part of Sawquell: registers on pclk, sequencer, band search and lock detector
// on the reference clock, and the modulator on the divider output. Settings reach the
// reference domain as quasi-static shadow values behind a synchronised enable, and the
// status returns through a handshake. The modulator sees the ratio only while it is out
// of reset, and the ratio changes only while the sequencer holds it in reset.
module sawquell_logic (
    input  logic        ref_clk,
    input  logic        fdiv,
    input  logic        rst_n,

    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        en,
    output logic        pre,
    output logic [5:0]  band,
    output logic [3:0]  p,

    output logic        count_en,
    input  logic [5:0]  count_q,
    input  logic        count_carry,

    input  logic        mon_hi,
    input  logic        mon_lo,
    input  logic        up_wide,
    input  logic        dn_wide,

    output logic        locked,
    output logic        cal_fail
);

    localparam int StatusWidth = 1 + 1 + 1 + 6 + 4 + 4 + 16;

    logic        ref_rst_n;
    logic        mash_rst_n;

    logic        setting_enable;
    logic        setting_override;
    logic [5:0]  setting_band;
    logic [28:0] setting_ratio;
    logic        enable;

    logic [28:0] ratio;
    logic        hold;
    logic        search_start;
    logic        search_abort;
    logic        search_done;
    logic [5:0]  search_band;
    logic [15:0] search_count;
    logic        lock_clear;
    logic        lock_detected;
    logic        cal_done;
    logic [3:0]  state;
    logic [3:0]  steps;

    logic [StatusWidth-1:0] status_ref;
    logic [StatusWidth-1:0] status_apb;
    logic        status_locked;
    logic        status_cal_done;
    logic        status_cal_fail;
    logic [5:0]  status_band;
    logic [3:0]  status_state;
    logic [3:0]  status_steps;
    logic [15:0] status_count;

    // Reference reset, released on the clock
    sawquell_sync reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));

    // Registers
    sawquell_regs regs (
        .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .enable(setting_enable), .override(setting_override), .override_band(setting_band),
        .ratio(setting_ratio),
        .locked(status_locked), .cal_done(status_cal_done), .cal_fail(status_cal_fail),
        .band(status_band), .state(status_state), .steps(status_steps), .count(status_count)
    );

    // Settings into the reference domain
    // Only enable is synchronised. The shadow settings change only on the write that
    // raises enable and are read two reference cycles after it, so they are a false path.
    sawquell_sync enable_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(setting_enable), .q(enable));

    // Sequencer
    sawquell_seq seq (
        .ref_clk(ref_clk), .rst_n(ref_rst_n),
        .enable(enable), .override(setting_override), .override_band(setting_band),
        .ratio_setting(setting_ratio), .ratio(ratio),
        .search_start(search_start), .search_abort(search_abort), .search_done(search_done),
        .search_band(search_band),
        .lock_clear(lock_clear), .lock_detected(lock_detected),
        .mon_hi(mon_hi), .mon_lo(mon_lo),
        .en(en), .pre(pre), .hold(hold), .band(band), .locked(locked),
        .cal_done(cal_done), .cal_fail(cal_fail), .state(state), .steps(steps)
    );

    // Band search
    sawquell_band_search band_search (
        .ref_clk(ref_clk), .rst_n(ref_rst_n),
        .start(search_start), .abort(search_abort), .ratio(ratio), .done(search_done),
        .band(search_band), .count(search_count),
        .count_en(count_en), .count_q(count_q), .count_carry(count_carry)
    );

    // Lock detector
    sawquell_lock_detect lock_detect (
        .ref_clk(ref_clk), .rst_n(ref_rst_n), .clear(lock_clear),
        .up_wide(up_wide), .dn_wide(dn_wide), .locked(lock_detected)
    );

    // Status into the pclk domain
    assign status_ref = {locked, cal_done, cal_fail, band, state, steps, search_count};

    sawquell_bus_sync #(.Width(StatusWidth)) status_sync (
        .source_clk(ref_clk), .source_rst_n(ref_rst_n), .source_data(status_ref),
        .destination_clk(pclk), .destination_rst_n(presetn), .destination_data(status_apb)
    );

    assign {status_locked, status_cal_done, status_cal_fail, status_band, status_state,
            status_steps, status_count} = status_apb;

    // Modulator
    // Hold puts the modulator in reset at once and lets it go two fdiv edges after it
    // falls, so p is 0 (modulus 16) while the MMD is held and starts cleanly on fdiv.
    sawquell_sync mash_reset_sync (
        .clk(fdiv), .rst_n(rst_n && !hold), .d(1'b1), .q(mash_rst_n)
    );

    sawquell_mash111 mash (.clk(fdiv), .rst_n(mash_rst_n), .ratio(ratio), .p(p));

endmodule
