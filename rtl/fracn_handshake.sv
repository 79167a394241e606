`timescale 1ns/1ps
// -------------------------------------------------------------------------------------------------
// fracn_handshake: settings from REFCLK to DIVCLK, toggle and hold
// -------------------------------------------------------------------------------------------------

module fracn_handshake #(
  parameter int               WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             refclk,
  input  logic             refrst_n,
  input  logic [WIDTH-1:0] word,
  input  logic             divclk,
  input  logic             divrst_n,
  output logic [WIDTH-1:0] settings
);

  // ---------------------------------------------------------------------------------- REFCLK side
  // The held word must not move from the request toggle until the acknowledge returns, because
  // the DIVCLK side copies it two flops after the toggle.
  logic [WIDTH-1:0] held;
  logic             request;
  logic             acknowledge;
  logic             acknowledge_ref;

  fracn_sync u_sync_ack (.clk(refclk), .rst_n(refrst_n), .d(acknowledge), .q(acknowledge_ref));

  always_ff @(posedge refclk or negedge refrst_n) begin
    if (!refrst_n) begin
      held    <= RESET;
      request <= 1'b0;
    end else if (request == acknowledge_ref && word != held) begin
      held    <= word;
      request <= ~request;
    end
  end

  // ---------------------------------------------------------------------------------- DIVCLK side
  logic request_div;

  fracn_sync u_sync_req (.clk(divclk), .rst_n(divrst_n), .d(request), .q(request_div));

  always_ff @(posedge divclk or negedge divrst_n) begin
    if (!divrst_n) begin
      settings    <= RESET;
      acknowledge <= 1'b0;
    end else if (request_div != acknowledge) begin
      settings    <= held;
      acknowledge <= request_div;
    end
  end

endmodule
