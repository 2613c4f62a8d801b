`timescale 1ns/1ps
module freq_counter (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        start,
  input  logic        abort,
  input  logic [10:0] window,
  output logic        done,
  output logic        stopped,
  output logic [15:0] count,
  input  logic        clk250,
  input  logic        rst250_n
);
  localparam logic [5:0] ANSWER_LIMIT = 6'd40;

  typedef enum logic [2:0] {IDLE, FIRST, WINDOW, SECOND, DRAIN} state_t;

  state_t      state;
  logic        pending;
  logic        request;
  logic        acknowledge;
  logic        acknowledge_seen;
  logic        request_seen;
  logic        failed;
  logic        aborted;
  logic [10:0] elapsed;
  logic [5:0]  answer_time;
  logic [15:0] first;
  logic [15:0] edges;
  logic [15:0] snapshot;

  // clk250 side, a free-running edge count sampled on request
  bit_sync request_sync (.clk(clk250), .rst_n(rst250_n), .d(request), .q(request_seen));

  always_ff @(posedge clk250 or negedge rst250_n)
    if (!rst250_n) begin
      edges       <= '0;
      snapshot    <= '0;
      acknowledge <= 1'b0;
    end else begin
      edges <= edges + 16'd1;
      if (request_seen && !acknowledge) begin
        snapshot    <= edges;
        acknowledge <= 1'b1;
      end else if (!request_seen && acknowledge) begin
        acknowledge <= 1'b0;
      end
    end

  // reference side, two snapshots a window apart
  bit_sync acknowledge_sync (.clk(clk_ref), .rst_n(rst_ref_n), .d(acknowledge), .q(acknowledge_seen));

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state       <= IDLE;
      pending     <= 1'b0;
      request     <= 1'b0;
      failed      <= 1'b0;
      aborted     <= 1'b0;
      elapsed     <= '0;
      answer_time <= '0;
      first       <= '0;
      count       <= '0;
      stopped     <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) pending <= 1'b1;
      if (state != IDLE) elapsed <= elapsed + 11'd1;
      if (request != acknowledge_seen) answer_time <= answer_time + 6'd1;
      else                             answer_time <= '0;

      if (abort) begin
        request <= 1'b0;
        pending <= start;
        if (state != IDLE) begin
          aborted <= 1'b1;
          state   <= DRAIN;
        end
      end else begin
        case (state)
          IDLE:
            if (pending || start) begin
              pending <= 1'b0;
              request <= 1'b1;
              failed  <= 1'b0;
              aborted <= 1'b0;
              elapsed <= '0;
              state   <= FIRST;
            end
          FIRST:
            if (request && acknowledge_seen) begin
              first   <= snapshot;
              request <= 1'b0;
              state   <= WINDOW;
            end else if (answer_time == ANSWER_LIMIT) begin
              request <= 1'b0;
              failed  <= 1'b1;
              state   <= DRAIN;
            end
          WINDOW:
            if (elapsed == window - 11'd1) begin
              if (acknowledge_seen) begin
                failed <= 1'b1;
                state  <= DRAIN;
              end else begin
                request <= 1'b1;
                state   <= SECOND;
              end
            end
          SECOND:
            if (request && acknowledge_seen) begin
              count   <= snapshot - first;
              request <= 1'b0;
              state   <= DRAIN;
            end else if (answer_time == ANSWER_LIMIT) begin
              request <= 1'b0;
              failed  <= 1'b1;
              state   <= DRAIN;
            end
          default:
            // a stopped clock never lowers the acknowledge, so the drain is timed out too
            if (!acknowledge_seen || answer_time == ANSWER_LIMIT) begin
              if (!aborted) begin
                stopped <= failed | acknowledge_seen;
                done    <= 1'b1;
              end
              state <= IDLE;
            end
        endcase
      end
    end
endmodule
