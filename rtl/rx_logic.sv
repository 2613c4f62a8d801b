`timescale 1ns/1ps
module rx_logic (
  input  logic        clk_ref,
  input  logic        por_n,
  input  logic        clk250,
  input  logic        clk125,
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  input  logic [3:0]  start_band,
  input  logic [9:0]  start_code,
  input  logic [17:0] start_integral,
  input  logic [7:0]  start_sigma,
  input  logic [2:0]  start_kick_gain,
  input  logic [47:0] start_trim,
  input  logic        start_loop,
  input  logic        start_cal,
  input  logic [7:0]  start_hold,
  output logic [9:0]  code,
  output logic [3:0]  band,
  output logic        kick,
  output logic        cal,
  output logic        rstn,
  output logic [47:0] trim,
  output logic        prbs_sync,
  output logic [15:0] prbs_errors
);
  logic               rst_ref_n;
  logic               rst250_n;
  logic               rst125_n;
  logic [9:0]         reg_code;
  logic [17:0]        reg_integral;
  logic [7:0]         reg_sigma;
  logic [2:0]         reg_kick_gain;
  logic               reg_loop;
  logic               loop_enable;
  logic [15:0]        data_word;
  logic [15:0]        edge_word;
  logic [1:0]         warm_count;
  logic               word_valid;
  // observed by the testbenches and the trace
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [5:0]  vote_sum;
  logic signed [1:0]  vote;
  logic               loaded;
  logic [17:0]        integral;
  logic [7:0]         sigma;
  logic signed [3:0]  kick_step;
  logic [4:0]         word_errors;
  /* verilator lint_on UNUSEDSIGNAL */

  // reference domain
  reset_sync ref_reset (.clk(clk_ref), .arst_n(por_n), .rst_n(rst_ref_n));

  register_block registers (
    .clk_ref, .rst_ref_n,
    .start_band, .start_code, .start_integral, .start_sigma, .start_kick_gain,
    .start_trim, .start_loop, .start_cal, .start_hold,
    .band, .code(reg_code), .integral(reg_integral), .sigma(reg_sigma),
    .kick_gain(reg_kick_gain), .trim, .loop_enable(reg_loop), .cal, .kick,
    .rx_rstn(rstn)
  );

  // rx domain resets follow the dividers' reset, released on their own clocks
  reset_sync reset250 (.clk(clk250), .arst_n(rstn), .rst_n(rst250_n));
  reset_sync reset125 (.clk(clk125), .arst_n(rstn), .rst_n(rst125_n));

  word_capture capture (
    .clk250, .clk125, .rst250_n, .rst125_n, .dq, .eq, .data_word, .edge_word
  );

  // the first words after reset are partly stale
  always_ff @(posedge clk125 or negedge rst125_n)
    if (!rst125_n)           warm_count <= '0;
    else if (!(&warm_count)) warm_count <= warm_count + 2'd1;

  assign word_valid = &warm_count;

  bang_bang detector (
    .clk125, .rst125_n, .word_valid, .data_word, .edge_word, .vote_sum, .vote
  );

  bit_sync loop_sync (.clk(clk125), .rst_n(rst125_n), .d(reg_loop), .q(loop_enable));

  // start values are static while the rx domain is held in reset
  loop_filter filter (
    .clk125, .rst125_n, .enable(loop_enable & word_valid), .vote,
    .start_code(reg_code), .start_integral(reg_integral), .start_sigma(reg_sigma),
    .kick_gain(reg_kick_gain), .loaded, .code, .integral, .sigma, .kick(kick_step)
  );

  prbs_check prbs (
    .clk125, .rst125_n, .word_valid, .data_word,
    .sync(prbs_sync), .errors(prbs_errors), .word_errors
  );
endmodule
