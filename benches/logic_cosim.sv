`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// logic_cosim: the logic as the loop decks' d_cosim instance
// -------------------------------------------------------------------------------------------------

// Keep one input and one output vector, because Verilator orders a top's ports itself while
// d_cosim takes the bits in vector order, most significant first:
//   vin  = {divclk, refclk, rst_n, pe_ok, vc_hi, vc_lo}
//   vout = {c5..c0, p2..p0, b8..b0, icp3..icp0, bleed1, bleed0, hold, en, wsel, lock, lol, cal_err}
//
// presets.txt in the working folder holds one line of integers (lines starting with '#' are
// comments):
//   N  F  mode  band  icp  bleed  hold  en  wsel  [start]
// with N 16..25, F 0..16777215 (N.F = N + F/2^24, 16.0 to 25.6), mode 0 phase-switched or 1
// fallback, band 0..511, icp 0..15, bleed 0..3, hold, en, wsel and start 0 or 1.
//
// start = 0 writes the presets through APB once the REFCLK domain is out of reset (NF, BAND,
// PUMP with its manual bit, then CTRL with start, manual and the mode), so hold, en and wsel then
// follow the sequencer from its idle state. start = 1 is a configured start: at time 0 the logic
// holds what those writes and a locked sequencer leave, with the DIVCLK side at P = 0,
// C = round(N.F) (N in fallback) and the modulator cleared, so a deck that keeps rst_n high sees
// the presets on the outputs from time 0. hold must then be 0, en 1 and wsel equal to mode.

module logic_cosim (
  input  logic [5:0]  vin,
  output logic [29:0] vout
);

  // ---------------------------------------------------------------------------------- presets
  logic [4:0]  preset_n;
  logic [23:0] preset_f;
  logic        preset_mode;
  logic [8:0]  preset_band;
  logic [3:0]  preset_icp;
  logic [1:0]  preset_bleed;
  logic        preset_start;

  initial begin : read_presets
    int    fd, fields;
    int    v_n, v_f, v_mode, v_band, v_icp, v_bleed, v_hold, v_en, v_wsel, v_start;
    string line;

    fd = $fopen("presets.txt", "r");
    if (fd == 0) $fatal(1, "logic_cosim: presets.txt not found in the working folder");
    fields  = 0;
    v_start = 0;
    while (fields < 9 && !$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d",
                       v_n, v_f, v_mode, v_band, v_icp, v_bleed, v_hold, v_en, v_wsel, v_start);
      if (fields < 9) $fatal(1, "logic_cosim: presets.txt: expected nine or ten integers, got: %s", line);
      if (fields == 9) v_start = 0;
    end
    $fclose(fd);
    if (fields < 9) $fatal(1, "logic_cosim: presets.txt holds no preset line");

    if (v_n < 16 || v_n > 25 || v_f < 0 || v_f > 16777215 || v_mode < 0 || v_mode > 1 ||
        (v_n == 25 && v_f > 10066330) || v_band < 0 || v_band > 511 || v_icp < 0 || v_icp > 15 ||
        v_bleed < 0 || v_bleed > 3 || v_hold < 0 || v_hold > 1 || v_en < 0 || v_en > 1 ||
        v_wsel < 0 || v_wsel > 1 || v_start < 0 || v_start > 1)
      $fatal(1, "logic_cosim: presets.txt: a value is out of range: %s", line);
    if (v_start == 1 && (v_hold != 0 || v_en != 1 || v_wsel != v_mode))
      $fatal(1, "logic_cosim: presets.txt: a configured start needs hold 0, en 1 and wsel = mode: %s", line);

    preset_n     = v_n[4:0];
    preset_f     = v_f[23:0];
    preset_mode  = v_mode[0];
    preset_band  = v_band[8:0];
    preset_icp   = v_icp[3:0];
    preset_bleed = v_bleed[1:0];
    preset_start = v_start[0];
    if (preset_start) configured_start();
    $display("logic_cosim: presets N=%0d F=%0d (N.F=%.9f) mode=%0d band=%0d icp=%0d bleed=%0d start=%0d",
             v_n, v_f, v_n + v_f / 16777216.0, v_mode, v_band, v_icp, v_bleed, v_start);
  end

  // ---------------------------------------------------------------------------------- logic
  logic        divclk, refclk, rst_n, pe_ok, vc_hi, vc_lo;
  logic        psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata;
  // APB responses unread: the writes are in range by the checks above
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] prdata;
  logic        pready, pslverr;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0]  c;
  logic [2:0]  p;
  logic [8:0]  band;
  logic [3:0]  icp;
  logic [1:0]  bleed;
  logic        hold, en, wsel, lock, lol, cal_err;

  assign {divclk, refclk, rst_n, pe_ok, vc_hi, vc_lo} = vin;

  fracn_logic u_logic (
    .refclk  (refclk),
    .divclk  (divclk),
    .rst_n   (rst_n),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .pready  (pready),
    .pslverr (pslverr),
    .pe_ok   (pe_ok),
    .vc_hi   (vc_hi),
    .vc_lo   (vc_lo),
    .c       (c),
    .p       (p),
    .band    (band),
    .icp     (icp),
    .bleed   (bleed),
    .hold    (hold),
    .en      (en),
    .wsel    (wsel),
    .lock    (lock),
    .lol     (lol),
    .cal_err (cal_err)
  );

  assign vout = {c, p, band, icp, bleed, hold, en, wsel, lock, lol, cal_err};

  // ---------------------------------------------------------------------------------- APB writes
  // Four writes, each a setup and an access cycle, after four REFCLK cycles out of reset
  logic [3:0] step;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) step <= 4'd0;
    else if (step != 4'd15) step <= step + 4'd1;
  end

  always_comb begin
    psel    = step >= 4'd4 && step < 4'd12;
    penable = step[0];
    pwrite  = 1'b1;
    case (step[3:1])
      3'd2:    begin paddr = 8'h04; pwdata = {3'd0, preset_n, preset_f}; end
      3'd3:    begin paddr = 8'h08; pwdata = {23'd0, preset_band}; end
      3'd4:    begin paddr = 8'h14; pwdata = {23'd0, 1'b1, 2'd0, preset_bleed, preset_icp}; end
      default: begin paddr = 8'h00; pwdata = {28'd0, 1'b1, 1'b1, preset_mode, 1'b1}; end
    endcase
  end

  // ---------------------------------------------------------------------------------- configured start
  // Write the state of reset, configuration and a locked sequencer into the flops at time 0
  task automatic configured_start();
    logic [5:0] nr;
    nr = {1'b0, preset_n} + {5'b0, preset_f[23]};

    step = 4'd15;

    u_logic.u_rst_ref.meta_n    = 1'b1;
    u_logic.u_rst_ref.rst_dom_n = 1'b1;
    u_logic.u_rst_div.meta_n    = 1'b1;
    u_logic.u_rst_div.rst_dom_n = 1'b1;

    u_logic.u_apb.ctrl_start    = 1'b1;
    u_logic.u_apb.ctrl_fallback = preset_mode;
    u_logic.u_apb.ctrl_manual   = 1'b1;
    u_logic.u_apb.ctrl_track    = 1'b1;
    u_logic.u_apb.nf_n          = preset_n;
    u_logic.u_apb.nf_f          = preset_f;
    u_logic.u_apb.band_manual   = preset_band;
    u_logic.u_apb.pump_icp      = preset_icp;
    u_logic.u_apb.pump_bleed    = preset_bleed;
    u_logic.u_apb.pump_manual   = 1'b1;

    u_logic.u_seq.state  = 4'd4;
    u_logic.u_seq.band   = preset_band;
    u_logic.u_seq.hold   = 1'b0;
    u_logic.u_seq.en     = 1'b1;
    u_logic.u_seq.search = 1'b0;
    u_logic.u_seq.lock   = 1'b1;

    u_logic.u_pump.icp   = preset_icp;
    u_logic.u_pump.bleed = preset_bleed;
    u_logic.u_pump.wsel  = preset_mode;

    u_logic.u_handshake.held     = {1'b0, preset_mode, preset_n, preset_f};
    u_logic.u_handshake.settings = {1'b0, preset_mode, preset_n, preset_f};

    u_logic.u_watchdog.u_sync_div.meta = 5'b000_10;
    u_logic.u_watchdog.u_sync_div.q    = 5'b000_10;

    u_logic.u_ptr.nr        = nr;
    u_logic.u_ptr.nr_dn     = nr - 6'd1;
    u_logic.u_ptr.nr_up     = nr + 6'd1;
    u_logic.u_ptr.n_base    = {1'b0, preset_n};
    u_logic.u_ptr.k         = $signed(preset_f[23:21]);
    u_logic.u_ptr.fb        = preset_mode;
    u_logic.u_ptr.hunt      = 1'b0;
    u_logic.u_ptr.x         = preset_mode ? preset_f : {preset_f[20:0], 3'b000};
    u_logic.u_ptr.rst_ptr_n = 1'b1;
    u_logic.u_ptr.hunt_ptr  = 1'b0;
    u_logic.u_ptr.c         = preset_mode ? {1'b0, preset_n} : nr;
    u_logic.u_ptr.p         = 3'd0;
    $display("logic_cosim: configured start, c=%0d p=0", u_logic.u_ptr.c);
  endtask

endmodule
