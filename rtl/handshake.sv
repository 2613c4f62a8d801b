`timescale 1ns/1ps
module handshake #(
  parameter int WIDTH = 8
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic             send,
  input  logic             abort,
  input  logic [WIDTH-1:0] source_data,
  output logic             busy,
  input  logic             target_clk,
  input  logic             target_rst_n,
  output logic             received,
  output logic [WIDTH-1:0] target_data
);
  logic             request;
  logic             request_seen;
  logic             acknowledge;
  logic             acknowledge_seen;
  logic [WIDTH-1:0] held;

  // four-phase, so a reset of the sending side never reads as a new transfer
  always_ff @(posedge source_clk or negedge source_rst_n)
    if (!source_rst_n) begin
      request <= 1'b0;
      held    <= '0;
    end else if (abort) begin
      request <= 1'b0;
    end else if (!request && !acknowledge_seen && send) begin
      request <= 1'b1;
      held    <= source_data;
    end else if (request && acknowledge_seen) begin
      request <= 1'b0;
    end

  assign busy = request | acknowledge_seen;

  bit_sync acknowledge_sync (.clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_seen));
  bit_sync request_sync (.clk(target_clk), .rst_n(target_rst_n), .d(request), .q(request_seen));

  // held is steady from two source cycles before the request is seen
  always_ff @(posedge target_clk or negedge target_rst_n)
    if (!target_rst_n) begin
      acknowledge <= 1'b0;
      received    <= 1'b0;
      target_data <= '0;
    end else begin
      received <= 1'b0;
      if (request_seen && !acknowledge) begin
        acknowledge <= 1'b1;
        received    <= 1'b1;
        target_data <= held;
      end else if (!request_seen && acknowledge) begin
        acknowledge <= 1'b0;
      end
    end
endmodule
