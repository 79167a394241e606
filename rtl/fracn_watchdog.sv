`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_watchdog: lost REFCLK flagged from the DIVCLK side
// -------------------------------------------------------------------------------------------------

module fracn_watchdog (
  input  logic refclk,
  input  logic refrst_n,
  input  logic lock,
  output logic event_o,
  input  logic divclk,
  input  logic divrst_n,
  output logic flag
);

  localparam int LIMIT = 8;

  // ---------------------------------------------------------------------------------- REFCLK side
  // Count REFCLK edges in three-bit Gray code rather than toggling a flop, because a locked
  // DIVCLK whose edges fall alternately before and after the REFCLK edges sees a toggle stand
  // still, while the count moves on every sample that follows a REFCLK edge.
  logic [2:0] ticks, ticks_gray;
  logic       flag_ref, flag_ref_last;

  fracn_sync u_sync_flag (.clk(refclk), .rst_n(refrst_n), .d(flag), .q(flag_ref));

  always_ff @(posedge refclk or negedge refrst_n) begin
    if (!refrst_n) begin
      ticks         <= '0;
      ticks_gray    <= '0;
      flag_ref_last <= 1'b0;
    end else begin
      ticks         <= ticks + 3'd1;
      ticks_gray    <= ticks ^ (ticks >> 1);
      flag_ref_last <= flag_ref;
    end
  end

  assign event_o = flag_ref & ~flag_ref_last;

  // ---------------------------------------------------------------------------------- DIVCLK side
  // Arm only while locked, so that a slow DIVCLK in search never sees the count wrap
  logic [2:0] ticks_div, ticks_last;
  logic       armed, clear, still;
  logic [3:0] quiet;

  fracn_sync #(.WIDTH(5)) u_sync_div (
    .clk   (divclk),
    .rst_n (divrst_n),
    .d     ({ticks_gray, lock, flag_ref}),
    .q     ({ticks_div, armed, clear})
  );

  assign still = ticks_div == ticks_last;

  always_ff @(posedge divclk or negedge divrst_n) begin
    if (!divrst_n) begin
      ticks_last <= '0;
      quiet      <= '0;
      flag       <= 1'b0;
    end else begin
      ticks_last <= ticks_div;

      if (!still || !armed)        quiet <= '0;
      else if (quiet != 4'(LIMIT)) quiet <= quiet + 4'd1;

      if (clear)                                            flag <= 1'b0;
      else if (armed && still && quiet == 4'(LIMIT - 1)) flag <= 1'b1;
    end
  end

endmodule
