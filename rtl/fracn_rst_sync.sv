`timescale 1ns/1ps
// fracn_rst_sync: reset of one clock domain of the fracn logic (architecture section 7).
//
// rst_n asserts the domain's reset at once (asynchronously, no clock needed) and releases it on
// the second rising clock edge after rst_n rises: two flops, so that a release close to an edge
// settles in the first flop and the domain's flops all leave reset on the same edge. Every flop
// of the domain takes rst_dom_n as its asynchronous reset.
//
// Release timing, as the tests and the loop decks count it: if rst_n rises between two edges,
// the domain's logic runs from the third rising edge after that (edge 1 of the domain).

module fracn_rst_sync (
  input  logic clk,
  input  logic rst_n,      // from the pad or the deck: asynchronous, active low
  output logic rst_dom_n   // the domain's reset: asserted with rst_n, released on clk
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
