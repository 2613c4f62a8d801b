`timescale 1ns/1ps
module sequencer (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        preset_valid,
  input  logic [3:0]  preset_band,
  input  logic [2:0]  preset_range,
  input  logic [47:0] preset_trim,
  input  logic        preset_locked,
  input  logic [3:0]  start_band,
  input  logic        restart,
  input  logic        code_written,
  input  logic        rail,
  output logic [2:0]  step,
  output logic [2:0]  error_step,
  output logic        locked,
  output logic [3:0]  band,
  output logic [2:0]  dac_range,
  output logic [47:0] trim,
  output logic [7:0]  cal_fail,
  output logic        cal,
  output logic        ring_en,
  output logic        kick_hold,
  output logic        rstn_release,
  output logic        loop_clear,
  output logic        loop_enable,
  output logic        preset_arm,
  output logic        preset_open,
  output logic        running,
  output logic        count_start,
  output logic        count_abort,
  output logic [10:0] count_window,
  input  logic        count_done,
  input  logic        count_stopped,
  input  logic [15:0] count,
  output logic        load_start,
  output logic [9:0]  load_code,
  input  logic        load_done,
  input  logic        ones_received,
  input  logic [55:0] ones,
  input  logic        votes_received,
  input  logic [12:0] late_total,
  input  logic [12:0] early_total,
  input  logic [12:0] glitch_total
);
  localparam logic [2:0] START = 3'd0, CALIBRATE = 3'd1, BAND = 3'd2, FREQUENCY = 3'd3,
                         PHASE = 3'd4, TRACK = 3'd5, ERROR = 3'd6;

  // reference cycles of 8 ns
  localparam logic [13:0] LIMIT_START = 14'd1250, LIMIT_CALIBRATE = 14'd6250, LIMIT_BAND = 14'd3750,
                          LIMIT_FREQUENCY = 14'd10000, LIMIT_PHASE = 14'd3750;
  localparam logic [7:0]  RING_OFF = 8'd32, KICK_HOLD = 8'd16, RING_SETTLE = 8'd16,
                          CAL_SETTLE = 8'd32, BAND_SETTLE = 8'd16;
  localparam logic [10:0] ALIVE_WINDOW = 11'd64, FINE_WINDOW = 11'd1024;
  localparam logic [15:0] ALIVE_EDGES = 16'd32, FINE_TARGET = 16'd2048;
  localparam logic [1:0]  RANGE_SEARCH = 2'd0, BAND_SEARCH = 2'd1, COARSE_SEARCH = 2'd2, FINE_SEARCH = 2'd3;
  localparam logic [15:0] LOCK_TOLERANCE = 16'd2;
  localparam logic [13:0] MIN_TRANSITIONS = 14'd512;

  logic        initialized;
  logic [4:0]  stage;
  logic [13:0] timer;
  logic [7:0]  delay;
  logic [2:0]  bit_index;
  logic [1:0]  results;
  logic [9:0]  code_base;
  logic        window_seen;
  logic        frequency_ok;
  logic        bad_window;
  logic        good_window;
  logic [13:0] limit;
  logic [15:0] error;
  logic [13:0] transitions;
  logic [13:0] imbalance;
  logic        balanced;
  logic        lost;
  logic [10:0] coarse_centre;
  logic        step_count_start;
  logic [10:0] step_window;
  logic        search_start;
  logic [1:0]  search_kind;
  logic        search_busy;
  logic        search_done;
  logic        search_stopped;
  logic [9:0]  search_result;
  logic        search_write;
  logic [9:0]  search_trial;
  logic        search_count_start;
  logic [10:0] search_window;

  always_comb
    case (step)
      START:     limit = LIMIT_START;
      CALIBRATE: limit = LIMIT_CALIBRATE;
      BAND:      limit = LIMIT_BAND;
      FREQUENCY: limit = LIMIT_FREQUENCY;
      default:   limit = LIMIT_PHASE;
    endcase

  // range, band and code searches share one count-and-compare engine
  frequency_search engine (
    .clk_ref, .rst_ref_n, .start(search_start), .abort(count_abort), .kind(search_kind), .base(code_base),
    .busy(search_busy), .done(search_done), .stopped(search_stopped), .result(search_result),
    .trial_write(search_write), .trial(search_trial), .load_done,
    .count_start(search_count_start), .count_window(search_window), .count_done, .count_stopped, .count
  );

  assign count_start  = step_count_start | search_count_start;
  assign count_window = search_busy ? search_window : step_window;

  // lock check against the fine window's target
  assign error = (count > FINE_TARGET) ? count - FINE_TARGET : FINE_TARGET - count;

  // lock from the votes of one jitter period
  assign transitions = {1'b0, late_total} + {1'b0, early_total};
  assign imbalance   = (late_total > early_total) ? {1'b0, late_total - early_total}
                                                  : {1'b0, early_total - late_total};
  assign balanced    = transitions >= MIN_TRANSITIONS && {imbalance, 3'b000} <= {3'b000, transitions}
                    && {1'b0, glitch_total, 8'd0} <= {8'd0, transitions};
  assign lost        = transitions < MIN_TRANSITIONS || {imbalance, 2'b00} > {2'b00, transitions} + {1'b0, transitions, 1'b0};

  // the fine search spans 32 codes around the middle of the coarse bin
  assign coarse_centre = {1'b0, search_result} + 11'd8;

  assign preset_open = preset_valid && !initialized;
  assign running     = initialized;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      initialized      <= 1'b0;
      step             <= START;
      error_step       <= START;
      stage            <= '0;
      timer            <= '0;
      delay            <= '0;
      bit_index        <= '0;
      results          <= '0;
      code_base        <= '0;
      window_seen      <= 1'b0;
      frequency_ok     <= 1'b0;
      bad_window       <= 1'b0;
      good_window      <= 1'b0;
      locked           <= 1'b0;
      band             <= 4'd8;
      dac_range        <= 3'd4;
      trim             <= {8{6'd32}};
      cal_fail         <= '0;
      cal              <= 1'b0;
      ring_en          <= 1'b1;
      kick_hold        <= 1'b1;
      rstn_release     <= 1'b0;
      loop_clear       <= 1'b0;
      loop_enable      <= 1'b0;
      preset_arm       <= 1'b1;
      step_count_start <= 1'b0;
      count_abort      <= 1'b0;
      step_window      <= ALIVE_WINDOW;
      search_start     <= 1'b0;
      search_kind      <= RANGE_SEARCH;
      load_start       <= 1'b0;
      load_code        <= 10'd512;
    end else begin
      step_count_start <= 1'b0;
      count_abort      <= 1'b0;
      search_start     <= 1'b0;
      load_start       <= 1'b0;
      if (delay != 0) delay <= delay - 8'd1;
      if (step != TRACK && step != ERROR) timer <= timer + 14'd1;

      // trial settings of the search in progress
      if (search_write && (step == BAND || step == FREQUENCY))
        case (search_kind)
          RANGE_SEARCH: dac_range <= search_trial[2:0];
          BAND_SEARCH:  band      <= search_trial[3:0];
          default: begin
            load_code  <= search_trial;
            load_start <= 1'b1;
          end
        endcase

      if (!initialized) begin
        // preset or full bring-up, decided once at por release
        initialized <= 1'b1;
        if (preset_valid) begin
          band         <= preset_band;
          dac_range    <= preset_range;
          trim         <= preset_trim;
          locked       <= preset_locked;
          kick_hold    <= 1'b0;
          rstn_release <= 1'b1;
          loop_enable  <= 1'b1;
          step         <= TRACK;
        end else begin
          preset_arm <= 1'b0;
          band       <= start_band;
          stage      <= 5'd1;
        end
      end else if (restart) begin
        preset_arm  <= 1'b0;
        locked      <= 1'b0;
        cal         <= 1'b0;
        loop_enable <= 1'b0;
        count_abort <= 1'b1;
        step        <= START;
        stage       <= '0;
        timer       <= '0;
        delay       <= '0;
      end else if (code_written && (step == PHASE || step == TRACK)) begin
        // a code written by hand is no lock, so lock is declared again from new windows
        locked      <= 1'b0;
        count_abort <= 1'b1;
        step        <= PHASE;
        stage       <= '0;
        timer       <= '0;
        delay       <= '0;
      end else if (step != TRACK && step != ERROR && timer == limit) begin
        error_step  <= step;
        step        <= ERROR;
        locked      <= 1'b0;
        cal         <= 1'b0;
        loop_enable <= 1'b0;
        loop_clear  <= 1'b0;
        count_abort <= 1'b1;
      end else if (search_done && search_stopped && (step == BAND || step == FREQUENCY)) begin
        error_step  <= step;
        step        <= ERROR;
        loop_enable <= 1'b0;
      end else if (delay == 0) begin
        case (step)
          START:
            case (stage)
              // restart: enable low with the kick held, then enable high, then release
              5'd0: begin
                preset_arm <= 1'b0;
                ring_en    <= 1'b0;
                kick_hold  <= 1'b1;
                loop_clear <= 1'b1;
                band       <= start_band;
                dac_range  <= 3'd4;
                delay      <= RING_OFF;
                stage      <= 5'd1;
              end
              5'd1: begin
                ring_en <= 1'b1;
                delay   <= KICK_HOLD;
                stage   <= 5'd2;
              end
              5'd2: begin
                kick_hold    <= 1'b0;
                rstn_release <= 1'b1;
                loop_clear   <= 1'b0;
                delay        <= RING_SETTLE;
                stage        <= 5'd3;
              end
              5'd3: begin
                step_window      <= ALIVE_WINDOW;
                step_count_start <= 1'b1;
                stage        <= 5'd4;
              end
              default:
                if (count_done) begin
                  if (!count_stopped && count >= ALIVE_EDGES) begin
                    step      <= CALIBRATE;
                    stage     <= '0;
                    timer     <= '0;
                  end else begin
                    stage <= '0;
                  end
                end
            endcase

          CALIBRATE:
            case (stage)
              5'd0: begin
                cal       <= 1'b1;
                trim      <= {8{6'd32}};
                bit_index <= 3'd5;
                delay     <= CAL_SETTLE;
                results   <= '0;
                stage     <= 5'd1;
              end
              5'd1:
                // the third window after a trim change holds no earlier sample
                if (ones_received) begin
                  if (results != 2'd2) begin
                    results <= results + 2'd1;
                  end else begin
                    results <= '0;
                    for (int k = 0; k < 8; k++) begin
                      // a higher code raises the threshold, so a slicer reading ones keeps its bit
                      if (ones[7*k +: 7] <= 7'd32) trim[6*k + int'(bit_index)] <= 1'b0;
                      if (bit_index != 0) trim[6*k + int'(bit_index) - 1] <= 1'b1;
                    end
                    if (bit_index == 0) stage <= 5'd2;
                    else                bit_index <= bit_index - 3'd1;
                  end
                end
              default: begin
                for (int k = 0; k < 8; k++)
                  cal_fail[k] <= (trim[6*k +: 6] == 6'd0) || (trim[6*k +: 6] == 6'd63);
                cal   <= 1'b0;
                step  <= BAND;
                stage <= '0;
                timer <= '0;
                delay <= CAL_SETTLE;
              end
            endcase

          BAND:
            case (stage)
              5'd0: begin
                loop_enable <= 1'b0;
                load_code   <= 10'd512;
                load_start  <= 1'b1;
                stage       <= 5'd1;
              end
              5'd1:
                if (load_done) begin
                  band         <= 4'd8;
                  search_kind  <= RANGE_SEARCH;
                  search_start <= 1'b1;
                  stage        <= 5'd2;
                end
              // the range first at band 8, then the band at the range kept
              5'd2:
                if (search_done) begin
                  dac_range    <= search_result[2:0];
                  search_kind  <= BAND_SEARCH;
                  search_start <= 1'b1;
                  stage        <= 5'd3;
                end
              default:
                if (search_done) begin
                  band  <= search_result[3:0];
                  step  <= FREQUENCY;
                  stage <= '0;
                  timer <= '0;
                  delay <= BAND_SETTLE;
                end
            endcase

          FREQUENCY:
            case (stage)
              // coarse, six bits at 256 reference cycles
              5'd0: begin
                search_kind  <= COARSE_SEARCH;
                search_start <= 1'b1;
                stage        <= 5'd1;
              end
              // re-centre, then four bits at 1024 reference cycles
              5'd1:
                if (search_done) begin
                  if (coarse_centre < 11'd16)        code_base <= 10'd0;
                  else if (coarse_centre > 11'd1008) code_base <= 10'd992;
                  else                               code_base <= 10'(coarse_centre - 11'd16);
                  search_kind  <= FINE_SEARCH;
                  search_start <= 1'b1;
                  stage        <= 5'd2;
                end
              // middle of the last two-code bin
              5'd2:
                if (search_done) begin
                  load_code  <= code_base + search_result + 10'd1;
                  load_start <= 1'b1;
                  stage      <= 5'd3;
                end
              default:
                if (load_done) begin
                  step  <= PHASE;
                  stage <= '0;
                  timer <= '0;
                end
            endcase

          PHASE, TRACK:
            case (stage)
              5'd0: begin
                loop_enable  <= 1'b1;
                window_seen  <= 1'b0;
                frequency_ok <= 1'b0;
                bad_window   <= 1'b0;
                good_window  <= 1'b0;
                step_window      <= FINE_WINDOW;
                step_count_start <= 1'b1;
                stage        <= 5'd1;
              end
              default:
                if (count_done && count_stopped) begin
                  locked      <= 1'b0;
                  loop_enable <= 1'b0;
                  if (step == TRACK) begin
                    step  <= START;
                    stage <= '0;
                    timer <= '0;
                  end else begin
                    error_step <= PHASE;
                    step       <= ERROR;
                  end
                end else if (step == TRACK && rail) begin
                  locked      <= 1'b0;
                  loop_enable <= 1'b0;
                  count_abort <= 1'b1;
                  step        <= BAND;
                  stage       <= '0;
                  timer       <= '0;
                end else begin
                  if (count_done) begin
                    frequency_ok <= (error <= LOCK_TOLERANCE);
                    step_count_start <= 1'b1;
                  end
                  if (votes_received) begin
                    // the first window may hold votes from before the loop closed
                    window_seen <= 1'b1;
                    good_window <= window_seen && balanced;
                    if (good_window && balanced && frequency_ok && !locked) begin
                      locked <= 1'b1;
                      step   <= TRACK;
                    end
                    if (locked) begin
                      bad_window <= lost;
                      if (lost && bad_window) begin
                        locked      <= 1'b0;
                        loop_enable <= 1'b0;
                        count_abort <= 1'b1;
                        step        <= BAND;
                        stage       <= '0;
                        timer       <= '0;
                      end
                    end
                  end
                end
            endcase

          default: ;
        endcase
      end
    end
endmodule
