`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// tb_fracn_pump: pump table by band, registering and override
// -------------------------------------------------------------------------------------------------

module tb_fracn_pump;

  localparam real T_REF = 8.0;

  // ---------------------------------------------------------------------------------- device
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [8:0] band = 9'h108;
  logic       fallback = 1'b0;
  logic       pump_manual = 1'b0;
  logic [3:0] pump_icp = 4'd0;
  logic [1:0] pump_bleed = 2'd0;
  wire  [3:0] icp;
  wire  [1:0] bleed;
  wire        wsel;

  fracn_pump dut (
    .clk, .rst_n, .band, .fallback, .pump_manual, .pump_icp, .pump_bleed, .icp, .bleed, .wsel
  );

  always #(T_REF / 2.0) clk = ~clk;

  // ---------------------------------------------------------------------------------- bookkeeping
  int passed = 0, failed = 0;

  task automatic verdict(input string name, input bit ok);
    if (ok) begin
      passed++;
      $display("rtl_pump: %s passes", name);
    end else begin
      failed++;
      $display("rtl_pump: %s FAILS", name);
    end
  endtask

  // ---------------------------------------------------------------------------------- checks
  logic [3:0] code_of [512];
  bit         ok;
  logic [3:0] previous;

  initial begin
    // asynchronous reset with an edge
    #1 rst_n = 1'b0;
    #1;
    verdict("reset", icp === 4'd5 && bleed === 2'd0 && wsel === 1'b0);
    @(negedge clk) rst_n = 1'b1;

    // every band code, read one cycle after it is set
    for (int code = 0; code < 512; code++) begin
      @(negedge clk) band = 9'(code);
      @(negedge clk) code_of[code] = icp;
    end

    // Steps of one code at most between neighbours, so that a drift step moves Icp by one LSB
    ok = code_of[0] === 4'd0 && code_of[511] === 4'd13;
    for (int code = 1; code < 512; code++)
      ok &= (^code_of[code]) !== 1'bx && code_of[code] >= code_of[code - 1]
            && code_of[code] - code_of[code - 1] <= 4'd1;
    verdict("monotone_in_band", ok);

    // mid fine code of the band near 2.6 GHz gives the first cut's 135 uA
    verdict("first_cut_point", code_of[9'h0a8] === 4'd5);

    // registered: a band step reaches icp at the next edge, not before
    @(negedge clk) band = 9'd260;
    @(negedge clk) previous = icp;
    band = 9'd261;
    #1;
    ok = icp === previous;
    @(posedge clk) #0.1;
    verdict("registered", ok && previous === 4'd7 && icp === 4'd8);

    // override, then back to the table
    @(negedge clk) {pump_manual, pump_icp, pump_bleed} = {1'b1, 4'd15, 2'd3};
    @(negedge clk);
    ok = icp === 4'd15 && bleed === 2'd3;
    pump_manual = 1'b0;
    @(negedge clk);
    verdict("manual_override", ok && icp === 4'd8 && bleed === 2'd2);

    // fallback drops the bleed and selects the wide window
    fallback = 1'b1;
    @(negedge clk);
    verdict("fallback", bleed === 2'd0 && wsel === 1'b1 && icp === 4'd8);

    $display("rtl_pump: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "rtl_pump: %0d checks failed", failed);
    $finish;
  end

endmodule
