`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// tb_fracn_seq: division sequence of fracn_logic against section 2's equations
// -------------------------------------------------------------------------------------------------

// Write the model from the definitions (true floor division, textbook MASH 1-1-1) and take one
// thing from the design: the run starts as after reset. The pointer's search hold falls after
// DIVCLK edge E, c = 26 and p = 0 hold on edge E+1, and output edge m = 1 is edge E+2. Then c at
// edge m is C[m+2], p is P[m+2], and s[n] = k + y_mash[n-8] (fallback C[n] = N + y_mash[n-8]).

module tb_fracn_seq;

  localparam real    T_DIV   = 3.0;          // ns: DIVCLK's shortest period, during band search (R3)
  localparam real    T_REF   = 8.0;          // ns: REFCLK, 125 MHz
  localparam longint TWO24   = 64'd16777216;
  localparam longint C_RESET = 26;           // search count, held in reset and search
  localparam longint N_FIRST = 16;           // first divider cycle n of the mean window
  localparam int     MEAN_MIN_PHASE    = 65536;
  localparam int     MEAN_MIN_FALLBACK = 262144;

  // ---------------------------------------------------------------- the design
  logic        refclk = 1'b0;
  logic        divclk = 1'b0;
  logic        rst_n  = 1'b1;                // each case asserts it
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h10;
  logic [31:0] pwdata = '0;
  logic        pe_ok = 1'b0, vc_hi = 1'b0, vc_lo = 1'b0;
  logic [8:0]  preset_band  = 9'd0;
  logic [3:0]  preset_icp   = 4'd0;
  logic [1:0]  preset_bleed = 2'd0;
  logic        preset_wsel  = 1'b0;
  wire  [31:0] prdata;
  wire         pready, pslverr;
  wire  [5:0]  c;
  wire  [2:0]  p;
  wire  [8:0]  band;
  wire  [3:0]  icp;
  wire  [1:0]  bleed;
  wire         hold, en, wsel, lock, lol, cal_err;

  fracn_logic dut (
    .refclk, .divclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .pslverr, .pe_ok, .vc_hi, .vc_lo, .c, .p, .band, .icp, .bleed, .hold, .en, .wsel, .lock,
    .lol, .cal_err
  );

  task automatic apb_write(input logic [7:0] address, input logic [31:0] value);
    @(negedge refclk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = value;
    @(negedge refclk);
    penable = 1'b1;
    @(negedge refclk);
    if (pslverr) $fatal(1, "write of %h to %h refused", value, address);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = 8'h10;
  endtask

  always #(T_REF / 2.0) refclk = ~refclk;
  always #(T_DIV / 2.0) divclk = ~divclk;

  // ---------------------------------------------------------------- the model
  longint acc1, acc2, acc3;                  // accumulators, units of 2^-24
  longint c2_1, c3_1, c3_2;                  // c2[j-1], c3[j-1], c3[j-2]

  function automatic longint floordiv(input longint a, input longint b);   // b > 0
    longint q;
    q = a / b;                               // truncates toward zero
    if (a % b != 0 && a < 0) q = q - 1;
    return q;
  endfunction

  // One step j of the MASH 1-1-1: returns y[j].
  task automatic mash_step(input longint x24, output longint y);
    longint c1, c2, c3;
    acc1 = acc1 + x24;  c1 = (acc1 >= TWO24) ? 1 : 0;  acc1 = acc1 - c1 * TWO24;
    acc2 = acc2 + acc1; c2 = (acc2 >= TWO24) ? 1 : 0;  acc2 = acc2 - c2 * TWO24;
    acc3 = acc3 + acc2; c3 = (acc3 >= TWO24) ? 1 : 0;  acc3 = acc3 - c3 * TWO24;
    y = c1 + (c2 - c2_1) + (c3 - 2 * c3_1 + c3_2);
    c2_1 = c2;
    c3_2 = c3_1;
    c3_1 = c3;
  endtask

  // ---------------------------------------------------------------- bookkeeping
  localparam int NCHK = 10;
  localparam int MEAN = 7;                   // index of "mean" in chk_name
  string chk_name [NCHK] = '{"reset_hold", "seq_c", "seq_p", "c_range", "s_range", "identity",
                             "wrap", "mean", "mash_bound", "presets"};
  int    chk_fail [NCHK];                    // failing edges of the current case, per check
  string misses [$];                         // "N F mode check" keys of tests/cases/known_misses.txt
  // (Initialised here, not in the initial block: Verilator 5.046 lost the counts otherwise.)
  int    n_pass = 0, n_fail = 0, n_listed = 0, n_cases = 0, n_unjudged = 0;
  int    n_shown = 0;

  task automatic fail(input int i, input string what);
    chk_fail[i]++;
    if (n_shown < 8) begin
      $display("    %s: %s", chk_name[i], what);
      n_shown++;
    end
  endtask

  task automatic read_misses(input string path);
    int     fd, r;
    longint mn, mf, mmode;
    string  line, mchk;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("no known-misses file %s: none listed", path);
      return;
    end
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      r = $sscanf(line, "%d %d %d %s", mn, mf, mmode, mchk);
      if (r == 4) misses.push_back($sformatf("%0d %0d %0d %s", mn, mf, mmode, mchk));
    end
    $fclose(fd);
  endtask

  function automatic bit listed(input string key);
    foreach (misses[j]) if (misses[j] == key) return 1'b1;
    return 1'b0;
  endfunction

  // ---------------------------------------------------------------- one word in one mode
  task automatic run_case(input longint n_int, input longint f_frac, input longint fb,
                          input string label, input longint cycles, input bit judge_mean);
    longint nf24, nr, fr24, q24, k, x24, yv, m, n, m_last;
    longint p_model, c_model, s_model, t;
    longint cn, pn, pn_1, per8, s_out, c_now, p_now;
    longint sum8, sum_s, p_start, err24, wraps_up, wraps_dn;
    longint p_prev;
    real    rel;
    string  key;

    for (int i = 0; i < NCHK; i++) chk_fail[i] = 0;
    n_shown = 0;

    // Decode N.F by the definitions (units of 2^-24).
    nf24 = n_int * TWO24 + f_frac;
    if (fb == 0) begin
      nr   = floordiv(nf24 + TWO24 / 2, TWO24);   // Nr = round(N.F), halves up
      fr24 = nf24 - nr * TWO24;                   // Fr = N.F - Nr in [-1/2, 1/2)
      q24  = 8 * fr24;                            // q = 8 Fr
      k    = floordiv(q24, TWO24);                // k = floor(q)
      x24  = q24 - k * TWO24;                     // x = q - k in [0, 1)
    end else begin
      nr   = n_int;                               // fallback: counts around N, x = F
      k    = 0;
      x24  = f_frac;
    end

    // Reset between clock edges, then the settings through APB in manual mode
    preset_band  = 9'(n_int * 37 + fb);           // arbitrary codes, checked at the outputs
    preset_icp   = 4'(n_int + 3);
    preset_bleed = 2'(n_int);
    preset_wsel  = fb[0];
    @(negedge divclk);
    #0.37 rst_n = 1'b0;
    #0.01;
    if (c !== 6'(C_RESET) || p !== 3'd0) fail(0, $sformatf("in reset c=%0d p=%0d", c, p));
    repeat (3) @(posedge refclk);
    #0.9 rst_n = 1'b1;
    repeat (4) @(posedge refclk);
    apb_write(8'h04, 32'((n_int << 24) + f_frac));
    apb_write(8'h08, 32'(preset_band));
    apb_write(8'h14, {23'd0, 1'b1, 2'd0, preset_bleed, preset_icp});
    apb_write(8'h00, {28'd0, 1'b1, 1'b1, fb[0], 1'b1});

    // Search held until the settle wait ends, and on the edge after the hold falls
    @(posedge divclk);
    #(T_DIV / 2.0);
    while (dut.u_ptr.hunt !== 1'b0) begin
      if (c !== 6'(C_RESET) || p !== 3'd0) fail(0, $sformatf("in search: c=%0d p=%0d", c, p));
      @(posedge divclk);
      #(T_DIV / 2.0);
    end
    @(posedge divclk);
    #(T_DIV / 2.0);
    if (c !== 6'(C_RESET) || p !== 3'd0) fail(0, $sformatf("edge after search: c=%0d p=%0d", c, p));

    // Model from the documented start: P[1] = P[2] = 0, C[2] = C_RESET
    acc1 = 0; acc2 = 0; acc3 = 0; c2_1 = 0; c3_1 = 0; c3_2 = 0;
    p_model = 0;                                  // P[n-1] for the next n
    p_prev  = 0;                                  // p at edge m-1, that is P[m+1]
    sum8 = 0; sum_s = 0; p_start = 0; wraps_up = 0; wraps_dn = 0;
    m_last = N_FIRST + cycles;

    for (m = 1; m <= m_last; m++) begin
      @(posedge divclk);
      #(T_DIV / 2.0);
      c_now = longint'(c);
      p_now = longint'(p);

      // Model: divider cycle n = m+2.
      n  = m + 2;
      yv = 0;
      if (n - 8 >= 1) mash_step(x24, yv);
      if (fb == 0) begin
        s_model = k + yv;
        t       = p_model + s_model;
        c_model = nr + floordiv(t, 8);
        p_model = t - 8 * floordiv(t, 8);
        if (p_now != p_model) fail(2, $sformatf("edge %0d: p=%0d, model P[%0d]=%0d", m, p_now, n, p_model));
      end else begin
        s_model = yv;
        c_model = n_int + yv;
        if (p_now != 0) fail(2, $sformatf("edge %0d: p=%0d, model P[%0d]=0", m, p_now, n));
        p_model = 0;
      end
      if (c_now != c_model) fail(1, $sformatf("edge %0d: c=%0d, model C[%0d]=%0d", m, c_now, n, c_model));
      if ((^{c, p}) === 1'bx) fail(1, $sformatf("edge %0d: unknown output", m));

      // Checks on the outputs alone for divider cycle n = m+2: C[n] = c and P[n] = p at edge m,
      // P[n-1] = p at edge m-1
      begin
        cn   = c_now;
        pn   = p_now;
        pn_1 = p_prev;
        per8 = 8 * cn + pn - pn_1;                // the period in eighths of T
        if (fb == 0) begin
          s_out = 8 * (cn - nr) + pn - pn_1;
          if (cn < nr - 1 || cn > nr + 1 || cn < 15 || cn > 27)
            fail(3, $sformatf("C[%0d]=%0d with Nr=%0d", n, cn, nr));
          if (s_out < -7 || s_out > 7)
            fail(4, $sformatf("s[%0d]=%0d from the outputs", n, s_out));
          if (per8 != 8 * nr + s_model)
            fail(5, $sformatf("cycle %0d: 8C+dP=%0d, 8Nr+s=%0d", n, per8, 8 * nr + s_model));
          if (pn != (pn_1 + s_model) - 8 * floordiv(pn_1 + s_model, 8) || cn - nr != floordiv(pn_1 + s_model, 8)
              || (cn == nr + 1 && !(pn < pn_1)) || (cn == nr - 1 && !(pn > pn_1)))
            fail(6, $sformatf("cycle %0d: P %0d->%0d, s=%0d, C=%0d, Nr=%0d", n, pn_1, pn, s_model, cn, nr));
        end else begin
          if (cn < n_int - 3 || cn > n_int + 4 || cn < 13 || cn > 29)
            fail(3, $sformatf("C[%0d]=%0d with N=%0d", n, cn, n_int));
          if (cn - n_int < -3 || cn - n_int > 4)
            fail(4, $sformatf("y[%0d]=%0d from the outputs", n, cn - n_int));
          if (cn != n_int + s_model)
            fail(5, $sformatf("cycle %0d: C=%0d, N+y=%0d", n, cn, n_int + s_model));
          if (pn != 0 || pn_1 != 0)
            fail(6, $sformatf("cycle %0d: P %0d->%0d in fallback", n, pn_1, pn));
        end

        // The mean window: divider cycles N_FIRST .. N_FIRST+cycles-1
        if (n == N_FIRST) p_start = pn_1;
        if (n >= N_FIRST && n < N_FIRST + cycles) begin
          sum8  = sum8 + per8;
          sum_s = sum_s + s_model;
          if (fb == 0 && cn == nr + 1) wraps_up++;
          if (fb == 0 && cn == nr - 1) wraps_dn++;
          if (n == N_FIRST + cycles - 1 && fb == 0 && 8 * (wraps_up - wraps_dn) != sum_s - (pn - p_start))
            fail(6, $sformatf("wraps +%0d -%0d against sum s=%0d, P %0d->%0d", wraps_up, wraps_dn, sum_s, p_start, pn));
        end
      end
      p_prev = p_now;
    end

    // Mean period: sum8/8 periods of T against cycles * N.F, in units of 2^-24.
    err24 = sum8 * (TWO24 / 8) - cycles * nf24;
    rel   = real'(err24) / (real'(cycles) * real'(nf24));
    if (judge_mean && (rel > 1.0e-6 || rel < -1.0e-6))
      fail(MEAN, $sformatf("relative error %.3e over %0d cycles", rel, cycles));
    if ((fb == 0 && (err24 >= 4 * (TWO24 / 8) || err24 <= -4 * (TWO24 / 8))) ||
        (fb != 0 && (err24 >= 4 * TWO24 || err24 <= -4 * TWO24)))
      fail(8, $sformatf("sum off by %0.4f T over %0d cycles", real'(err24) / real'(TWO24), cycles));
    if (band !== preset_band || icp !== preset_icp || bleed !== preset_bleed || hold !== 1'b0
        || en !== 1'b1 || wsel !== preset_wsel)
      fail(9, "a REFCLK-domain output differs from its preset");

    // Tally.
    n_cases++;
    for (int i = 0; i < NCHK; i++) begin
      key = $sformatf("%0d %0d %0d %s", n_int, f_frac, fb, chk_name[i]);
      if (i == MEAN && !judge_mean) begin
        n_unjudged++;
      end else if (chk_fail[i] == 0) begin
        n_pass++;
        if (listed(key)) $display("  note: listed miss passes now: %s", key);
      end else if (listed(key)) begin
        n_listed++;
        $display("  LISTED MISS %s (%0d edges)", key, chk_fail[i]);
      end else begin
        n_fail++;
        $display("  FAIL %s (%0d edges)", key, chk_fail[i]);
      end
    end
    $display("  %s N.F=%.9f %s: %0d cycles, mean off %.3e relative%s, sum off %.4f T", label,
             real'(nf24) / real'(TWO24), fb != 0 ? "fallback" : "phase-switched", cycles, rel,
             judge_mean ? "" : " (not judged: window too short)", real'(err24) / real'(TWO24));
  endtask

  // ---------------------------------------------------------------- main
  initial begin
    string  words, missfile, line, label, tag;
    int     fd, r;
    longint wn, wf;
    int     cyc_ph, cyc_fb;

    if (!$value$plusargs("words=%s", words)) words = "tests/cases/nf_words.txt";
    if (!$value$plusargs("misses=%s", missfile)) missfile = "tests/cases/known_misses.txt";
    if (!$value$plusargs("cycles_phase=%d", cyc_ph)) cyc_ph = MEAN_MIN_PHASE;
    if (!$value$plusargs("cycles_fallback=%d", cyc_fb)) cyc_fb = MEAN_MIN_FALLBACK;
    if (!$value$plusargs("tag=%s", tag)) tag = "rtl_seq";
    read_misses(missfile);

    fd = $fopen(words, "r");
    if (fd == 0) $fatal(1, "%s: cannot open %s", tag, words);
    $display("%s: words from %s; mean windows %0d (phase-switched) and %0d (fallback) divider cycles; DIVCLK %.1f ns",
             tag, words, cyc_ph, cyc_fb, T_DIV);
    while (!$feof(fd)) begin
      r = $fgets(line, fd);
      if (r == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      r = $sscanf(line, "%d %d %s", wn, wf, label);
      if (r < 2) $fatal(1, "%s: bad line in %s: %s", tag, words, line);
      if (r < 3) label = "";
      if (wn < 16 || wn > 25 || wf < 0 || wf >= TWO24) $fatal(1, "%s: word out of range: %s", tag, line);
      run_case(wn, wf, 0, label, longint'(cyc_ph), cyc_ph >= MEAN_MIN_PHASE);
      run_case(wn, wf, 1, label, longint'(cyc_fb), cyc_fb >= MEAN_MIN_FALLBACK);
    end
    $fclose(fd);

    $display("%s: %0d cases (word and mode), %0d checks; %0d listed as known misses, %0d means not judged (short windows)",
             tag, n_cases, n_cases * NCHK, n_listed, n_unjudged);
    if (n_pass + n_fail + n_listed + n_unjudged != n_cases * NCHK)
      $fatal(1, "%s: the tally does not add up", tag);
    $display("%s: %0d passed, %0d failed", tag, n_pass, n_fail);
    if (n_cases == 0) $fatal(1, "%s: no case ran", tag);
    if (n_fail != 0) $fatal(1, "%s: %0d checks failed", tag, n_fail);
    $finish;
  end

endmodule
