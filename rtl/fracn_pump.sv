`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_pump: pump current table, bleed and lock window
// -------------------------------------------------------------------------------------------------

module fracn_pump (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [8:0] band,
  input  logic       fallback,
  input  logic       pump_manual,
  input  logic [3:0] pump_icp,
  input  logic [1:0] pump_bleed,
  output logic [3:0] icp,
  output logic [1:0] bleed,
  output logic       wsel
);

  // ---------------------------------------------------------------------------------- table by band
  // Icp = 6.49 uA x f/125 MHz, with f the band's frequency at vmid: 135 uA at 2.6 GHz, and code k
  // gives 80 + 11.33 k uA. Index the whole nine-bit code, because the DAC is linear in it and a
  // coarse step moves f by 2 to 9%, against the table's step of 8%. Code k starts where f
  // crosses its lower half step, (80 + 11.33 (k - 0.5)) uA / 6.49 uA x 125 MHz.
  // Band frequencies: tuning bench at tt on the schematic, the mean of its -40 and 125 C runs
  // (their six transient points, each band's itune at vmid from its DAC step of 0.909 uA).
  // Band c at fine 8 runs at 1.459 GHz (c = 0), 2.614 GHz (c = 10), 4.453 GHz (c = 31).
  logic [3:0] icp_table;

  always_comb begin
    //                                           first band code of the step
    if      (band >= 9'd466) icp_table = 4'd13;  // coarse 29, fine  2, 4.269 GHz
    else if (band >= 9'd422) icp_table = 4'd12;  // coarse 26, fine  6, 4.050 GHz
    else if (band >= 9'd380) icp_table = 4'd11;  // coarse 23, fine 12, 3.832 GHz
    else if (band >= 9'd339) icp_table = 4'd10;  // coarse 21, fine  3, 3.614 GHz
    else if (band >= 9'd299) icp_table = 4'd9;   // coarse 18, fine 11, 3.396 GHz
    else if (band >= 9'd261) icp_table = 4'd8;   // coarse 16, fine  5, 3.178 GHz
    else if (band >= 9'd224) icp_table = 4'd7;   // coarse 14, fine  0, 2.959 GHz
    else if (band >= 9'd188) icp_table = 4'd6;   // coarse 11, fine 12, 2.741 GHz
    else if (band >= 9'd154) icp_table = 4'd5;   // coarse  9, fine 10, 2.523 GHz
    else if (band >= 9'd122) icp_table = 4'd4;   // coarse  7, fine 10, 2.305 GHz
    else if (band >= 9'd91)  icp_table = 4'd3;   // coarse  5, fine 11, 2.086 GHz
    else if (band >= 9'd61)  icp_table = 4'd2;   // coarse  3, fine 13, 1.868 GHz
    else if (band >= 9'd32)  icp_table = 4'd1;   // coarse  2, fine  0, 1.650 GHz
    else                     icp_table = 4'd0;
  end

  // ---------------------------------------------------------------------------------- outputs
  // Register the code, so that search and drift steps of the band reach the pump one REFCLK
  // cycle later as a single clean change of all four bits.
  // Run fallback with no bleed, because its detector crosses zero.
  // Bleed code 2 in phase-switched mode (2.55% of Icp, about 200 ps of offset): code 1 (122 ps)
  // sits inside the modulator's +-156 ps excursion at 3.2 GHz (R9, T15).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      icp   <= 4'd5;
      bleed <= 2'd0;
      wsel  <= 1'b0;
    end else begin
      icp   <= pump_manual ? pump_icp   : icp_table;
      bleed <= pump_manual ? pump_bleed : (fallback ? 2'd0 : 2'd2);
      wsel  <= fallback;
    end
  end

endmodule
