`timescale 1ns/1ps
// fracn_ptr: phase pointer, count and mode select, on DIVCLK (architecture section 2,
// Block interfaces, "Division timing", R2, R3).
//
// N.F = N + F/2^24 with N in 16..25 (5 bits) and F in 24 bits. T is the VCO period.
//
// Phase-switched mode (fallback = 0, default):
//   Nr = round(N.F), halves up             = N + F[23]
//   Fr = N.F - Nr in [-1/2, 1/2)            = F/2^24 - F[23]
//   q  = 8 Fr = F/2^21 - 8 F[23]            = signed(F[23:21]) + F[20:0]/2^21
//   k  = floor(q) in [-4, 3]                = signed(F[23:21])
//   x  = q - k in [0, 1)                    = {F[20:0], 3'b000} / 2^24
//   s[n] = k + y[n] in [-7, 7]              (y from the MASH, in [-3, 4])
//   P[n] = (P[n-1] + s[n]) mod 8
//   C[n] = Nr + floor((P[n-1] + s[n]) / 8)  in Nr-1 .. Nr+1, so 15 .. 27
//   period[n] = C[n] T + (P[n] - P[n-1]) T/8 = (Nr + s[n]/8) T
// Fallback mode (fallback = 1): P frozen at 0, x = F/2^24, C[n] = N + y[n] in 13 .. 29.
//
// Registration (R2, R3): at DIVCLK rising edge m the outputs take c <- C[m+2] and p <- P[m+1].
// P passes one more register than C: the pointer register ptr holds P[m+2] after edge m and p is
// its copy one edge later. The counters load c at the reload before edge m+1 (so they take
// C[m+2], which makes edge m+2); the CML select register takes p after edge m+1 (P[m+2] again).
// Both outputs come straight from flops.
//
// Sequence after reset. The modulator and the step stage leave reset with the DIVCLK domain;
// the pointer stage (ptr, c, p) one edge later, the fourth rising DIVCLK edge after rst_n rises,
// which is output edge m = 1. Before it c = C_RESET and p = 0: P[1] = P[2] = 0, C[2] = C_RESET.
// For n >= 3 the equations above hold with s[n] = k + y_mash[n-8] (phase-switched) or
// C[n] = N + y_mash[n-8] (fallback), y_mash[j] being the MASH cascade's j-th output (zero for
// j <= 0): the modulator's output after its e-th edge is y_mash[e-5] (fracn_mash), the step
// register adds one edge, and output edge m is the modulator's edge m+1.

module fracn_ptr #(
  parameter logic [5:0] C_RESET = 6'd20  // count held in reset: mid-range, a legal count for the counters
) (
  input  logic              clk,       // DIVCLK
  input  logic              rst_n,     // DIVCLK domain reset
  input  logic [4:0]        n_int,     // N, 16 .. 25 (static during a run)
  input  logic [23:0]       f_frac,    // F (static during a run)
  input  logic              fallback,  // 0: phase-switched, 1: pulse-swallow fallback
  output logic [23:0]       x,         // to the modulator, from a flop
  input  logic signed [3:0] y,         // from the modulator's output flop
  output logic [5:0]        c,         // count C, to the counters
  output logic [2:0]        p          // phase pointer P, to the CML select register
);

  // Decoding of N.F, registered (data: no reset; the settings are static and these flops load on
  // every edge, in reset too, so the run starts with them; the register keeps the decode out of
  // the pointer's one-cycle path).
  logic        [5:0] nr, nr_dn, nr_up, n_base;
  logic signed [2:0] k;
  logic              fb;
  always_ff @(posedge clk) begin
    nr     <= {1'b0, n_int} + {5'b0, f_frac[23]};          // round(N.F), halves up
    nr_dn  <= {1'b0, n_int} + {5'b0, f_frac[23]} - 6'd1;   // count after a backward wrap (swallow)
    nr_up  <= {1'b0, n_int} + {5'b0, f_frac[23]} + 6'd1;   // count after a forward wrap (add)
    n_base <= {1'b0, n_int};
    k      <= $signed(f_frac[23:21]);
    fb     <= fallback;
    x      <= fallback ? f_frac : {f_frac[20:0], 3'b000};
  end

  // Step stage: s = k + y (phase-switched) and the fallback count N + y, registered so that the
  // pointer's one-cycle loop below has a single small add. Reset clears them; the pointer stage
  // leaves reset one edge later, so its first step already sees k + y here.
  logic signed [3:0] s_q;      // s[n] in -7 .. 7
  logic        [5:0] cfb_q;    // N + y[n], the fallback count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s_q   <= 4'sd0;
      cfb_q <= 6'd0;
    end else begin
      s_q   <= 4'(k) + y;
      cfb_q <= n_base + 6'(y);                       // y sign-extended
    end
  end

  // The pointer stage's reset: released one edge after the modulator's and the step stage's.
  logic rst_ptr_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_ptr_n <= 1'b0;
    else        rst_ptr_n <= 1'b1;
  end

  // Pointer stage. ptr holds P[n-1] for the step being taken; P[n-1] + s[n] is in -7 .. 14.
  logic [2:0]        ptr;
  logic signed [4:0] step;
  assign step = $signed({2'b00, ptr}) + 5'(s_q);

  // floor(step / 8) is step's top two bits read as a signed number: -1, 0 or +1.
  logic [1:0] wrap;
  assign wrap = step[4:3];

  logic [5:0] c_phase;
  always_comb begin
    case (wrap)
      2'b11:   c_phase = nr_dn;  // P[n-1] + s[n] < 0: one cycle swallowed
      2'b01:   c_phase = nr_up;  // P[n-1] + s[n] >= 8: one cycle added
      default: c_phase = nr;
    endcase
  end

  always_ff @(posedge clk or negedge rst_ptr_n) begin
    if (!rst_ptr_n) begin
      ptr <= 3'd0;
      c   <= C_RESET;
      p   <= 3'd0;
    end else begin
      ptr <= fb ? 3'd0 : step[2:0];                  // P[n] = (P[n-1] + s[n]) mod 8
      c   <= fb ? cfb_q : c_phase;
      p   <= ptr;                                    // one register more than c
    end
  end

endmodule
