`timescale 1ns/1ps
module prbs_check #(
  parameter int SYNC_WORDS = 2,
  parameter int LOSS_ERRORS = 6
) (
  input  logic        clk125,
  input  logic        rst125_n,
  input  logic        long_mode,
  input  logic        word_valid,
  input  logic [15:0] data_word,
  output logic        sync,
  output logic [15:0] errors,
  output logic [4:0]  word_errors
);
  logic        mode;
  logic [14:0] history;
  logic [14:0] reference;
  logic [15:0] expected;
  logic [14:0] expected_history;
  logic [30:0] received;
  logic [4:0]  self_errors;
  logic [1:0]  clean_words;
  logic [16:0] error_sum;

  // the reference is a generator seeded from the received bits while hunting
  prbs_generator generator (
    .long_mode(mode), .history(reference), .word(expected), .next_history(expected_history)
  );

  // prbs7 is b(n) = b(n-6) xor b(n-7), prbs15 b(n) = b(n-14) xor b(n-15)
  always_comb begin
    received    = {data_word, history};
    self_errors = '0;
    word_errors = '0;
    for (int n = 15; n < 31; n++) begin
      if (mode ? (received[n] != (received[n-14] ^ received[n-15]))
               : (received[n] != (received[n-6] ^ received[n-7])))
        self_errors = self_errors + 5'd1;
      if (received[n] != expected[n-15]) word_errors = word_errors + 5'd1;
    end
  end

  assign error_sum = {1'b0, errors} + {12'd0, word_errors};

  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n) begin
      mode        <= 1'b0;
      history     <= '0;
      reference   <= '0;
      clean_words <= '0;
      sync        <= 1'b0;
      errors      <= '0;
    end else if (mode != long_mode) begin
      mode        <= long_mode;
      clean_words <= '0;
      sync        <= 1'b0;
    end else if (word_valid) begin
      history <= data_word[15:1];
      if (!sync) begin
        // an all-zero window is no prbs state
        reference <= data_word[15:1];
        if (self_errors == 0 && |received) begin
          if (clean_words == 2'(SYNC_WORDS - 1)) sync <= 1'b1;
          else                                   clean_words <= clean_words + 2'd1;
        end else begin
          clean_words <= '0;
        end
      end else begin
        // in sync the reference runs free, so one wrong bit counts once
        reference <= expected_history;
        errors    <= error_sum[16] ? 16'hffff : error_sum[15:0];
        if (word_errors >= 5'(LOSS_ERRORS)) begin
          sync        <= 1'b0;
          clean_words <= '0;
        end
      end
    end
endmodule
