`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_rst_sync: reset of one clock domain
// -------------------------------------------------------------------------------------------------

// Assert at once, release on the second rising edge after rst_n rises, so that every flop of the
// domain leaves reset on the same edge.
module fracn_rst_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_dom_n
);

  logic meta_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta_n    <= 1'b0;
      rst_dom_n <= 1'b0;
    end else begin
      meta_n    <= 1'b1;
      rst_dom_n <= meta_n;
    end
  end

endmodule
