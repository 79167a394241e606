// steps_seq: the bench sequencer of benches/spur_steps.sp (a bench part, not IP).
//
// Runs in ngspice through d_cosim (Icarus, simulation="ivlng"), clocked by DIVCLK, and follows
// the logic's protocol of docs/interfaces.md exactly: at DIVCLK rising edge m it registers
//     c<5:0> <- C[m+2]      p<2:0> <- P[m+1]
// so that C[n] and P[n] act on the same divider edge n:
//     period[n] = C[n] T + (P[n] - P[n-1]) T/8.
//
// The pointer walks a de Bruijn sequence of order 2 over 0..7 (x[0..63], x[64] = x[0]), so the
// 64 transitions (a, b) = (x[i-1], x[i]), i = 1..64, are every ordered pair once; for each
//     s = ((b - a + 3) mod 8) - 3          (-3..4, the modulator's step)
//     C = Nr + floor((a + s) / 8)          (a wrap adds or swallows a cycle: 10 and 6 of them)
// Edge numbering: m counts DIVCLK rising edges from the start of a phase. Edges 0 .. W-1 are a
// warm-up at P = 0, C = Nr; P[W + i] = x[i] for i = 0..64; after that P = 0, C = Nr again.
// `mark` rises after edge W-1, so the first DIV edge after it is edge W (E_0 of the bench).
//
// Ports (one input and one output vector, as d_cosim wants):
//   in[0]  divclk (through an adc_bridge)
//   in[1]  fsel: 0 -> Nr = 16 (2.0 GHz), 1 -> Nr = 26 (3.2 GHz); a change starts a new phase
//   out[5:0] c, out[8:6] p, out[9] mark
// Outputs change TQ = 0.40 ns after the DIVCLK edge; with the bench's 50 ps digital buffer,
// its bridge and the kit buffer behind it they settle 0.5 ns after the edge, as the logic's
// do (docs/interfaces.md).
`timescale 1ps/1ps
module steps_seq (input [1:0] in, output [9:0] out);
  parameter integer W = 10;
  parameter integer TQ = 400;

  wire divclk = in[0];
  wire fsel = in[1];

  reg [5:0] c;
  reg [2:0] p;
  reg mark;
  assign out = {mark, p, c};

  reg [2:0] x [0:63];
  integer m;
  reg phase;
  integer nr;

  initial begin
    x[ 0]=0; x[ 1]=0; x[ 2]=1; x[ 3]=0; x[ 4]=2; x[ 5]=0; x[ 6]=3; x[ 7]=0;
    x[ 8]=4; x[ 9]=0; x[10]=5; x[11]=0; x[12]=6; x[13]=0; x[14]=7; x[15]=1;
    x[16]=1; x[17]=2; x[18]=1; x[19]=3; x[20]=1; x[21]=4; x[22]=1; x[23]=5;
    x[24]=1; x[25]=6; x[26]=1; x[27]=7; x[28]=2; x[29]=2; x[30]=3; x[31]=2;
    x[32]=4; x[33]=2; x[34]=5; x[35]=2; x[36]=6; x[37]=2; x[38]=7; x[39]=3;
    x[40]=3; x[41]=4; x[42]=3; x[43]=5; x[44]=3; x[45]=6; x[46]=3; x[47]=7;
    x[48]=4; x[49]=4; x[50]=5; x[51]=4; x[52]=6; x[53]=4; x[54]=7; x[55]=5;
    x[56]=5; x[57]=6; x[58]=5; x[59]=7; x[60]=6; x[61]=6; x[62]=7; x[63]=7;
    m = -1;
    phase = 0;
    nr = 16;
    c = 16;
    p = 0;
    mark = 0;
  end

  // the pointer of edge n of the current phase
  function integer pointer (input integer n);
    if (n < W || n > W + 64) pointer = 0;
    else pointer = x[(n - W) % 64];
  endfunction

  // the count of edge n: the wrap of P[n-1] + s
  function integer count (input integer n, input integer r);
    integer a, b, s, t;
    begin
      a = (n >= 1) ? pointer(n - 1) : 0;
      b = pointer(n);
      s = ((b - a + 11) % 8) - 3;
      t = a + s;
      count = r + ((t < 0) ? -1 : ((t >= 8) ? 1 : 0));
    end
  endfunction

  always @(posedge divclk) begin
    if (fsel !== phase) begin
      // a new phase: restart the walk at edge 0 (this edge) with the new Nr
      phase = fsel;
      nr = fsel ? 26 : 16;
      m = 0;
    end else begin
      m = m + 1;
    end
    c <= #TQ count(m + 2, nr);
    p <= #TQ pointer(m + 1);
    mark <= #TQ (m >= W - 1) && (m <= W + 64);
  end
endmodule
