`timescale 1ns/1ps
module frequency_search (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        start,
  input  logic        abort,
  input  logic [1:0]  kind,
  input  logic [9:0]  base,
  output logic        busy,
  output logic        done,
  output logic        stopped,
  output logic [9:0]  result,
  output logic        trial_write,
  output logic [9:0]  trial,
  input  logic        load_done,
  output logic        count_start,
  output logic [10:0] count_window,
  input  logic        count_done,
  input  logic        count_stopped,
  input  logic [15:0] count
);
  localparam logic [1:0]  RANGE = 2'd0, BAND = 2'd1, COARSE = 2'd2, FINE = 2'd3;
  localparam logic [7:0]  SWITCH_SETTLE = 8'd16, CODE_SETTLE = 8'd8;
  localparam logic [10:0] COARSE_WINDOW = 11'd256, FINE_WINDOW = 11'd1024;
  localparam logic [15:0] COARSE_TARGET = 16'd512, FINE_TARGET = 16'd2048;

  typedef enum logic [2:0] {IDLE, WRITE, SETTLE, COUNT, NEIGHBOUR} state_t;

  state_t      state;
  logic [1:0]  search;
  logic [9:0]  offset;
  logic [3:0]  bit_index;
  logic        binary;
  logic [9:0]  prefix;
  logic [15:0] measured;
  logic [9:0]  best;
  logic [15:0] best_error;
  logic [7:0]  delay;

  logic        switched;
  logic        neighbours;
  logic [3:0]  low_bit;
  logic [3:0]  highest;
  logic [15:0] target;
  logic [15:0] error;
  logic        slow;
  logic [9:0]  kept;
  logic [3:0]  found;
  logic [3:0]  candidate;
  logic        candidate_valid;

  // what each search steers and how far
  always_comb begin
    switched   = (search == RANGE) || (search == BAND);
    neighbours = switched;
    case (search)
      COARSE:  low_bit = 4'd4;
      FINE:    low_bit = 4'd1;
      default: low_bit = 4'd0;
    endcase
    highest = (search == RANGE) ? 4'd7 : 4'd15;
  end

  // a higher setting is faster, so a slow count keeps the bit
  assign target = (count_window == FINE_WINDOW) ? FINE_TARGET : COARSE_TARGET;
  assign error  = (count > target) ? count - target : target - count;
  assign slow   = count < target;
  assign kept   = slow ? trial - offset : prefix;

  // the next unmeasured of the binary result and its neighbours
  assign found = prefix[3:0];
  always_comb begin
    candidate       = found;
    candidate_valid = 1'b0;
    if (!measured[found]) begin
      candidate_valid = 1'b1;
    end else if (found != 4'd0 && !measured[found - 4'd1]) begin
      candidate       = found - 4'd1;
      candidate_valid = 1'b1;
    end else if (found != highest && !measured[found + 4'd1]) begin
      candidate       = found + 4'd1;
      candidate_valid = 1'b1;
    end
  end

  assign busy = (state != IDLE);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state        <= IDLE;
      search       <= RANGE;
      offset       <= '0;
      bit_index    <= '0;
      binary       <= 1'b0;
      prefix       <= '0;
      measured     <= '0;
      best         <= '0;
      best_error   <= '1;
      delay        <= '0;
      done         <= 1'b0;
      stopped      <= 1'b0;
      result       <= '0;
      trial_write  <= 1'b0;
      trial        <= '0;
      count_start  <= 1'b0;
      count_window <= COARSE_WINDOW;
    end else begin
      done        <= 1'b0;
      trial_write <= 1'b0;
      count_start <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else begin
        case (state)
          IDLE:
            if (start) begin
              search       <= kind;
              offset       <= (kind == FINE) ? base : 10'd0;
              prefix       <= '0;
              measured     <= '0;
              best_error   <= '1;
              binary       <= 1'b1;
              stopped      <= 1'b0;
              count_window <= (kind == FINE) ? FINE_WINDOW : COARSE_WINDOW;
              case (kind)
                RANGE:   begin bit_index <= 4'd2; trial <= 10'd4; end
                BAND:    begin bit_index <= 4'd3; trial <= 10'd8; end
                COARSE:  begin bit_index <= 4'd9; trial <= 10'd512; end
                default: begin bit_index <= 4'd4; trial <= base + 10'd16; end
              endcase
              trial_write <= 1'b1;
              state       <= WRITE;
            end

          // a range or band switches at once, a code waits for its load
          WRITE:
            if (switched || load_done) begin
              delay <= switched ? SWITCH_SETTLE : CODE_SETTLE;
              state <= SETTLE;
            end

          SETTLE:
            if (delay != 0) begin
              delay <= delay - 8'd1;
            end else begin
              count_start <= 1'b1;
              state       <= COUNT;
            end

          COUNT:
            if (count_done) begin
              if (count_stopped) begin
                stopped <= 1'b1;
                done    <= 1'b1;
                state   <= IDLE;
              end else begin
                if (neighbours) measured[trial[3:0]] <= 1'b1;
                if (error < best_error) begin
                  best_error <= error;
                  best       <= trial;
                end
                if (binary) begin
                  prefix <= kept;
                  if (bit_index != low_bit) begin
                    trial       <= offset + (kept | (10'd1 << (bit_index - 4'd1)));
                    bit_index   <= bit_index - 4'd1;
                    trial_write <= 1'b1;
                    state       <= WRITE;
                  end else begin
                    binary <= 1'b0;
                    if (neighbours) begin
                      state <= NEIGHBOUR;
                    end else begin
                      result <= kept;
                      done   <= 1'b1;
                      state  <= IDLE;
                    end
                  end
                end else begin
                  state <= NEIGHBOUR;
                end
              end
            end

          // the neighbours only compete for the nearest count and never move the binary result
          default:
            if (candidate_valid) begin
              trial       <= {6'd0, candidate};
              trial_write <= 1'b1;
              state       <= WRITE;
            end else begin
              result <= best;
              done   <= 1'b1;
              state  <= IDLE;
            end
        endcase
      end
    end
endmodule
