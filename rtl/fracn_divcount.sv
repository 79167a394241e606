`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_divcount: free DIVCLK edge count, read in REFCLK
// -------------------------------------------------------------------------------------------------

// Cross the count in Gray code so that a sample taken while it moves is off by one at most.
module fracn_divcount (
  input  logic       divclk,
  input  logic       divrst_n,
  input  logic       refclk,
  input  logic       refrst_n,
  output logic [9:0] count
);

  // ---------------------------------------------------------------------------------- DIVCLK side
  logic [9:0] binary;
  logic [9:0] gray;

  always_ff @(posedge divclk or negedge divrst_n) begin
    if (!divrst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 10'd1;
      gray   <= binary ^ (binary >> 1);
    end
  end

  // ---------------------------------------------------------------------------------- REFCLK side
  logic [9:0] gray_ref;

  fracn_sync #(.WIDTH(10)) u_sync_gray (.clk(refclk), .rst_n(refrst_n), .d(gray), .q(gray_ref));

  always_ff @(posedge refclk or negedge refrst_n) begin
    if (!refrst_n) begin
      count <= '0;
    end else begin
      for (int i = 9; i >= 0; i--) count[i] <= ^(gray_ref >> i);
    end
  end

endmodule
