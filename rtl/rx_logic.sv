`timescale 1ns/1ps
module rx_logic (
  input  logic        clk_ref,
  input  logic        por_n,
  input  logic        clk250,
  input  logic        clk125,
  input  logic [7:0]  dq,
  input  logic [7:0]  eq,
  input  logic        preset_valid,
  input  logic [3:0]  preset_band,
  input  logic [9:0]  preset_code,
  input  logic [2:0]  preset_range,
  input  logic [17:0] preset_integral,
  input  logic [7:0]  preset_sigma,
  input  logic [47:0] preset_trim,
  input  logic        preset_locked,
  input  logic [2:0]  kick_gain,
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [9:0]  code,
  output logic [3:0]  band,
  output logic [2:0]  dac_range,
  output logic        ring_en,
  output logic        kick,
  output logic        cal,
  output logic        rstn,
  output logic [47:0] trim,
  output logic        locked,
  output logic [2:0]  step,
  output logic [2:0]  error_step,
  output logic        rail,
  output logic [7:0]  cal_fail,
  output logic        prbs_sync,
  output logic [15:0] prbs_errors,
  output logic [15:0] reg_rdata,
  output logic signed [1:0] vote,
  output logic [17:0] loop_integral,
  output logic [7:0]  loop_sigma
);
  logic        rst_ref_n;
  logic        rst250_n;
  logic        rst125_n;
  logic        rst_loop_n;

  // reference domain
  logic [3:0]  start_band;
  logic [2:0]  gain_override;
  logic        long_mode;
  logic        restart;
  logic        code_write;
  logic [9:0]  written_code;
  logic        code_wanted;
  logic [2:0]  sequence_step;
  logic        sequence_locked;
  logic [3:0]  sequence_band;
  logic [2:0]  sequence_range;
  logic [47:0] sequence_trim;
  logic        kick_hold;
  logic        rstn_release;
  logic        loop_clear;
  logic        loop_enable;
  logic        preset_arm;
  logic        preset_open;
  logic        preset_running;
  logic        running;
  logic        count_start;
  logic        count_abort;
  logic [10:0] count_window;
  logic        count_done;
  logic        count_stopped;
  logic [15:0] count;
  logic        load_start;
  logic [9:0]  load_code;
  logic        load_wanted;
  logic        load_flight;
  logic        load_done;
  logic        rail_seen;
  logic        sync_seen;
  logic [2:0]  gain;
  logic [4:0]  settings;
  logic [4:0]  sent_settings;
  logic        settings_dirty;
  logic        message_send;
  logic        message_busy;
  logic [15:0] message;
  logic        ones_received;
  logic [55:0] ones_seen;
  logic        votes_received;
  logic [90:0] votes_seen;

  // rx domains
  logic [15:0] data_word;
  logic [15:0] edge_word;
  logic        word_valid;
  logic [4:0]  late_count;
  logic [4:0]  early_count;
  logic [4:0]  glitch_count;
  logic        ones_ready;
  logic [55:0] ones;
  logic        votes_ready;
  logic [12:0] late_total;
  logic [12:0] early_total;
  logic [12:0] glitch_total;
  logic        message_received;
  logic [15:0] message_rx;
  logic        rx_settings;
  logic        rx_enable;
  logic [2:0]  rx_gain;
  logic        rx_long_mode;
  logic        primed;
  // observed by the testbenches and the trace
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [5:0] vote_sum;
  logic signed [3:0] kick_step;
  logic [4:0]        word_errors;
  logic              ones_busy;
  logic              votes_busy;
  /* verilator lint_on UNUSEDSIGNAL */

  // resets, each released on its own clock
  reset_sync ref_reset (.clk(clk_ref), .arst_n(por_n), .rst_n(rst_ref_n));
  reset_sync loop_reset (.clk(clk125), .arst_n(por_n & ~loop_clear), .rst_n(rst_loop_n));
  reset_sync reset250 (.clk(clk250), .arst_n(rstn), .rst_n(rst250_n));
  reset_sync reset125 (.clk(clk125), .arst_n(rstn), .rst_n(rst125_n));

  // sequencer and registers
  register_block registers (
    .clk_ref, .rst_ref_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .start_band, .kick_gain(gain_override), .long_mode, .restart, .code_write, .written_code,
    .step, .locked, .rail(rail_seen), .error_step, .cal_fail, .prbs_sync(sync_seen),
    .band, .dac_range, .trim, .count, .snapshot_valid(votes_received), .snapshot(votes_seen)
  );

  sequencer control (
    .clk_ref, .rst_ref_n, .preset_valid, .preset_band, .preset_range, .preset_trim, .preset_locked,
    .start_band, .restart, .code_written(code_write), .rail(rail_seen),
    .step(sequence_step), .error_step, .locked(sequence_locked), .band(sequence_band), .dac_range(sequence_range),
    .trim(sequence_trim), .cal_fail, .cal, .ring_en, .kick_hold, .rstn_release, .loop_clear,
    .loop_enable, .preset_arm, .preset_open, .running,
    .count_start, .count_abort, .count_window, .count_done, .count_stopped, .count,
    .load_start, .load_code, .load_done,
    .ones_received, .ones(ones_seen), .votes_received,
    .late_total(votes_seen[25:13]), .early_total(votes_seen[12:0]), .glitch_total(votes_seen[90:78])
  );

  bit_sync rail_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(rail), .q(rail_seen));
  bit_sync prbs_sync_seen (.clk(clk_ref), .rst_n(rst_ref_n), .d(prbs_sync), .q(sync_seen));

  // the preset shows from reset on; with it, kick and rstn follow por_n at once,
  // because neither the ring nor the dividers run on clk_ref and the loop must close within 40 ns
  assign preset_running = por_n & preset_valid & preset_arm;
  assign kick   = kick_hold & ~preset_running;
  assign rstn   = rstn_release | preset_running;
  assign band      = preset_open ? preset_band : sequence_band;
  assign dac_range = preset_open ? preset_range : sequence_range;
  assign trim   = preset_open ? preset_trim : sequence_trim;
  assign locked = preset_open ? preset_locked : sequence_locked;
  assign step   = preset_open ? 3'd5 : sequence_step;

  freq_counter counter (
    .clk_ref, .rst_ref_n, .start(count_start), .abort(count_abort), .window(count_window),
    .done(count_done), .stopped(count_stopped), .count, .clk250, .rst250_n
  );

  // loop settings and loads to the rx domain
  assign gain     = (gain_override != 3'd0) ? gain_override : kick_gain;
  assign settings = {loop_enable, gain, long_mode};
  assign message_send = running && !loop_clear && !message_busy
                     && (load_wanted || code_wanted || settings_dirty || settings != sent_settings);
  assign message  = {load_wanted | code_wanted, settings, code_wanted ? written_code : load_code};

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      load_wanted    <= 1'b0;
      load_flight    <= 1'b0;
      load_done      <= 1'b0;
      code_wanted    <= 1'b0;
      sent_settings  <= '0;
      settings_dirty <= 1'b1;
    end else begin
      load_done <= 1'b0;
      if (loop_clear) begin
        load_wanted    <= 1'b0;
        load_flight    <= 1'b0;
        code_wanted    <= 1'b0;
        settings_dirty <= 1'b1;
      end else begin
        // a register load goes first, and a search load waits for the next message
        if (message_send) begin
          sent_settings  <= settings;
          settings_dirty <= 1'b0;
          if (code_wanted) begin
            code_wanted <= code_write;
            load_wanted <= load_wanted | load_start;
          end else begin
            load_flight <= load_wanted;
            load_wanted <= load_start;
            code_wanted <= code_write;
          end
        end else begin
          if (load_start) load_wanted <= 1'b1;
          if (code_write) code_wanted <= 1'b1;
        end
        if (load_flight && !message_busy) begin
          load_flight <= 1'b0;
          load_done   <= 1'b1;
        end
      end
    end

  handshake #(.WIDTH(16)) message_link (
    .source_clk(clk_ref), .source_rst_n(rst_ref_n), .send(message_send), .abort(loop_clear),
    .source_data(message), .busy(message_busy),
    .target_clk(clk125), .target_rst_n(rst_loop_n), .received(message_received), .target_data(message_rx)
  );

  // rx settings, the kick gain pin serves until the first message
  always_ff @(posedge clk125 or negedge rst_loop_n)
    if (!rst_loop_n) begin
      rx_settings  <= 1'b0;
      rx_enable    <= 1'b0;
      rx_gain      <= 3'd0;
      rx_long_mode <= 1'b0;
    end else if (message_received) begin
      rx_settings  <= 1'b1;
      rx_enable    <= message_rx[14];
      rx_gain      <= message_rx[13:11];
      rx_long_mode <= message_rx[10];
    end else if (!primed && preset_valid && preset_arm) begin
      rx_enable <= 1'b1;
    end

  // words, detector, loop
  word_capture capture (
    .clk250, .clk125, .rst250_n, .rst125_n, .dq, .eq, .data_word, .edge_word, .word_valid
  );

  bang_bang detector (
    .clk125, .rst125_n, .word_valid, .data_word, .edge_word,
    .late_count, .early_count, .glitch_count, .vote_sum, .vote
  );

  loop_filter filter (
    .clk125, .rst_loop_n, .enable(rx_enable & word_valid), .vote,
    .kick_gain(rx_settings ? rx_gain : kick_gain),
    .preset(preset_valid & preset_arm), .preset_code, .preset_integral, .preset_sigma,
    .load(message_received & message_rx[15]), .load_code(message_rx[9:0]),
    .load_integral({message_rx[9:0], 8'd0}), .load_sigma(8'd0),
    .primed, .code, .integral(loop_integral), .sigma(loop_sigma), .kick(kick_step), .rail
  );

  prbs_check prbs (
    .clk125, .rst125_n, .long_mode(rx_long_mode), .word_valid, .data_word,
    .sync(prbs_sync), .errors(prbs_errors), .word_errors
  );

  // window results to the reference domain
  rx_monitor monitor (
    .clk125, .rst125_n, .word_valid, .data_word, .edge_word, .late_count, .early_count, .glitch_count,
    .ones_ready, .ones, .votes_ready, .late_total, .early_total, .glitch_total
  );

  handshake #(.WIDTH(56)) ones_link (
    .source_clk(clk125), .source_rst_n(rst125_n), .send(ones_ready), .abort(1'b0),
    .source_data(ones), .busy(ones_busy),
    .target_clk(clk_ref), .target_rst_n(rst_ref_n), .received(ones_received), .target_data(ones_seen)
  );

  handshake #(.WIDTH(91)) votes_link (
    .source_clk(clk125), .source_rst_n(rst125_n), .send(votes_ready), .abort(1'b0),
    .source_data({glitch_total, prbs_errors, loop_sigma, loop_integral, code, late_total, early_total}), .busy(votes_busy),
    .target_clk(clk_ref), .target_rst_n(rst_ref_n), .received(votes_received), .target_data(votes_seen)
  );
endmodule
