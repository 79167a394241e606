`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_logic: synthesizer logic top, REFCLK and DIVCLK domains
// -------------------------------------------------------------------------------------------------

module fracn_logic (
  input  logic        refclk,
  input  logic        divclk,
  input  logic        rst_n,

  // APB, REFCLK domain
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // analog status, asynchronous
  input  logic        pe_ok,
  input  logic        vc_hi,
  input  logic        vc_lo,

  // divider, DIVCLK domain
  output logic [5:0]  c,
  output logic [2:0]  p,

  // analog controls, REFCLK domain
  output logic [8:0]  band,
  output logic [3:0]  icp,
  output logic [1:0]  bleed,
  output logic        hold,
  output logic        en,
  output logic        wsel,

  // status
  output logic        lock,
  output logic        lol,
  output logic        cal_err
);

  // ---------------------------------------------------------------------------------- resets
  logic rstr_n;
  logic rstd_n;

  fracn_rst_sync u_rst_ref (.clk(refclk), .rst_n(rst_n), .rst_dom_n(rstr_n));
  fracn_rst_sync u_rst_div (.clk(divclk), .rst_n(rst_n), .rst_dom_n(rstd_n));

  // ---------------------------------------------------------------------------------- registers
  logic        ctrl_start, ctrl_fallback, ctrl_manual, ctrl_track;
  logic [4:0]  nf_n;
  logic [23:0] nf_f;
  logic [8:0]  band_manual;
  logic [15:0] settle_cycles;
  logic [3:0]  pump_icp;
  logic [1:0]  pump_bleed;
  logic        pump_manual;
  logic        lol_sticky;
  logic [3:0]  seq_state;
  logic        seq_lock, seq_lol_event, seq_cal_err;
  logic        watchdog_event, watchdog_flag;

  fracn_apb u_apb (
    .clk           (refclk),
    .rst_n         (rstr_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .pslverr       (pslverr),
    .ctrl_start    (ctrl_start),
    .ctrl_fallback (ctrl_fallback),
    .ctrl_manual   (ctrl_manual),
    .ctrl_track    (ctrl_track),
    .nf_n          (nf_n),
    .nf_f          (nf_f),
    .band_manual   (band_manual),
    .settle_cycles (settle_cycles),
    .pump_icp      (pump_icp),
    .pump_bleed    (pump_bleed),
    .pump_manual   (pump_manual),
    .lock          (seq_lock),
    .lol_event     (seq_lol_event),
    .cal_err       (seq_cal_err),
    .state         (seq_state),
    .band          (band),
    .lol_sticky    (lol_sticky)
  );

  // ---------------------------------------------------------------------------------- analog inputs
  logic pe_ok_sync, vc_hi_sync, vc_lo_sync;

  fracn_sync #(.WIDTH(3)) u_sync_analog (
    .clk   (refclk),
    .rst_n (rstr_n),
    .d     ({pe_ok, vc_hi, vc_lo}),
    .q     ({pe_ok_sync, vc_hi_sync, vc_lo_sync})
  );

  // ---------------------------------------------------------------------------------- DIVCLK count
  logic [9:0] divclk_count;

  fracn_divcount u_divcount (
    .divclk   (divclk),
    .divrst_n (rstd_n),
    .refclk   (refclk),
    .refrst_n (rstr_n),
    .count    (divclk_count)
  );

  // ---------------------------------------------------------------------------------- sequencer
  logic search;

  fracn_seq u_seq (
    .clk            (refclk),
    .rst_n          (rstr_n),
    .start          (ctrl_start),
    .manual         (ctrl_manual),
    .track          (ctrl_track),
    .nf             ({nf_n, nf_f}),
    .band_manual    (band_manual),
    .settle_cycles  (settle_cycles),
    .divclk_count   (divclk_count),
    .pe_ok          (pe_ok_sync),
    .vc_hi          (vc_hi_sync),
    .vc_lo          (vc_lo_sync),
    .watchdog_event (watchdog_event),
    .band           (band),
    .hold           (hold),
    .en             (en),
    .search         (search),
    .lock           (seq_lock),
    .lol_event      (seq_lol_event),
    .cal_err        (seq_cal_err),
    .state          (seq_state)
  );

  // ---------------------------------------------------------------------------------- pump and window
  fracn_pump u_pump (
    .clk         (refclk),
    .rst_n       (rstr_n),
    .nf_n        (nf_n),
    .nf_round    (nf_f[23]),
    .fallback    (ctrl_fallback),
    .pump_manual (pump_manual),
    .pump_icp    (pump_icp),
    .pump_bleed  (pump_bleed),
    .icp         (icp),
    .bleed       (bleed),
    .wsel        (wsel)
  );

  // ---------------------------------------------------------------------------------- settings to DIVCLK
  logic [30:0] settings;
  logic        set_search, set_fallback;
  logic [4:0]  set_n;
  logic [23:0] set_f;

  fracn_handshake #(
    .WIDTH (31),
    .RESET ({1'b1, 1'b0, 5'd20, 24'd0})
  ) u_handshake (
    .refclk   (refclk),
    .refrst_n (rstr_n),
    .word     ({search, ctrl_fallback, nf_n, nf_f}),
    .divclk   (divclk),
    .divrst_n (rstd_n),
    .settings (settings)
  );

  assign {set_search, set_fallback, set_n, set_f} = settings;

  // ---------------------------------------------------------------------------------- REFCLK watchdog
  fracn_watchdog u_watchdog (
    .refclk   (refclk),
    .refrst_n (rstr_n),
    .lock     (seq_lock),
    .event_o  (watchdog_event),
    .divclk   (divclk),
    .divrst_n (rstd_n),
    .flag     (watchdog_flag)
  );

  // ---------------------------------------------------------------------------------- modulator and pointer
  logic [23:0]       mash_x;
  logic signed [3:0] mash_y;

  fracn_mash u_mash (
    .clk   (divclk),
    .rst_n (rstd_n),
    .clear (set_search),
    .x     (mash_x),
    .y     (mash_y)
  );

  fracn_ptr u_ptr (
    .clk      (divclk),
    .rst_n    (rstd_n),
    .search   (set_search),
    .n_int    (set_n),
    .f_frac   (set_f),
    .fallback (set_fallback),
    .x        (mash_x),
    .y        (mash_y),
    .c        (c),
    .p        (p)
  );

  // ---------------------------------------------------------------------------------- status
  // Gate lock and raise lol from the DIVCLK watchdog directly, because a lost reference also
  // stops the REFCLK flops that would clear them.
  assign lock    = seq_lock & ~watchdog_flag;
  assign lol     = lol_sticky | watchdog_flag;
  assign cal_err = seq_cal_err;

endmodule
