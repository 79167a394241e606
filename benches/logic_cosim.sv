`timescale 1ns/1ps
// logic_cosim: the logic (rtl/fracn_logic.sv) as the d_cosim instance of the loop decks.
// Bench level, not synthesised: `make cosim` builds it with ngspice's Verilator script into
// build/cosim/fracn_cosim.so, and benches/logic.inc puts it into a deck.
//
// Ports: ONE input vector and ONE output vector, because Verilator orders a top's ports by itself
// while d_cosim takes its bits in vector order, most significant bit first:
//   vin  = {divclk, refclk, rst_n}                                              (3 bits)
//   vout = {c5..c0, p2..p0, b8..b0, icp3..icp0, bleed1, bleed0, hold, en, wsel}  (27 bits)
//
// Presets: read once at time 0 from presets.txt in the simulator's working folder (the run
// folder; the loop's measuring script and `make logic-demo` write it there), so that one build
// serves every deck. Format: lines starting with '#' are comments; the first other line holds
// nine decimal integers separated by blanks:
//   N  F  mode  band  icp  bleed  hold  en  wsel
//   N     16 .. 25          integer part of N.F
//   F     0 .. 16777215     fractional part times 2^24 (N.F = N + F/2^24)
//   mode  0 or 1            0 phase-switched, 1 pulse-swallow fallback
//   band  0 .. 511          band DAC code, b8..b4 coarse and b3..b0 fine
//   icp   0 .. 15           pump current code
//   bleed 0 .. 3            pump bleed code
//   hold, en, wsel  0 or 1
//   start 0 or 1 (optional, 0 if absent)
//         0: the logic starts as after power-up: its registers are what Verilator starts them
//            at until rst_n resets them, and the presets reach the outputs by the reset
//            sequence (fracn_logic);
//         1: a configured start, for the loop decks, which start from preset codes: at time 0
//            the logic is in the state that reset and configuration leave it in (both domains
//            out of reset, the presets in the REFCLK registers and in the DIVCLK settings
//            register, the N.F decode loaded, the pointer at P = 0 with C = round(N.F), the
//            modulator cleared), so that its outputs hold the presets from time 0 and the
//            deck keeps rst_n high. The modulator's pipeline then fills as after a reset.
// Example, N.F = 25.6 phase-switched: "25 10066330 0 264 5 1 0 1 0".
// A missing file or a value out of range stops the simulation ($fatal), so no run goes on with
// presets it did not ask for.

module logic_cosim (
  input  logic [2:0]  vin,
  output logic [26:0] vout
);

  logic [4:0]  pre_n;
  logic [23:0] pre_f;
  logic        pre_mode;
  logic [8:0]  pre_band;
  logic [3:0]  pre_icp;
  logic [1:0]  pre_bleed;
  logic        pre_hold, pre_en, pre_wsel;

  initial begin : read_presets
    int    fd, r;
    int    v_n, v_f, v_mode, v_band, v_icp, v_bleed, v_hold, v_en, v_wsel, v_start;
    string line;
    fd = $fopen("presets.txt", "r");
    if (fd == 0) $fatal(1, "logic_cosim: presets.txt not found in the working folder");
    r = 0;
    v_start = 0;
    while (r < 9 && !$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      r = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d",
                  v_n, v_f, v_mode, v_band, v_icp, v_bleed, v_hold, v_en, v_wsel, v_start);
      if (r < 9) $fatal(1, "logic_cosim: presets.txt: expected nine or ten integers, got: %s", line);
      if (r == 9) v_start = 0;
    end
    $fclose(fd);
    if (r < 9) $fatal(1, "logic_cosim: presets.txt holds no preset line");
    if (v_n < 16 || v_n > 25 || v_f < 0 || v_f > 16777215 || v_mode < 0 || v_mode > 1 ||
        v_band < 0 || v_band > 511 || v_icp < 0 || v_icp > 15 || v_bleed < 0 || v_bleed > 3 ||
        v_hold < 0 || v_hold > 1 || v_en < 0 || v_en > 1 || v_wsel < 0 || v_wsel > 1 ||
        v_start < 0 || v_start > 1)
      $fatal(1, "logic_cosim: presets.txt: a value is out of range: %s", line);
    pre_n     = v_n[4:0];
    pre_f     = v_f[23:0];
    pre_mode  = v_mode[0];
    pre_band  = v_band[8:0];
    pre_icp   = v_icp[3:0];
    pre_bleed = v_bleed[1:0];
    pre_hold  = v_hold[0];
    pre_en    = v_en[0];
    pre_wsel  = v_wsel[0];
    if (v_start == 1) configured_start();
    $display("logic_cosim: presets N=%0d F=%0d (N.F=%.9f) mode=%0d band=%0d icp=%0d bleed=%0d hold=%0d en=%0d wsel=%0d",
             v_n, v_f, v_n + v_f / 16777216.0, v_mode, v_band, v_icp, v_bleed, v_hold, v_en, v_wsel);
  end

  logic [5:0] c;
  logic [2:0] p;
  logic [8:0] band;
  logic [3:0] icp;
  logic [1:0] bleed;
  logic       hold, en, wsel;

  fracn_logic u_logic (
    .refclk          (vin[1]),
    .divclk          (vin[2]),
    .rst_n           (vin[0]),
    .preset_n        (pre_n),
    .preset_f        (pre_f),
    .preset_fallback (pre_mode),
    .preset_band     (pre_band),
    .preset_icp      (pre_icp),
    .preset_bleed    (pre_bleed),
    .preset_hold     (pre_hold),
    .preset_en       (pre_en),
    .preset_wsel     (pre_wsel),
    .c               (c),
    .p               (p),
    .band            (band),
    .icp             (icp),
    .bleed           (bleed),
    .hold            (hold),
    .en              (en),
    .wsel            (wsel)
  );

  assign vout = {c, p, band, icp, bleed, hold, en, wsel};

  // The configured start (start = 1): the state that reset and configuration leave the logic in,
  // written into its registers at time 0 (rtl/fracn_logic.sv, fracn_ptr.sv, fracn_rst_sync.sv
  // name them). The modulator's registers stay at Verilator's initial zeros, its reset state.
  task automatic configured_start();
    logic [5:0] nr;
    nr = {1'b0, pre_n} + {5'b0, pre_f[23]};
    u_logic.u_rst_ref.meta_n    = 1'b1;
    u_logic.u_rst_ref.rst_dom_n = 1'b1;
    u_logic.u_rst_div.meta_n    = 1'b1;
    u_logic.u_rst_div.rst_dom_n = 1'b1;
    u_logic.band  = pre_band;
    u_logic.icp   = pre_icp;
    u_logic.bleed = pre_bleed;
    u_logic.hold  = pre_hold;
    u_logic.en    = pre_en;
    u_logic.wsel  = pre_wsel;
    u_logic.set_n        = pre_n;
    u_logic.set_f        = pre_f;
    u_logic.set_fallback = pre_mode;
    u_logic.u_ptr.nr     = nr;
    u_logic.u_ptr.nr_dn  = nr - 6'd1;
    u_logic.u_ptr.nr_up  = nr + 6'd1;
    u_logic.u_ptr.n_base = {1'b0, pre_n};
    u_logic.u_ptr.k      = $signed(pre_f[23:21]);
    u_logic.u_ptr.fb     = pre_mode;
    u_logic.u_ptr.x      = pre_mode ? pre_f : {pre_f[20:0], 3'b000};
    u_logic.u_ptr.rst_ptr_n = 1'b1;
    u_logic.u_ptr.ptr    = 3'd0;
    u_logic.u_ptr.c      = pre_mode ? {1'b0, pre_n} : nr;
    u_logic.u_ptr.p      = 3'd0;
    $display("logic_cosim: configured start, c=%0d p=0", u_logic.u_ptr.c);
  endtask

endmodule
