`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_mash: MASH 1-1-1 modulator, 24-bit, carry-pipelined
// -------------------------------------------------------------------------------------------------

// The cascade, every value zero at steps j <= 0:
//   acc1[j] = acc1[j-1] + x        c1[j] = carry out of that sum (modulo 2^24)
//   acc2[j] = acc2[j-1] + acc1[j]  c2[j] = its carry
//   acc3[j] = acc3[j-1] + acc2[j]  c3[j] = its carry
//   y[j]    = c1[j] + (c2[j] - c2[j-1]) + (c3[j] - 2 c3[j-1] + c3[j-2])
// so y = x - (1 - z^-1)^3 e3, in -3 .. 4 with mean x.
//
// Cut each accumulator into three 8-bit segments with registered carries, and let each stage add
// the previous stage's registered sum, because one 24-bit add took 5.3 ns on the slow Liberty
// against the 3.0 ns DIVCLK (1.9 ns once cut). After the e-th edge out of reset or clear,
// y = y[e-5].

module fracn_mash (
  input  logic              clk,    // DIVCLK
  input  logic              rst_n,  // DIVCLK domain reset
  input  logic              clear,  // synchronous clear: modulator off, output 0
  input  logic [23:0]       x,      // input fraction x/2^24 (static during a run)
  output logic signed [3:0] y       // output, -3 .. 4, from a flop
);

  // Input segments of stage 1, each delayed by its segment number (x[23:16] two edges).
  logic [7:0] x1_d1;                  // x[15:8], one edge late
  logic [7:0] x2_d1, x2_d2;           // x[23:16], one and two edges late

  // Segment registers (index 0 = bits 7:0) and their carries.
  logic [7:0] a1_0, a1_1, a1_2;       // stage 1: a1_s after edge e holds bits of acc1[e-s]
  logic [7:0] a2_0, a2_1, a2_2;       // stage 2: bits of acc2[e-s-1]
  logic [7:0] a3_0, a3_1, a3_2;       // stage 3: bits of acc3[e-s-2]
  logic       k1_0, k1_1, k1_2;       // carries out of the segments; k1_2 = c1[e-2]
  logic       k2_0, k2_1, k2_2;       // k2_2 = c2[e-3]
  logic       k3_0, k3_1, k3_2;       // k3_2 = c3[e-4]

  // Segment sums: carry out and 8 sum bits of an 8-bit add with the carry from the segment below.
  logic [8:0] s1_0, s1_1, s1_2, s2_0, s2_1, s2_2, s3_0, s3_1, s3_2;
  assign s1_0 = {1'b0, a1_0} + {1'b0, x[7:0]};
  assign s1_1 = {1'b0, a1_1} + {1'b0, x1_d1} + {8'd0, k1_0};
  assign s1_2 = {1'b0, a1_2} + {1'b0, x2_d2} + {8'd0, k1_1};
  assign s2_0 = {1'b0, a2_0} + {1'b0, a1_0};   // stage 2 adds stage 1's registered segments
  assign s2_1 = {1'b0, a2_1} + {1'b0, a1_1} + {8'd0, k2_0};
  assign s2_2 = {1'b0, a2_2} + {1'b0, a1_2} + {8'd0, k2_1};
  assign s3_0 = {1'b0, a3_0} + {1'b0, a2_0};   // stage 3 adds stage 2's registered segments
  assign s3_1 = {1'b0, a3_1} + {1'b0, a2_1} + {8'd0, k3_0};
  assign s3_2 = {1'b0, a3_2} + {1'b0, a2_2} + {8'd0, k3_1};

  // Carry delay lines, so that after edge e:
  logic c1_d1, c1_d2;                 // c1[e-3], c1[e-4]
  logic c2_d1, c2_d2;                 // c2[e-4], c2[e-5]
  logic c3_d1, c3_d2;                 // c3[e-5], c3[e-6]

  // y[e-4] = c1[e-4] + c2[e-4] - c2[e-5] + c3[e-4] - 2 c3[e-5] + c3[e-6]
  logic signed [3:0] y_next;
  assign y_next = $signed({3'b000, c1_d2})
                + $signed({3'b000, c2_d1}) - $signed({3'b000, c2_d2})
                + $signed({3'b000, k3_2})  - $signed({2'b00, c3_d1, 1'b0}) + $signed({3'b000, c3_d2});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      x1_d1 <= 8'd0;
      x2_d1 <= 8'd0;
      x2_d2 <= 8'd0;
      {k1_0, a1_0} <= 9'd0;
      {k1_1, a1_1} <= 9'd0;
      {k1_2, a1_2} <= 9'd0;
      {k2_0, a2_0} <= 9'd0;
      {k2_1, a2_1} <= 9'd0;
      {k2_2, a2_2} <= 9'd0;
      {k3_0, a3_0} <= 9'd0;
      {k3_1, a3_1} <= 9'd0;
      {k3_2, a3_2} <= 9'd0;
      c1_d1 <= 1'b0;
      c1_d2 <= 1'b0;
      c2_d1 <= 1'b0;
      c2_d2 <= 1'b0;
      c3_d1 <= 1'b0;
      c3_d2 <= 1'b0;
      y     <= 4'sd0;
    end else if (clear) begin
      x1_d1 <= 8'd0;
      x2_d1 <= 8'd0;
      x2_d2 <= 8'd0;
      {k1_0, a1_0} <= 9'd0;
      {k1_1, a1_1} <= 9'd0;
      {k1_2, a1_2} <= 9'd0;
      {k2_0, a2_0} <= 9'd0;
      {k2_1, a2_1} <= 9'd0;
      {k2_2, a2_2} <= 9'd0;
      {k3_0, a3_0} <= 9'd0;
      {k3_1, a3_1} <= 9'd0;
      {k3_2, a3_2} <= 9'd0;
      c1_d1 <= 1'b0;
      c1_d2 <= 1'b0;
      c2_d1 <= 1'b0;
      c2_d2 <= 1'b0;
      c3_d1 <= 1'b0;
      c3_d2 <= 1'b0;
      y     <= 4'sd0;
    end else begin
      x1_d1 <= x[15:8];
      x2_d1 <= x[23:16];
      x2_d2 <= x2_d1;
      {k1_0, a1_0} <= s1_0;
      {k1_1, a1_1} <= s1_1;
      {k1_2, a1_2} <= s1_2;
      {k2_0, a2_0} <= s2_0;
      {k2_1, a2_1} <= s2_1;
      {k2_2, a2_2} <= s2_2;
      {k3_0, a3_0} <= s3_0;
      {k3_1, a3_1} <= s3_1;
      {k3_2, a3_2} <= s3_2;
      c1_d1 <= k1_2;
      c1_d2 <= c1_d1;
      c2_d1 <= k2_2;
      c2_d2 <= c2_d1;
      c3_d1 <= k3_2;
      c3_d2 <= c3_d1;
      y     <= y_next;
    end
  end

endmodule
