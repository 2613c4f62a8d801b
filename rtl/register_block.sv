`timescale 1ns/1ps
module register_block (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic [3:0]  start_band,
  input  logic [9:0]  start_code,
  input  logic [17:0] start_integral,
  input  logic [7:0]  start_sigma,
  input  logic [2:0]  start_kick_gain,
  input  logic [47:0] start_trim,
  input  logic        start_loop,
  input  logic        start_cal,
  input  logic [7:0]  start_hold,
  output logic [3:0]  band,
  output logic [9:0]  code,
  output logic [17:0] integral,
  output logic [7:0]  sigma,
  output logic [2:0]  kick_gain,
  output logic [47:0] trim,
  output logic        loop_enable,
  output logic        cal,
  output logic        kick,
  output logic        rx_rstn
);
  typedef enum logic [1:0] {LOAD, HOLD, RUN} state_t;

  state_t     state;
  logic [7:0] hold_count;

  // defaults are mid-scale, no trim, and the ring kicked with its dividers held
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state       <= LOAD;
      hold_count  <= '0;
      band        <= 4'd8;
      code        <= 10'd512;
      integral    <= {10'd512, 8'd0};
      sigma       <= '0;
      kick_gain   <= 3'd2;
      trim        <= {8{6'd32}};
      loop_enable <= 1'b0;
      cal         <= 1'b0;
      kick        <= 1'b1;
      rx_rstn     <= 1'b0;
    end else begin
      case (state)
        LOAD: begin
          band        <= start_band;
          code        <= start_code;
          integral    <= start_integral;
          sigma       <= start_sigma;
          kick_gain   <= start_kick_gain;
          trim        <= start_trim;
          loop_enable <= start_loop;
          cal         <= start_cal;
          hold_count  <= start_hold;
          state       <= HOLD;
        end
        HOLD: begin
          if (hold_count == 0) begin
            kick    <= 1'b0;
            rx_rstn <= 1'b1;
            state   <= RUN;
          end else begin
            hold_count <= hold_count - 8'd1;
          end
        end
        default: ;
      endcase
    end
endmodule
