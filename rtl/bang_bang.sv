`timescale 1ns/1ps
module bang_bang (
  input  logic              clk125,
  input  logic              rst125_n,
  input  logic              word_valid,
  input  logic [15:0]       data_word,
  input  logic [15:0]       edge_word,
  output logic signed [5:0] vote_sum,
  output logic signed [1:0] vote
);
  logic        last_data;
  logic        last_edge;
  logic [16:0] data_bits;
  logic [16:0] edge_bits;
  logic [4:0]  late_count;
  logic [4:0]  early_count;

  // the crossing after the previous word's last bit is judged with this word
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
    end else begin
      last_data <= data_word[15];
      last_edge <= edge_word[15];
    end

  assign data_bits = {data_word, last_data};
  assign edge_bits = {edge_word[14:0], last_edge, 1'b0};

  // alexander votes, edge sample equal to the later bit means a late clock
  always_comb begin
    late_count  = '0;
    early_count = '0;
    for (int i = 1; i <= 16; i++) begin
      if (data_bits[i] != data_bits[i-1]) begin
        if (edge_bits[i] == data_bits[i]) late_count  = late_count + 5'd1;
        else                              early_count = early_count + 5'd1;
      end
    end
  end

  assign vote_sum = word_valid ? $signed({1'b0, late_count}) - $signed({1'b0, early_count}) : 6'sd0;
  assign vote     = (vote_sum > 0) ? 2'sd1 : (vote_sum < 0) ? -2'sd1 : 2'sd0;
endmodule
