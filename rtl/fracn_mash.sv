`timescale 1ns/1ps
// fracn_mash: MASH 1-1-1 delta-sigma modulator with 24-bit accumulators, on DIVCLK
// (architecture section 2; the thesis "A Delta-Sigma Fractional-N frequency synthesizer",
// chapter 3, section 3.5.2 "Delta-Sigma phase selection block", drives its phase selector with a
// MASH 1-1-1 of this kind).
//
// x is an unsigned fraction x/2^24 in [0, 1); y is an integer in [-3, 4] whose mean is x.
// The cascade it computes, step by step (every value zero at steps j <= 0):
//
//   acc1[j] = acc1[j-1] + x        c1[j] = carry out of that sum (modulo 2^24)
//   acc2[j] = acc2[j-1] + acc1[j]  c2[j] = its carry
//   acc3[j] = acc3[j-1] + acc2[j]  c3[j] = its carry
//   y[j]    = c1[j] + (c2[j] - c2[j-1]) + (c3[j] - 2 c3[j-1] + c3[j-2])
//
// so y = x - (1 - z^-1)^3 e3: the quantisation error is third-order shaped, and the sum of y over
// any run of steps differs from the sum of x by less than 4.
//
// Pipelining for DIVCLK at 3.0 ns (R3). In a trial synthesis (yosys and abc onto the kit's
// sg13g2_stdcell_slow_1p08V_125C Liberty, OpenSTA with ideal clocks and no wires) one 24-bit
// accumulator add arrived at 5.3 ns, so:
// - each stage adds the previous stage's *registered* sum (stage 2 runs acc2 one step behind
//   stage 1, stage 3 two steps behind);
// - each accumulator is cut into three 8-bit segments with a registered carry between them
//   (a carry-pipelined accumulator): segment s works on step j at edge j + s, its input
//   segment enters s edges late, and its carry reaches segment s+1 on the next edge. The same
//   trial then gives 1.9 ns, clock-to-q included (0.9 ns of slack before setup).
// The top segments' carries, c1[e-2], c2[e-3] and c3[e-4] after edge e, are then delayed to line
// up, and y leaves through a flop:
//
//   after the e-th edge out of reset (e = 1, 2, ...), y = y[e-5].
//
// Reset: rst_n is the DIVCLK domain's reset (asynchronous assert, released on a clock edge by
// fracn_rst_sync); every register clears, so the run after reset is the cascade from zero.

module fracn_mash (
  input  logic              clk,    // DIVCLK
  input  logic              rst_n,  // DIVCLK domain reset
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
