`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_apb: APB register block on REFCLK
// -------------------------------------------------------------------------------------------------

module fracn_apb (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // settings
  output logic        ctrl_start,
  output logic        ctrl_fallback,
  output logic        ctrl_manual,
  output logic        ctrl_track,
  output logic [4:0]  nf_n,
  output logic [23:0] nf_f,
  output logic [8:0]  band_manual,
  output logic [15:0] settle_cycles,
  output logic [3:0]  pump_icp,
  output logic [1:0]  pump_bleed,
  output logic        pump_manual,

  // status
  input  logic        lock,
  input  logic        lol_event,
  input  logic        cal_err,
  input  logic [3:0]  state,
  input  logic [8:0]  band,
  output logic        lol_sticky
);

  // ---------------------------------------------------------------------------------- map
  localparam logic [7:0] ADDR_CTRL   = 8'h00;
  localparam logic [7:0] ADDR_NF     = 8'h04;
  localparam logic [7:0] ADDR_BAND   = 8'h08;
  localparam logic [7:0] ADDR_SETTLE = 8'h0C;
  localparam logic [7:0] ADDR_STATUS = 8'h10;
  localparam logic [7:0] ADDR_PUMP   = 8'h14;

  localparam logic [28:0] NF_LOW     = {5'd16, 24'd0};         // 16.0
  localparam logic [28:0] NF_HIGH    = {5'd25, 24'h99999A};    // 25.6 rounded up
  localparam logic [15:0] SETTLE_MIN = 16'd12500;              // 100 us at 125 MHz

  // ---------------------------------------------------------------------------------- decode
  logic access, write, mapped, refuse;

  assign access = psel & penable;
  assign write  = access & pwrite;

  always_comb begin
    case (paddr)
      ADDR_CTRL, ADDR_NF, ADDR_BAND, ADDR_SETTLE, ADDR_STATUS, ADDR_PUMP: mapped = 1'b1;
      default:                                                           mapped = 1'b0;
    endcase
  end

  always_comb begin
    case (paddr)
      ADDR_NF:     refuse = pwdata[31:29] != 3'd0 || pwdata[28:0] < NF_LOW || pwdata[28:0] > NF_HIGH;
      ADDR_BAND:   refuse = pwdata[31:9] != 23'd0;
      ADDR_SETTLE: refuse = pwdata[31:16] != 16'd0 || pwdata[15:0] < SETTLE_MIN;
      default:     refuse = 1'b0;
    endcase
  end

  assign pready  = 1'b1;
  assign pslverr = access & (!mapped | (pwrite & refuse));

  // ---------------------------------------------------------------------------------- registers
  logic       refused;
  logic [7:0] lol_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl_start    <= 1'b0;
      ctrl_fallback <= 1'b0;
      ctrl_manual   <= 1'b0;
      ctrl_track    <= 1'b1;
      nf_n          <= 5'd20;
      nf_f          <= 24'd0;
      band_manual   <= 9'b10000_1000;
      settle_cycles <= SETTLE_MIN;
      pump_icp      <= 4'd5;
      pump_bleed    <= 2'd0;
      pump_manual   <= 1'b0;
      refused       <= 1'b0;
      lol_sticky    <= 1'b0;
      lol_count     <= '0;
    end else begin
      if (write && mapped && !refuse) begin
        case (paddr)
          ADDR_CTRL:   {ctrl_track, ctrl_manual, ctrl_fallback, ctrl_start} <= pwdata[3:0];
          ADDR_NF:     {nf_n, nf_f} <= pwdata[28:0];
          ADDR_BAND:   band_manual <= pwdata[8:0];
          ADDR_SETTLE: settle_cycles <= pwdata[15:0];
          ADDR_PUMP:   {pump_manual, pump_bleed, pump_icp} <= {pwdata[8], pwdata[5:0]};
          default: ;
        endcase
      end

      // Let a new loss of lock win over a clear in the same cycle
      if (write && paddr == ADDR_STATUS && pwdata[1]) lol_sticky <= 1'b0;
      if (lol_event)                                  lol_sticky <= 1'b1;

      if (write && paddr == ADDR_STATUS && pwdata[3]) refused <= 1'b0;
      if (write && mapped && refuse)                  refused <= 1'b1;

      if (lol_event && lol_count != 8'd255) lol_count <= lol_count + 8'd1;
    end
  end

  // ---------------------------------------------------------------------------------- read
  always_comb begin
    case (paddr)
      ADDR_CTRL:   prdata = {28'd0, ctrl_track, ctrl_manual, ctrl_fallback, ctrl_start};
      ADDR_NF:     prdata = {3'd0, nf_n, nf_f};
      ADDR_BAND:   prdata = {23'd0, band_manual};
      ADDR_SETTLE: prdata = {16'd0, settle_cycles};
      ADDR_STATUS: prdata = {7'd0, band, lol_count, state, refused, cal_err, lol_sticky, lock};
      ADDR_PUMP:   prdata = {23'd0, pump_manual, 2'd0, pump_bleed, pump_icp};
      default:     prdata = '0;
    endcase
  end

endmodule
