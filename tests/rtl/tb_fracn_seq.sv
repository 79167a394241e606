`timescale 1ns/1ps
// tb_fracn_seq: self-checking test of the logic's division sequence (fracn_logic with fracn_mash
// and fracn_ptr) against a model of architecture section 2's equations written here from their
// definitions, for every word of tests/cases/nf_words.txt in both modes.
//
// The model does not reuse the RTL's bit slicing: it rounds N.F, takes floor(8 Fr) and the
// remainder in integer units of 2^-24, runs the textbook (unpipelined) MASH 1-1-1 and the
// equations for P and C with true floor division. The only thing it takes from the design is the
// documented start of the sequence (rtl/fracn_ptr.sv): output edge m = 1 is the fourth rising
// DIVCLK edge after rst_n rises, c = C_RESET and p = 0 before it, and s[n] = k + y_mash[n-8]
// (phase-switched) or C[n] = N + y_mash[n-8] (fallback) for n >= 3.
//
// Checks, each counted once per word and mode (a check that fails on any edge fails):
//   reset_hold  c = C_RESET and p = 0 in reset and on the three edges of the release
//   seq_c       c at edge m is the model's C[m+2]                    (registration, R2/R3)
//   seq_p       p at edge m is the model's P[m+1]                    (registration, R2/R3)
//   c_range     C[n] in Nr-1 .. Nr+1 and 15 .. 27 (phase-switched); N-3 .. N+4 and 13 .. 29 (fallback)
//   s_range     s[n] = 8 (C[n] - Nr) + P[n] - P[n-1], from the outputs alone, in -7 .. 7
//               (fallback: C[n] - N in -3 .. 4)
//   identity    C[n] T + (P[n] - P[n-1]) T/8 = (Nr + s[n]/8) T with the model's s[n]
//               (fallback: C[n] = N + y[n])
//   wrap        P[n] = (P[n-1] + s[n]) mod 8 and C[n] - Nr = floor((P[n-1] + s[n]) / 8) on the
//               outputs, a forward wrap (C = Nr+1) moving P down and a backward one up, and the
//               wraps' count over the run equal to (sum of s - (P_end - P_start)) / 8
//               (fallback: P frozen at 0)
//   mean        mean period over the window's divider cycles, from the outputs, against N.F:
//               within 1e-6 relative. Judged only on a window of at least 2^16 cycles
//               (phase-switched) or 2^18 (fallback); on a shorter one it is printed as not judged
//               and counted neither way. (The MASH's sum is off by less than 4 steps, so 2^16
//               cycles bound the error to 4/8/(2^16 * 16) = 4.8e-7 phase-switched, while fallback,
//               whose step is T, needs 2^18 for 9.5e-7.)
//   mash_bound  the same sum within the MASH's exact bound: less than 4 eighths of T off
//               (phase-switched) or 4 T (fallback) from cycles * N.F, on any window
//   presets     the REFCLK-domain outputs equal the presets while running
// A failing check listed in tests/cases/known_misses.txt ("N F mode check  # reason") is printed
// as a listed miss and not counted as a failure. The last line is "rtl_seq: P passed, F failed";
// the simulation ends with $fatal (exit code 1) if any check failed.
//
// Plusargs: +words=FILE (default tests/cases/nf_words.txt), +misses=FILE (default
// tests/cases/known_misses.txt), +cycles_phase=M and +cycles_fallback=M (divider cycles in the
// mean window, defaults 2^16 and 2^18), +tag=NAME (the summary's first word, default rtl_seq).
// rtl/rtl.mk runs it twice: in Icarus on short windows (every check but the mean), and built
// with Verilator on the full windows, for speed (Icarus takes about 80 us a DIVCLK edge here).

module tb_fracn_seq;

  localparam real    T_DIV   = 3.0;          // ns: DIVCLK's shortest period, during band search (R3)
  localparam real    T_REF   = 8.0;          // ns: REFCLK, 125 MHz
  localparam longint TWO24   = 64'd16777216;
  localparam longint C_RESET = 20;           // rtl/fracn_ptr.sv
  localparam longint N_FIRST = 16;           // first divider cycle n of the mean window
  localparam int     MEAN_MIN_PHASE    = 65536;
  localparam int     MEAN_MIN_FALLBACK = 262144;

  // ---------------------------------------------------------------- the design
  logic        refclk = 1'b0;
  logic        divclk = 1'b0;
  logic        rst_n  = 1'b1;                // each case asserts it
  logic [4:0]  preset_n        = 5'd16;
  logic [23:0] preset_f        = 24'd0;
  logic        preset_fallback = 1'b0;
  logic [8:0]  preset_band     = 9'd0;
  logic [3:0]  preset_icp      = 4'd0;
  logic [1:0]  preset_bleed    = 2'd0;
  logic        preset_hold     = 1'b0;
  logic        preset_en       = 1'b0;
  logic        preset_wsel     = 1'b0;
  wire  [5:0]  c;
  wire  [2:0]  p;
  wire  [8:0]  band;
  wire  [3:0]  icp;
  wire  [1:0]  bleed;
  wire         hold, en, wsel;

  fracn_logic dut (
    .refclk, .divclk, .rst_n,
    .preset_n, .preset_f, .preset_fallback, .preset_band, .preset_icp, .preset_bleed,
    .preset_hold, .preset_en, .preset_wsel,
    .c, .p, .band, .icp, .bleed, .hold, .en, .wsel
  );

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
    longint p_model, c_model, s_model, s_prev, t;
    longint cn, pn, pn_1, per8, s_out, c_now, p_now;
    longint sum8, sum_s, p_start, err24, wraps_up, wraps_dn;
    longint c_prev, p_prev;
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

    // Presets, then an asynchronous reset between clock edges.
    preset_n        = n_int[4:0];
    preset_f        = f_frac[23:0];
    preset_fallback = fb[0];
    preset_band     = 9'(n_int * 37 + fb);        // arbitrary codes, checked at the outputs
    preset_icp      = 4'(n_int + 3);
    preset_bleed    = 2'(n_int);
    preset_hold     = fb[0];
    preset_en       = 1'b1;
    preset_wsel     = fb[0];
    @(negedge divclk);
    #0.37 rst_n = 1'b0;
    #0.01;
    if (c !== 6'(C_RESET) || p !== 3'd0) fail(0, $sformatf("in reset c=%0d p=%0d", c, p));
    repeat (3) @(posedge refclk);
    @(posedge divclk);
    #0.9 rst_n = 1'b1;                            // between edges

    // The release: three edges with the outputs held.
    for (int i = 1; i <= 3; i++) begin
      @(posedge divclk);
      #(T_DIV / 2.0);
      if (c !== 6'(C_RESET) || p !== 3'd0) fail(0, $sformatf("edge %0d of the release: c=%0d p=%0d", i, c, p));
    end

    // Model from the documented start: P[1] = P[2] = 0, C[2] = C_RESET.
    acc1 = 0; acc2 = 0; acc3 = 0; c2_1 = 0; c3_1 = 0; c3_2 = 0;
    p_model = 0;                                  // P[n-1] for the next n
    s_prev  = 0;
    c_prev  = C_RESET;                            // c at edge m-1, that is C[m+1]
    p_prev  = 0;                                  // p at edge m-1, that is P[m]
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
        if (p_now != p_model) fail(2, $sformatf("edge %0d: p=%0d, model P[%0d]=%0d", m, p_now, m + 1, p_model));
        p_model = t - 8 * floordiv(t, 8);
      end else begin
        s_model = yv;
        c_model = n_int + yv;
        if (p_now != 0) fail(2, $sformatf("edge %0d: p=%0d, model P[%0d]=0", m, p_now, m + 1));
        p_model = 0;
      end
      if (c_now != c_model) fail(1, $sformatf("edge %0d: c=%0d, model C[%0d]=%0d", m, c_now, n, c_model));
      if ((^{c, p}) === 1'bx) fail(1, $sformatf("edge %0d: unknown output", m));

      // Checks on the outputs alone for divider cycle m+1: C[m+1] = c at edge m-1,
      // P[m+1] = p at edge m, P[m] = p at edge m-1; s_prev is the model's s[m+1].
      if (m >= 2) begin
        cn   = c_prev;
        pn   = p_now;
        pn_1 = p_prev;
        per8 = 8 * cn + pn - pn_1;                // the period in eighths of T
        if (fb == 0) begin
          s_out = 8 * (cn - nr) + pn - pn_1;
          if (cn < nr - 1 || cn > nr + 1 || cn < 15 || cn > 27)
            fail(3, $sformatf("C[%0d]=%0d with Nr=%0d", m + 1, cn, nr));
          if (s_out < -7 || s_out > 7)
            fail(4, $sformatf("s[%0d]=%0d from the outputs", m + 1, s_out));
          if (per8 != 8 * nr + s_prev)
            fail(5, $sformatf("cycle %0d: 8C+dP=%0d, 8Nr+s=%0d", m + 1, per8, 8 * nr + s_prev));
          if (pn != (pn_1 + s_prev) - 8 * floordiv(pn_1 + s_prev, 8) || cn - nr != floordiv(pn_1 + s_prev, 8)
              || (cn == nr + 1 && !(pn < pn_1)) || (cn == nr - 1 && !(pn > pn_1)))
            fail(6, $sformatf("cycle %0d: P %0d->%0d, s=%0d, C=%0d, Nr=%0d", m + 1, pn_1, pn, s_prev, cn, nr));
        end else begin
          if (cn < n_int - 3 || cn > n_int + 4 || cn < 13 || cn > 29)
            fail(3, $sformatf("C[%0d]=%0d with N=%0d", m + 1, cn, n_int));
          if (cn - n_int < -3 || cn - n_int > 4)
            fail(4, $sformatf("y[%0d]=%0d from the outputs", m + 1, cn - n_int));
          if (cn != n_int + s_prev)
            fail(5, $sformatf("cycle %0d: C=%0d, N+y=%0d", m + 1, cn, n_int + s_prev));
          if (pn != 0 || pn_1 != 0)
            fail(6, $sformatf("cycle %0d: P %0d->%0d in fallback", m + 1, pn_1, pn));
        end
        // The mean window: divider cycles N_FIRST .. N_FIRST+cycles-1.
        if (m + 1 == N_FIRST) p_start = pn_1;
        if (m + 1 >= N_FIRST && m + 1 < N_FIRST + cycles) begin
          sum8  = sum8 + per8;
          sum_s = sum_s + s_prev;
          if (fb == 0 && cn == nr + 1) wraps_up++;
          if (fb == 0 && cn == nr - 1) wraps_dn++;
          if (m + 1 == N_FIRST + cycles - 1 && fb == 0 && 8 * (wraps_up - wraps_dn) != sum_s - (pn - p_start))
            fail(6, $sformatf("wraps +%0d -%0d against sum s=%0d, P %0d->%0d", wraps_up, wraps_dn, sum_s, p_start, pn));
        end
      end
      s_prev = s_model;
      c_prev = c_now;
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
    if (band !== preset_band || icp !== preset_icp || bleed !== preset_bleed || hold !== preset_hold
        || en !== preset_en || wsel !== preset_wsel)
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
