`timescale 1ns/1ps
module register_block (
  input  logic        clk_ref,
  input  logic        rst_ref_n,
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0] reg_rdata,
  output logic [3:0]  start_band,
  output logic [2:0]  kick_gain,
  output logic        long_mode,
  output logic        restart,
  output logic        code_write,
  output logic [9:0]  written_code,
  input  logic [2:0]  step,
  input  logic        locked,
  input  logic        rail,
  input  logic [2:0]  error_step,
  input  logic [7:0]  cal_fail,
  input  logic        prbs_sync,
  input  logic [3:0]  band,
  input  logic [2:0]  dac_range,
  input  logic [47:0] trim,
  input  logic [15:0] count,
  input  logic        snapshot_valid,
  input  logic [90:0] snapshot
);
  localparam logic [4:0] STATUS = 5'h00, CAL_FAIL = 5'h01, PRBS_ERRORS = 5'h02, LOOP_CODE = 5'h03,
                         INTEGRAL_LOW = 5'h04, INTEGRAL_HIGH = 5'h05, COUNT = 5'h06,
                         LATE = 5'h07, EARLY = 5'h08, GLITCHES = 5'h09, DAC_RANGE = 5'h0a, TRIM0 = 5'h10, TRIM1 = 5'h11, TRIM2 = 5'h12,
                         TRIM3 = 5'h13, TRIM4 = 5'h14, TRIM5 = 5'h15, TRIM6 = 5'h16, TRIM7 = 5'h17,
                         LOAD_CODE = 5'h1e, CONTROL = 5'h1f;

  logic [90:0] loop_state;
  logic [15:0] errors;
  logic [7:0]  sigma;
  logic [1:0]  integral_high;
  logic [15:0] integral_low;
  logic [9:0]  code;
  logic [12:0] late;
  logic [12:0] early;
  logic [12:0] glitches;
  logic [5:0]  trim_read;

  // control
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      start_band   <= 4'd8;
      kick_gain    <= 3'd0;
      long_mode    <= 1'b0;
      restart      <= 1'b0;
      code_write   <= 1'b0;
      written_code <= 10'd512;
    end else begin
      restart    <= 1'b0;
      code_write <= 1'b0;
      if (reg_write && reg_addr == CONTROL) begin
        start_band <= reg_wdata[3:0];
        kick_gain  <= reg_wdata[6:4];
        long_mode  <= reg_wdata[7];
        restart    <= reg_wdata[15];
      end
      if (reg_write && reg_addr == LOAD_CODE) begin
        code_write   <= 1'b1;
        written_code <= reg_wdata[9:0];
      end
    end

  // loop state as of the last vote window
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n)          loop_state <= '0;
    else if (snapshot_valid) loop_state <= snapshot;

  assign {glitches, errors, sigma, integral_high, integral_low, code, late, early} = loop_state;
  assign trim_read = trim[6*reg_addr[2:0] +: 6];

  always_comb
    case (reg_addr)
      STATUS:        reg_rdata = {7'd0, error_step, prbs_sync, rail, locked, step};
      CAL_FAIL:      reg_rdata = {8'd0, cal_fail};
      PRBS_ERRORS:   reg_rdata = errors;
      LOOP_CODE:     reg_rdata = {band, 2'd0, code};
      INTEGRAL_LOW:  reg_rdata = integral_low;
      INTEGRAL_HIGH: reg_rdata = {sigma, 6'd0, integral_high};
      COUNT:         reg_rdata = count;
      LATE:          reg_rdata = {3'd0, late};
      EARLY:         reg_rdata = {3'd0, early};
      GLITCHES:      reg_rdata = {3'd0, glitches};
      DAC_RANGE:     reg_rdata = {13'd0, dac_range};
      LOAD_CODE:     reg_rdata = {6'd0, written_code};
      CONTROL:       reg_rdata = {8'd0, long_mode, kick_gain, start_band};
      TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, TRIM7:
                     reg_rdata = {10'd0, trim_read};
      default:       reg_rdata = '0;
    endcase
endmodule
