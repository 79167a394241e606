`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_ptr: phase pointer, count and mode select
// -------------------------------------------------------------------------------------------------

// Phase-switched mode, N.F = N + F/2^24:
//   Nr = N + F[23]   k = signed(F[23:21])   x = {F[20:0], 3'b000}
//   s[n] = k + y[n]  P[n] = (P[n-1] + s[n]) mod 8  C[n] = Nr + floor((P[n-1] + s[n]) / 8)
// Fallback mode: P = 0, x = F, C[n] = N + y[n]. Search: P = 0, C = 26, modulator cleared.
//
// At DIVCLK rising edge m, c and p both take step m+2 (c = C[m+2], p = P[m+2]). The counters
// take C into their count and P into their shadow on the same reload, so the two registers must
// stay on the same edge.

module fracn_ptr #(
  parameter logic [5:0] C_SEARCH = 6'd26
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              search,
  input  logic [4:0]        n_int,
  input  logic [23:0]       f_frac,
  input  logic              fallback,
  output logic [23:0]       x,
  input  logic signed [3:0] y,
  output logic [5:0]        c,
  output logic [2:0]        p
);

  // ---------------------------------------------------------------------------------- decode
  // Load on every edge, reset or not, because the settings feeding them are already reset
  logic        [5:0] nr, nr_dn, nr_up, n_base;
  logic signed [2:0] k;
  logic              fb, hunt;

  always_ff @(posedge clk) begin
    nr     <= {1'b0, n_int} + {5'b0, f_frac[23]};
    nr_dn  <= {1'b0, n_int} + {5'b0, f_frac[23]} - 6'd1;
    nr_up  <= {1'b0, n_int} + {5'b0, f_frac[23]} + 6'd1;
    n_base <= {1'b0, n_int};
    k      <= $signed(f_frac[23:21]);
    fb     <= fallback;
    hunt   <= search;
    x      <= fallback ? f_frac : {f_frac[20:0], 3'b000};
  end

  // ---------------------------------------------------------------------------------- step
  logic signed [3:0] s_q;
  logic        [5:0] cfb_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s_q   <= 4'sd0;
      cfb_q <= 6'd0;
    end else begin
      s_q   <= 4'(k) + y;
      cfb_q <= n_base + 6'(y);
    end
  end

  // Release the pointer one edge after the step stage, so that its first step sees k + y
  logic rst_ptr_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_ptr_n <= 1'b0;
    else        rst_ptr_n <= 1'b1;
  end

  // ---------------------------------------------------------------------------------- pointer
  logic signed [4:0] step;
  logic        [1:0] wrap;
  logic        [5:0] c_phase;

  assign step = $signed({2'b00, p}) + 5'(s_q);
  assign wrap = step[4:3];

  always_comb begin
    case (wrap)
      2'b11:   c_phase = nr_dn;
      2'b01:   c_phase = nr_up;
      default: c_phase = nr;
    endcase
  end

  always_ff @(posedge clk or negedge rst_ptr_n) begin
    if (!rst_ptr_n) begin
      c <= C_SEARCH;
      p <= 3'd0;
    end else if (hunt) begin
      c <= C_SEARCH;
      p <= 3'd0;
    end else begin
      c <= fb ? cfb_q : c_phase;
      p <= fb ? 3'd0  : step[2:0];
    end
  end

endmodule
