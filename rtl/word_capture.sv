`timescale 1ns/1ps
module word_capture (
  input  logic        clk250,
  input  logic        clk125,
  input  logic        rst250_n,
  input  logic        rst125_n,
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  output logic [15:0] data_word,
  output logic [15:0] edge_word,
  output logic        word_valid
);
  logic        divider_high;
  logic        first_valid;
  logic        pair_valid;
  logic [7:0]  first_data;
  logic [7:0]  first_edge;
  logic [15:0] data_pair;
  logic [15:0] edge_pair;

  // clk125 is sampled on the falling edge of clk250, where it is stable, so the
  // pair below changes only when clk125 falls and is steady at its rising edge
  always_ff @(negedge clk250 or negedge rst250_n)
    if (!rst250_n) divider_high <= 1'b0;
    else           divider_high <= clk125;

  // half words at clk250, a pair is valid once both halves came after reset
  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) begin
      first_valid <= 1'b0;
      pair_valid  <= 1'b0;
      first_data  <= '0;
      first_edge  <= '0;
      data_pair   <= '0;
      edge_pair   <= '0;
    end else begin
      first_valid <= 1'b1;
      first_data  <= dq;
      first_edge  <= eq;
      if (divider_high) begin
        pair_valid <= first_valid;
        data_pair  <= {dq, first_data};
        edge_pair  <= {eq, first_edge};
      end
    end

  // words at clk125
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      word_valid <= 1'b0;
      data_word  <= '0;
      edge_word  <= '0;
    end else begin
      word_valid <= pair_valid;
      data_word  <= data_pair;
      edge_word  <= edge_pair;
    end
endmodule
