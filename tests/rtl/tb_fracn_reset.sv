`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// tb_fracn_reset: reset of fracn_logic in Icarus, no unknown output
// -------------------------------------------------------------------------------------------------

module tb_fracn_reset;

  localparam real T_DIV = 3.0;    // band-search DIVCLK rate, ns
  localparam real T_REF = 8.0;

  // ---------------------------------------------------------------------------------- reset values
  localparam logic [5:0] C_RESET     = 6'd26;
  localparam logic [8:0] BAND_RESET  = 9'h108;
  localparam logic [3:0] ICP_RESET   = 4'd5;
  localparam logic [1:0] BLEED_RESET = 2'd0;
  localparam logic [5:0] FLAGS_RESET = 6'b100_000;   // hold en wsel lock lol cal_err

  // ---------------------------------------------------------------------------------- device
  logic        refclk = 1'b0, divclk = 1'b0;
  logic        rst_n;
  bit          run_ref = 1'b0, run_div = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h10;
  logic [31:0] pwdata = '0;
  logic        pe_ok = 1'b0, vc_hi = 1'b0, vc_lo = 1'b0;
  wire  [31:0] prdata;
  wire         pready, pslverr;
  wire  [5:0]  c;
  wire  [2:0]  p;
  wire  [8:0]  band;
  wire  [3:0]  icp;
  wire  [1:0]  bleed;
  wire         hold, en, wsel, lock, lol, cal_err;

  fracn_logic dut (
    .refclk, .divclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .pslverr, .pe_ok, .vc_hi, .vc_lo, .c, .p, .band, .icp, .bleed, .hold, .en, .wsel, .lock,
    .lol, .cal_err
  );

  // Clocks low while stopped
  always begin
    #(T_REF / 2.0);
    if (run_ref) refclk = ~refclk; else refclk = 1'b0;
  end

  always begin
    #(T_DIV / 2.0);
    if (run_div) divclk = ~divclk; else divclk = 1'b0;
  end

  // ---------------------------------------------------------------------------------- bookkeeping
  int passed = 0, failed = 0, unknowns = 0;

  task automatic verdict(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("rtl_reset: %s passes", name);
    end else begin
      failed++;
      $display("rtl_reset: %s FAILS", name);
    end
  endtask

  function automatic bit ref_at_reset();
    return band === BAND_RESET && icp === ICP_RESET && bleed === BLEED_RESET
           && {hold, en, wsel, lock, lol, cal_err} === FLAGS_RESET;
  endfunction

  function automatic bit div_at_reset();
    return c === C_RESET && p === 3'd0;
  endfunction

  function automatic bit all_known();
    return (^{c, p, band, icp, bleed, hold, en, wsel, lock, lol, cal_err, prdata, pready, pslverr}) !== 1'bx;
  endfunction

  task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
    @(negedge refclk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value;
    @(negedge refclk);
    penable = 1'b1;
    @(negedge refclk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = 8'h10;
  endtask

  // Sample every output each 0.25 ns from 0.5 ns on
  initial begin
    #0.5;
    forever begin
      if (!all_known()) begin
        if (unknowns < 5) $display("    unknown output at %.2f ns: c=%b p=%b band=%b icp=%b bleed=%b flags=%b",
                                   $realtime, c, p, band, icp, bleed, {hold, en, wsel, lock, lol, cal_err});
        unknowns++;
      end
      #0.25;
    end
  end

  // ---------------------------------------------------------------------------------- sequence
  initial begin
    bit ok;

    // asserted at 0.1 ns, no clock
    #0.1 rst_n = 1'b0;
    #0.9;
    verdict("known_at_0", ref_at_reset() && div_at_reset() && all_known());

    // both clocks in reset
    run_ref = 1'b1;
    run_div = 1'b1;
    ok = 1'b1;
    repeat (10) begin
      @(posedge refclk) #1;
      ok &= ref_at_reset() && div_at_reset();
    end
    verdict("reset_clocked", ok);

    // release between edges, then start
    @(posedge refclk) #3 rst_n = 1'b1;
    repeat (6) @(posedge refclk);
    apb_write(8'h00, 32'h9);
    repeat (4) @(posedge refclk);
    #1;
    verdict("release_start", en === 1'b1 && hold === 1'b1 && lock === 1'b0 && all_known());

    // asserted between edges, seen before any edge
    @(posedge divclk) #0.3 rst_n = 1'b0;
    #0.1;
    verdict("async_assert", ref_at_reset() && div_at_reset());

    // release with DIVCLK stopped, then restart it
    run_div = 1'b0;
    #20;
    @(posedge refclk) #3 rst_n = 1'b1;
    repeat (10) @(posedge refclk);
    ok = div_at_reset() && all_known() && pready === 1'b1 && pslverr === 1'b0;
    run_div = 1'b1;
    repeat (10) @(posedge divclk);
    #0.5;
    verdict("divclk_stopped", ok && c === C_RESET && p === 3'd0 && all_known());

    #50;
    verdict("no_unknown", unknowns == 0);
    $display("reset_unknowns = %0d", unknowns);
    $display("rtl_reset: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "rtl_reset: %0d checks failed", failed);
    $finish;
  end

endmodule
