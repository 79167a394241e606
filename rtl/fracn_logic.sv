`timescale 1ns/1ps
// fracn_logic: the logic of the fractional-N synthesizer that acts during the loop's run
// (architecture sections 2 and 7). The top of rtl/ for now.
//
// Two clock domains, each with its own reset synchroniser (asynchronous assert, synchronous
// release: the domain runs from the third rising edge after rst_n rises; the REFCLK outputs
// take the presets on that edge, and c and p move from the fourth DIVCLK edge, fracn_ptr):
//   REFCLK  the register block's presets out to the analog blocks: band<8:0>, icp<3:0>,
//           bleed<1:0>, hold, en, wsel, each from a flop.
//   DIVCLK  modulator (fracn_mash), pointer and mode select (fracn_ptr): c<5:0> and p<2:0>,
//           each from a flop; at edge m, c = C[m+2] and p = P[m+1] (Block interfaces, "Division timing").
//
// Settings into the DIVCLK domain: STATIC DURING THE RUN for now. The DIVCLK domain registers N,
// F and mode straight from the preset ports on every DIVCLK edge, in reset too, so they must be
// stable from before rst_n rises to the end of the run (they pass this register and the
// decode register of fracn_ptr on the two edges of the synchroniser's release). A change while
// running may be taken half old, half new on one edge. (Crossing without synchronisers is safe
// only because the values never change while sampled.) When the APB register block lands, the
// toggle-and-hold handshake (section 7) replaces the register marked [SETTINGS CROSSING] below:
// the REFCLK side holds the word and toggles a request, the DIVCLK side takes the word two flops
// after the toggle and toggles the acknowledge back.
//
// Places left for later parts are marked [LATER]: the APB register block (it replaces the
// preset ports), the start-up sequencer, band search (it counts DIVCLK against 256 REFCLK
// cycles), lock and loss-of-lock detection on pe_ok, and drift tracking on vc_hi / vc_lo. Their
// inputs (pe_ok, vc_hi, vc_lo) cross into REFCLK through two flops when they arrive.

module fracn_logic (
  input  logic        refclk,           // 125 MHz reference, through the IP's input buffer
  input  logic        divclk,           // divider output (CMOS copy of DIV): 125 MHz locked, <= 333 MHz in band search
  input  logic        rst_n,            // asynchronous reset, active low

  // Preset registers (ports for now) [LATER: the APB register block]
  input  logic [4:0]  preset_n,         // N, 16 .. 25
  input  logic [23:0] preset_f,         // F: N.F = N + F/2^24
  input  logic        preset_fallback,  // 0: phase-switched (default), 1: pulse-swallow fallback
  input  logic [8:0]  preset_band,      // band DAC code: [8:4] coarse, [3:0] fine
  input  logic [3:0]  preset_icp,       // pump current code (80 + 11.33 code uA)
  input  logic [1:0]  preset_bleed,     // pump bleed code
  input  logic        preset_hold,      // 1: vctrl tied to vmid
  input  logic        preset_en,        // 1: regulator on
  input  logic        preset_wsel,      // detector lock window: 0 phase-switched, 1 fallback

  // To the divider (DIVCLK domain)
  output logic [5:0]  c,                // count C, loaded by the counters at each reload
  output logic [2:0]  p,                // phase pointer P, taken by the CML select register
  // To the analog blocks (REFCLK domain)
  output logic [8:0]  band,
  output logic [3:0]  icp,
  output logic [1:0]  bleed,
  output logic        hold,
  output logic        en,
  output logic        wsel
);

  // Values held in reset: the safe state of a power-up, with the band search's starting code.
  localparam logic [8:0] BAND_RESET  = 9'b10000_1000;  // coarse 16 of 0..31, fine 8 of 0..15: mid-range
  localparam logic [3:0] ICP_RESET   = 4'd5;           // 136.7 uA, the first-cut 135 uA (section 4)
  localparam logic [1:0] BLEED_RESET = 2'd0;           // no bleed
  localparam logic       HOLD_RESET  = 1'b1;           // vctrl held at vmid until released
  localparam logic       EN_RESET    = 1'b0;           // regulator off in reset
  localparam logic       WSEL_RESET  = 1'b0;           // phase-switched window

  // ------------------------------------------------------------------ REFCLK domain
  logic rstr_n;
  fracn_rst_sync u_rst_ref (.clk(refclk), .rst_n(rst_n), .rst_dom_n(rstr_n));

  // [LATER] sequencer, band search, lock detection and drift tracking drive these registers
  // (band from the search and tracking, icp from the table by band, hold and en from the
  // sequencer); for now they follow the presets.
  always_ff @(posedge refclk or negedge rstr_n) begin
    if (!rstr_n) begin
      band  <= BAND_RESET;
      icp   <= ICP_RESET;
      bleed <= BLEED_RESET;
      hold  <= HOLD_RESET;
      en    <= EN_RESET;
      wsel  <= WSEL_RESET;
    end else begin
      band  <= preset_band;
      icp   <= preset_icp;
      bleed <= preset_bleed;
      hold  <= preset_hold;
      en    <= preset_en;
      wsel  <= preset_wsel;
    end
  end

  // ------------------------------------------------------------------ DIVCLK domain
  logic rstd_n;
  fracn_rst_sync u_rst_div (.clk(divclk), .rst_n(rst_n), .rst_dom_n(rstd_n));

  // [SETTINGS CROSSING] static settings, sampled on every DIVCLK edge (no reset: they are data,
  // loaded while the domain is still in reset, so the run starts with them).
  logic [4:0]  set_n;
  logic [23:0] set_f;
  logic        set_fallback;
  always_ff @(posedge divclk) begin
    set_n        <= preset_n;
    set_f        <= preset_f;
    set_fallback <= preset_fallback;
  end

  logic [23:0]       mash_x;
  logic signed [3:0] mash_y;

  fracn_mash u_mash (
    .clk   (divclk),
    .rst_n (rstd_n),
    .x     (mash_x),
    .y     (mash_y)
  );

  fracn_ptr u_ptr (
    .clk      (divclk),
    .rst_n    (rstd_n),
    .n_int    (set_n),
    .f_frac   (set_f),
    .fallback (set_fallback),
    .x        (mash_x),
    .y        (mash_y),
    .c        (c),
    .p        (p)
  );

endmodule
