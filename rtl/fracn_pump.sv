`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_pump: pump current table, bleed and lock window
// -------------------------------------------------------------------------------------------------

module fracn_pump (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] nf_n,
  input  logic       nf_round,
  input  logic       fallback,
  input  logic       pump_manual,
  input  logic [3:0] pump_icp,
  input  logic [1:0] pump_bleed,
  output logic [3:0] icp,
  output logic [1:0] bleed,
  output logic       wsel
);

  // Icp = 6.49 uA x round(N.F): 135 uA at N.F = 20.8, code k gives 80 + 11.33 k uA
  logic [5:0] n_round;
  logic [3:0] icp_table;

  assign n_round = {1'b0, nf_n} + {5'd0, nf_round};

  always_comb begin
    case (n_round)
      6'd16:        icp_table = 4'd2;
      6'd17, 6'd18: icp_table = 4'd3;
      6'd19, 6'd20: icp_table = 4'd4;
      6'd21:        icp_table = 4'd5;
      6'd22, 6'd23: icp_table = 4'd6;
      6'd24, 6'd25: icp_table = 4'd7;
      6'd26:        icp_table = 4'd8;
      default:      icp_table = 4'd5;
    endcase
  end

  // Run fallback with no bleed, because its detector crosses zero
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      icp   <= 4'd5;
      bleed <= 2'd0;
      wsel  <= 1'b0;
    end else begin
      icp   <= pump_manual ? pump_icp   : icp_table;
      bleed <= pump_manual ? pump_bleed : (fallback ? 2'd0 : 2'd1);
      wsel  <= fallback;
    end
  end

endmodule
