`timescale 1ns/1ps
module rx_monitor #(
  parameter int CAL_WORDS  = 16,
  parameter int LOCK_WORDS = 256
) (
  input  logic        clk125,
  input  logic        rst125_n,
  input  logic        word_valid,
  input  logic [15:0] data_word,
  input  logic [15:0] edge_word,
  input  logic [4:0]  late_count,
  input  logic [4:0]  early_count,
  input  logic [4:0]  glitch_count,
  output logic        ones_ready,
  output logic [55:0] ones,
  output logic        votes_ready,
  output logic [12:0] late_total,
  output logic [12:0] early_total,
  output logic [12:0] glitch_total
);
  logic [3:0]  cal_words;
  logic [7:0]  lock_words;
  logic [55:0] ones_sum;
  logic [12:0] late_sum;
  logic [12:0] early_sum;
  logic [12:0] glitch_sum;

  // the sums are whole in the cycle that a ready flag is high
  assign ones        = ones_sum;
  assign late_total  = late_sum;
  assign early_total = early_sum;
  assign glitch_total = glitch_sum;

  // slicer k gives data bits k, k+4, k+8, k+12 and slicer 4+k the edge bits after them
  function automatic logic [2:0] samples(input logic [15:0] word, input int slicer);
    return 3'(word[slicer]) + 3'(word[slicer + 4]) + 3'(word[slicer + 8]) + 3'(word[slicer + 12]);
  endfunction

  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      cal_words   <= '0;
      lock_words  <= '0;
      ones_sum    <= '0;
      late_sum    <= '0;
      early_sum   <= '0;
      glitch_sum  <= '0;
      ones_ready  <= 1'b0;
      votes_ready <= 1'b0;
    end else begin
      ones_ready  <= 1'b0;
      votes_ready <= 1'b0;
      if (word_valid) begin
        // slicer ones over short windows
        cal_words <= cal_words + 4'd1;
        for (int k = 0; k < 4; k++) begin
          ones_sum[7*k +: 7]       <= ((cal_words == 0) ? 7'd0 : ones_sum[7*k +: 7])       + 7'(samples(data_word, k));
          ones_sum[7*(k + 4) +: 7] <= ((cal_words == 0) ? 7'd0 : ones_sum[7*(k + 4) +: 7]) + 7'(samples(edge_word, k));
        end
        if (cal_words == 4'(CAL_WORDS - 1)) ones_ready <= 1'b1;

        // votes over one jitter period
        lock_words <= lock_words + 8'd1;
        late_sum   <= ((lock_words == 0) ? 13'd0 : late_sum)  + 13'(late_count);
        early_sum  <= ((lock_words == 0) ? 13'd0 : early_sum) + 13'(early_count);
        glitch_sum <= ((lock_words == 0) ? 13'd0 : glitch_sum) + 13'(glitch_count);
        if (lock_words == 8'(LOCK_WORDS - 1)) votes_ready <= 1'b1;
      end
    end
endmodule
