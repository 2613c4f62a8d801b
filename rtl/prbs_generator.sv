`timescale 1ns/1ps
module prbs_generator (
  input  logic        long_mode,
  input  logic [14:0] history,
  output logic [15:0] word,
  output logic [14:0] next_history
);
  logic [30:0] line;

  // history[14] is the latest bit, word[0] the next one
  always_comb begin
    line = {16'd0, history};
    for (int n = 15; n < 31; n++)
      line[n] = long_mode ? (line[n-14] ^ line[n-15]) : (line[n-6] ^ line[n-7]);
  end

  assign word         = line[30:15];
  assign next_history = line[30:16];
endmodule
