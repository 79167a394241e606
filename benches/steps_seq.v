// ------------------------------------------------------------------------------------------
// steps_seq: terminal count and pointer driver of the spur_steps bench
// ------------------------------------------------------------------------------------------

// Stand in for the counters at a short period: tc high for one pck period in every K (2 or 3), and the
// P shadow (ps) loaded at each reload, as the counters do (blocks/counters.sp). The select
// register copies ps after the edge that reload launches, so reload r loads P of edge r + 1.
// P walks a de Bruijn sequence of order 2 over 0..7 (64 transitions) after W warm-up edges,
// or, with in[1] high, the phase-error sequence 0, 1, ..., 7, 0 (eight transitions).
`timescale 1ps/1ps
module steps_seq (input [2:0] in, output [5:0] out);
  parameter integer W = 8;
  parameter integer TQ = 120;

  // in: K = 3, the sequence, and pck as CMOS (d_cosim lists the high bit first)
  wire ck = in[0];
  wire short_run = in[1];
  wire three = in[2];

  reg tc;
  reg [2:0] p;
  reg mark;
  reg done;
  // mark rises just after reload W, done just after reload W + L + 1
  assign out = {done, mark, p, tc};

  reg [2:0] x [0:63];
  integer k;
  integer r;
  integer length;
  integer K;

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
    k = 0;
    r = -1;
    tc = 0;
    p = 0;
    mark = 0;
    done = 0;
  end

  // pointer of edge n: the sequence closes on P = 0
  function integer pointer (input integer n, input integer last);
    if (n < W || n >= W + last - 1) pointer = 0;
    else if (last == 9) pointer = n - W;
    else pointer = x[n - W];
  endfunction

  // tc rises one pck period before the reload edge, where rtc takes it
  always @(posedge ck) begin
    length = short_run ? 9 : 65;
    K = three ? 3 : 2;
    if (k == K - 2) tc <= #TQ 1'b1;
    if (k == K - 1) begin
      r = r + 1;
      tc <= #TQ 1'b0;
      p <= #TQ pointer(r + 1, length);
      if (r == W) mark <= #TQ 1'b1;
      if (r == W + length + 1) done <= #TQ 1'b1;
    end
    k = (k + 1) % K;
  end
endmodule
