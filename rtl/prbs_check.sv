`timescale 1ns/1ps
module prbs_check #(
  parameter int SYNC_WORDS = 2,
  parameter int LOSS_ERRORS = 6
) (
  input  logic        clk125,
  input  logic        rst125_n,
  input  logic        word_valid,
  input  logic [15:0] data_word,
  output logic        sync,
  output logic [15:0] errors,
  output logic [4:0]  word_errors
);
  logic [6:0]  history;
  logic [6:0]  reference;
  logic [22:0] received;
  logic [22:0] expected;
  logic [4:0]  self_errors;
  logic [1:0]  clean_words;
  logic [16:0] error_sum;

  // bit 0 of a word is the earliest, prbs7 is b(n) = b(n-6) xor b(n-7)
  always_comb begin
    received = {data_word, history};
    expected = {16'd0, reference};
    self_errors = '0;
    word_errors = '0;
    for (int n = 7; n < 23; n++) begin
      expected[n] = expected[n-6] ^ expected[n-7];
      if (received[n] != (received[n-6] ^ received[n-7])) self_errors = self_errors + 5'd1;
      if (received[n] != expected[n])                     word_errors = word_errors + 5'd1;
    end
  end

  assign error_sum = {1'b0, errors} + {12'd0, word_errors};

  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      history     <= '0;
      reference   <= '0;
      clean_words <= '0;
      sync        <= 1'b0;
      errors      <= '0;
    end else if (word_valid) begin
      history <= data_word[15:9];
      if (!sync) begin
        // hunt on the received bits, an all-zero window is no prbs7 state
        reference <= data_word[15:9];
        if (self_errors == 0 && |received) begin
          if (clean_words == 2'(SYNC_WORDS - 1)) sync <= 1'b1;
          else                               clean_words <= clean_words + 2'd1;
        end else begin
          clean_words <= '0;
        end
      end else begin
        // locked, the reference runs free so one wrong bit counts once
        reference <= expected[22:16];
        errors    <= error_sum[16] ? 16'hffff : error_sum[15:0];
        if (word_errors >= 5'(LOSS_ERRORS)) begin
          sync        <= 1'b0;
          clean_words <= '0;
        end
      end
    end
endmodule
