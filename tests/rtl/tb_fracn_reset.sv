`timescale 1ns/1ps
// tb_fracn_reset: reset test of fracn_logic in Icarus (asynchronous assert, synchronous release
// in each domain), failing on any unknown output.
//
// Presets N.F = 25.6 (N = 25, F = 10066330) phase-switched, and codes that differ from the reset
// values in every bit (band 0x0f7, icp 10, bleed 3, hold 0, en 1, wsel 1), so that each output
// bit shows whether it holds its reset value or its preset.
//
// Checks (each passes or fails once):
//   known_at_0      rst_n unknown at power-up and low from 0.1 ns, no clock: every output known and
//                   at its reset value at 1 ns (a flop's asynchronous reset acts on the falling
//                   edge of rst_n; held low from time 0 with no edge, the flops take their reset
//                   values only at their first clock edge)
//   reset_clocked   both clocks running in reset for ten REFCLK cycles: outputs stay there
//   release_ref     rst_n rises between REFCLK edges: the REFCLK outputs hold their reset values on
//                   the first two edges after it and take the presets on the third
//   release_div     c and p hold C_RESET and 0 on the first three DIVCLK edges after rst_n rises;
//                   on the fourth (output edge 1) c = C[3] = 25, p = P[2] = 0; then c = 26, p = 4
//                   (section 2's sequence at 25.6: Nr = 26, k = -4)
//   async_assert    rst_n falls 0.3 ns after a DIVCLK edge with both clocks running: 0.1 ns later,
//                   before any clock edge, every output is at its reset value
//   divclk_stopped  released with DIVCLK stopped: the REFCLK outputs take the presets, c and p
//                   stay at their reset values and known; DIVCLK restarted, c and p start on its
//                   fourth edge as after any release
//   no_unknown      every output is sampled every 0.25 ns from 0.5 ns to the end: no X or Z
// Prints "reset_unknowns = N" (samples with an unknown output bit) and "rtl_reset: P passed,
// F failed"; ends with $fatal (exit code 1) if any check failed.

module tb_fracn_reset;

  localparam real T_DIV = 3.0;    // ns: DIVCLK at the band-search rate (R3)
  localparam real T_REF = 8.0;    // ns: REFCLK

  // Reset values of rtl/fracn_logic.sv and rtl/fracn_ptr.sv
  localparam logic [5:0] C_RESET     = 6'd20;
  localparam logic [8:0] BAND_RESET  = 9'h108;
  localparam logic [3:0] ICP_RESET   = 4'd5;
  localparam logic [1:0] BLEED_RESET = 2'd0;
  localparam logic [2:0] HEW_RESET   = 3'b100;   // hold, en, wsel

  logic        refclk = 1'b0, divclk = 1'b0;
  logic        rst_n;            // unknown at power-up, asserted at 0.1 ns (an edge the flops see)
  bit          run_ref = 1'b0, run_div = 1'b0;
  logic [4:0]  preset_n        = 5'd25;
  logic [23:0] preset_f        = 24'd10066330;
  logic        preset_fallback = 1'b0;
  logic [8:0]  preset_band     = 9'h0f7;
  logic [3:0]  preset_icp      = 4'd10;
  logic [1:0]  preset_bleed    = 2'd3;
  logic        preset_hold     = 1'b0;
  logic        preset_en       = 1'b1;
  logic        preset_wsel     = 1'b1;
  wire  [5:0]  c;
  wire  [2:0]  p;
  wire  [8:0]  band;
  wire  [3:0]  icp;
  wire  [1:0]  bleed;
  wire         hold, en, wsel;

  fracn_logic dut (
    .refclk, .divclk, .rst_n,
    .preset_n, .preset_f, .preset_fallback, .preset_band, .preset_icp, .preset_bleed,
    .preset_hold, .preset_en, .preset_wsel,
    .c, .p, .band, .icp, .bleed, .hold, .en, .wsel
  );

  // Clocks that can be stopped (low while stopped).
  always begin
    #(T_REF / 2.0);
    if (run_ref) refclk = ~refclk; else refclk = 1'b0;
  end
  always begin
    #(T_DIV / 2.0);
    if (run_div) divclk = ~divclk; else divclk = 1'b0;
  end

  // ---------------------------------------------------------------- bookkeeping
  int n_pass = 0, n_fail = 0, unknowns = 0;

  task automatic verdict(input string name, input int errors);
    if (errors == 0) begin
      n_pass++;
      $display("rtl_reset: %s passes", name);
    end else begin
      n_fail++;
      $display("rtl_reset: %s FAILS (%0d errors)", name, errors);
    end
  endtask

  function automatic bit ref_at_reset();
    return band === BAND_RESET && icp === ICP_RESET && bleed === BLEED_RESET && {hold, en, wsel} === HEW_RESET;
  endfunction

  function automatic bit ref_at_preset();
    return band === preset_band && icp === preset_icp && bleed === preset_bleed
           && {hold, en, wsel} === {preset_hold, preset_en, preset_wsel};
  endfunction

  function automatic bit div_at_reset();
    return c === C_RESET && p === 3'd0;
  endfunction

  // no_unknown: sample every 0.25 ns from 0.5 ns on.
  bit monitor_on = 1'b0;
  initial begin
    #0.5 monitor_on = 1'b1;
    forever begin
      if (monitor_on && (^{c, p, band, icp, bleed, hold, en, wsel}) === 1'bx) begin
        if (unknowns < 5) $display("    unknown output at %.2f ns: c=%b p=%b band=%b icp=%b bleed=%b hold=%b en=%b wsel=%b",
                                   $realtime, c, p, band, icp, bleed, hold, en, wsel);
        unknowns++;
      end
      #0.25;
    end
  end

  // ---------------------------------------------------------------- the sequence of tests
  initial begin
    int err;

    // known_at_0: reset asserted at 0.1 ns, no clock.
    #0.1 rst_n = 1'b0;
    #0.9;
    err = 0;
    if (!ref_at_reset() || !div_at_reset()) err++;
    verdict("known_at_0", err);

    // reset_clocked: both clocks run in reset.
    run_ref = 1'b1;
    run_div = 1'b1;
    err = 0;
    repeat (10) begin
      @(posedge refclk);
      #0.5;
      if (!ref_at_reset() || !div_at_reset()) err++;
    end
    verdict("reset_clocked", err);

    // release between edges of both clocks: 1 ns after a REFCLK rising edge (DIVCLK edges are at
    // multiples of 1.5 ns, REFCLK's at multiples of 4 ns plus 4: t = 4k + 1 is off both).
    @(posedge refclk);
    #1.0 rst_n = 1'b1;
    fork
      begin : ref_side
        int e;
        e = 0;
        for (int i = 1; i <= 3; i++) begin
          @(posedge refclk);
          #0.5;
          if (i < 3 && !ref_at_reset()) e++;
          if (i == 3 && !ref_at_preset()) e++;
        end
        verdict("release_ref", e);
      end
      begin : div_side
        int e;
        e = 0;
        for (int i = 1; i <= 5; i++) begin
          @(posedge divclk);
          #0.5;
          if (i <= 3 && !div_at_reset()) e++;
          if (i == 4 && !(c === 6'd25 && p === 3'd0)) e++;
          if (i == 5 && !(c === 6'd26 && p === 3'd4)) e++;
        end
        verdict("release_div", e);
      end
    join

    // async_assert: run a while, then assert reset 0.3 ns after a DIVCLK edge.
    repeat (20) @(posedge divclk);
    #0.3 rst_n = 1'b0;
    #0.1;
    err = 0;
    if (!ref_at_reset() || !div_at_reset()) err++;
    verdict("async_assert", err);

    // divclk_stopped: stop DIVCLK in reset, release, run REFCLK only.
    run_div = 1'b0;
    repeat (3) @(posedge refclk);
    #1.0 rst_n = 1'b1;
    err = 0;
    repeat (6) begin
      @(posedge refclk);
      #0.5;
      if (!div_at_reset()) err++;
    end
    if (!ref_at_preset()) err++;
    // DIVCLK restarts: its domain was released on no edge yet, so c and p start on its 4th edge.
    #0.3 run_div = 1'b1;
    for (int i = 1; i <= 5; i++) begin
      @(posedge divclk);
      #0.5;
      if (i <= 3 && !div_at_reset()) err++;
      if (i == 4 && !(c === 6'd25 && p === 3'd0)) err++;
      if (i == 5 && !(c === 6'd26 && p === 3'd4)) err++;
    end
    verdict("divclk_stopped", err);

    #10;
    verdict("no_unknown", unknowns);
    $display("reset_unknowns = %0d", unknowns);
    $display("rtl_reset: %0d passed, %0d failed", n_pass, n_fail);
    if (n_fail != 0) $fatal(1, "rtl_reset: %0d checks failed", n_fail);
    $finish;
  end

endmodule
