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
  logic toggle;
  logic flag_ref, flag_ref_last;

  fracn_sync u_sync_flag (.clk(refclk), .rst_n(refrst_n), .d(flag), .q(flag_ref));

  always_ff @(posedge refclk or negedge refrst_n) begin
    if (!refrst_n) begin
      toggle        <= 1'b0;
      flag_ref_last <= 1'b0;
    end else begin
      toggle        <= ~toggle;
      flag_ref_last <= flag_ref;
    end
  end

  assign event_o = flag_ref & ~flag_ref_last;

  // ---------------------------------------------------------------------------------- DIVCLK side
  // Arm only while locked: DIVCLK then runs near 125 MHz and sees the REFCLK toggle move every
  // cycle, whereas a slow search DIVCLK could alias it.
  logic       toggle_div, toggle_last, armed, clear;
  logic [3:0] quiet;

  fracn_sync #(.WIDTH(3)) u_sync_div (
    .clk   (divclk),
    .rst_n (divrst_n),
    .d     ({toggle, lock, flag_ref}),
    .q     ({toggle_div, armed, clear})
  );

  always_ff @(posedge divclk or negedge divrst_n) begin
    if (!divrst_n) begin
      toggle_last <= 1'b0;
      quiet       <= '0;
      flag        <= 1'b0;
    end else begin
      toggle_last <= toggle_div;

      if (toggle_div != toggle_last || !armed) quiet <= '0;
      else if (quiet != 4'(LIMIT))             quiet <= quiet + 4'd1;

      if (clear)                                    flag <= 1'b0;
      else if (armed && quiet == 4'(LIMIT - 1) && toggle_div == toggle_last) flag <= 1'b1;
    end
  end

endmodule
