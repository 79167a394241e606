// ------------------------------------------------------------------------------------------
// steps_seq: pointer sequencer of the spur_steps bench
// ------------------------------------------------------------------------------------------

// Register c = C[m+2] and p = P[m+2] at DIVCLK edge m, as the logic does. P walks a de Bruijn
// sequence of order 2 over 0..7 after W warm-up edges.
`timescale 1ps/1ps
module steps_seq (input [1:0] in, output [10:0] out);
  parameter integer W = 4;
  parameter integer TQ = 490;

  // in: DIVCLK, and Nr 16 (low) or 26 (high)
  wire divclk = in[0];
  wire fast = in[1];

  reg [5:0] c;
  reg [2:0] p;
  reg mark;
  reg done;
  // mark spans edges W-1 to W+63, done rises 1.5 ns after edge W+64
  assign out = {done, mark, p, c};

  reg [2:0] x [0:63];
  integer m;
  integer nr;

  // sequence and reset state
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
    nr = 16;
    c = 16;
    p = 0;
    mark = 0;
    done = 0;
  end

  // pointer of edge n
  function integer pointer (input integer n);
    if (n < W || n > W + 64) pointer = 0;
    else pointer = x[(n - W) % 64];
  endfunction

  // count of edge n, with the wrap of P[n-1] + s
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

  // registers at each divider edge
  always @(posedge divclk) begin
    m = m + 1;
    nr = fast ? 26 : 16;
    c <= #TQ count(m + 2, nr);
    p <= #TQ pointer(m + 2);
    mark <= #TQ (m >= W - 1) && (m <= W + 63);
    done <= #(TQ + 1000) (m >= W + 64);
  end
endmodule
