`timescale 1ns/1ps
module loop_filter #(
  parameter int FRACTION = 8,
  parameter int STEP     = 4
) (
  input  logic                clk125,
  input  logic                rst_loop_n,
  input  logic                enable,
  input  logic signed [1:0]   vote,
  input  logic [2:0]          kick_gain,
  input  logic                preset,
  input  logic [9:0]          preset_code,
  input  logic [9+FRACTION:0] preset_integral,
  input  logic [FRACTION-1:0] preset_sigma,
  input  logic                load,
  input  logic [9:0]          load_code,
  input  logic [9+FRACTION:0] load_integral,
  input  logic [FRACTION-1:0] load_sigma,
  output logic                primed,
  output logic [9:0]          code,
  output logic [9+FRACTION:0] integral,
  output logic [FRACTION-1:0] sigma,
  output logic signed [3:0]   kick,
  output logic                rail
);
  localparam int WIDTH = 10 + FRACTION;
  localparam logic [WIDTH-1:0] TOP = {WIDTH{1'b1}};

  logic [2:0]              gain;
  logic [FRACTION:0]       sigma_sum;
  logic signed [WIDTH+1:0] integral_next;
  logic signed [12:0]      code_next;
  logic [9:0]              code_register;

  // gain 0 reads as 1 and anything above 4 as 4
  assign gain = (kick_gain == 3'd0) ? 3'd1 : (kick_gain > 3'd4) ? 3'd4 : kick_gain;
  assign kick = (vote > 0) ? $signed({1'b0, gain}) : (vote < 0) ? -$signed({1'b0, gain}) : 4'sd0;

  // integral path, saturating
  assign integral_next = $signed({2'b00, integral}) + (WIDTH+2)'(vote * STEP);

  // first-order delta-sigma on the fraction
  assign sigma_sum = {1'b0, sigma} + {1'b0, integral[FRACTION-1:0]};

  // code from the integer part, the dither carry and the proportional kick
  assign code_next = $signed({3'b000, integral[WIDTH-1:FRACTION]})
                   + $signed({12'd0, sigma_sum[FRACTION]})
                   + 13'(kick);

  always_ff @(posedge clk125 or negedge rst_loop_n)
    if (!rst_loop_n) begin
      primed        <= 1'b0;
      integral      <= {10'd512, {FRACTION{1'b0}}};
      sigma         <= '0;
      code_register <= 10'd512;
    end else if (!primed) begin
      primed <= 1'b1;
      if (preset) begin
        integral      <= preset_integral;
        sigma         <= preset_sigma;
        code_register <= preset_code;
      end
    end else if (load) begin
      integral      <= load_integral;
      sigma         <= load_sigma;
      code_register <= load_code;
    end else if (enable) begin
      if (integral_next < 0)                          integral <= '0;
      else if (integral_next > $signed({2'b00, TOP})) integral <= TOP;
      else                                            integral <= integral_next[WIDTH-1:0];
      sigma <= sigma_sum[FRACTION-1:0];
      if (code_next < 0)         code_register <= 10'd0;
      else if (code_next > 1023) code_register <= 10'd1023;
      else                       code_register <= code_next[9:0];
    end

  // the preset drives the dac from reset on, so the ring never sees mid-scale first
  assign code = (!primed && preset) ? preset_code : code_register;
  assign rail = (integral[WIDTH-1:FRACTION] == 10'd0) || (integral[WIDTH-1:FRACTION] == 10'd1023);
endmodule
