`timescale 1ns/1ps
module bang_bang (
  input  logic              clk125,
  input  logic              rst125_n,
  input  logic              word_valid,
  input  logic [15:0]       data_word,
  input  logic [15:0]       edge_word,
  output logic [4:0]        late_count,
  output logic [4:0]        early_count,
  output logic [4:0]        glitch_count,
  output logic signed [5:0] vote_sum,
  output logic signed [1:0] vote
);
  logic        last_valid;
  logic        last_data;
  logic        last_edge;
  logic [16:0] data_bits;
  logic [16:0] edge_bits;
  logic [4:0]  late;
  logic [4:0]  early;
  logic [4:0]  glitches;

  // the crossing after the previous word's last bit is judged with this word
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      last_valid <= 1'b0;
      last_data  <= 1'b0;
      last_edge  <= 1'b0;
    end else begin
      last_valid <= word_valid;
      last_data  <= data_word[15];
      last_edge  <= edge_word[15];
    end

  assign data_bits = {data_word, last_data};
  assign edge_bits = {edge_word[14:0], last_edge, 1'b0};

  // alexander votes, edge sample equal to the later bit means a late clock; an edge
  // sample unlike two equal neighbours is a glitch, which a locked loop hardly ever shows
  always_comb begin
    late     = '0;
    early    = '0;
    glitches = '0;
    for (int i = 1; i <= 16; i++) begin
      if (i > 1 || last_valid) begin
        if (data_bits[i] != data_bits[i-1]) begin
          if (edge_bits[i] == data_bits[i]) late  = late + 5'd1;
          else                              early = early + 5'd1;
        end else if (edge_bits[i] != data_bits[i]) begin
          glitches = glitches + 5'd1;
        end
      end
    end
  end

  assign late_count  = word_valid ? late  : 5'd0;
  assign early_count = word_valid ? early : 5'd0;
  assign glitch_count = word_valid ? glitches : 5'd0;
  assign vote_sum    = $signed({1'b0, late_count}) - $signed({1'b0, early_count});
  assign vote        = (vote_sum > 0) ? 2'sd1 : (vote_sum < 0) ? -2'sd1 : 2'sd0;
endmodule
