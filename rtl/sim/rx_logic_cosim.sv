`timescale 1ps/1ps
module rx_logic_cosim (
  input  logic [0:19] pins_in,
  output logic [0:16] control_out,
  output logic [0:23] trim_low_out,
  output logic [0:23] trim_high_out
);
  localparam int ENTRIES = 18;

  logic [31:0] start [0:ENTRIES-1];
  logic        start_ok;
  logic [31:0] checksum;
  integer      trace;

  logic [7:0]  dq;
  logic [7:0]  eq;
  logic [9:0]  code;
  logic [3:0]  band;
  logic        kick;
  logic        cal;
  logic        rstn;
  logic [47:0] trim;
  logic [47:0] start_trim;
  logic        prbs_sync;
  logic [15:0] prbs_errors;

  // start state, read once from the working folder
  initial begin
    for (int i = 0; i < ENTRIES; i++) start[i] = 'x;
    $readmemh("logic_start.txt", start);
    checksum = '0;
    for (int i = 1; i < ENTRIES - 1; i++) checksum = checksum + start[i];
    start_ok = (start[0] === 32'd1) && (start[ENTRIES-1] === {16'd0, checksum[15:0]});
    trace = $fopen("logic_trace.txt", "w");
    if (!start_ok) begin
      $fdisplay(trace, "error: logic_start.txt missing or garbled");
      $display("rx_logic_cosim: logic_start.txt missing or garbled");
    end else begin
      $fdisplay(trace, "# rx_logic trace, one line per clk125 cycle at its falling edge");
      $fdisplay(trace, "# time_ns data edge vote kick integral_q8 code sync errors sigma vote_sum");
    end
    $fflush(trace);
  end

  for (genvar k = 0; k < 8; k++) begin : pins
    assign dq[k] = pins_in[4 + k];
    assign eq[k] = pins_in[12 + k];
    assign start_trim[6*k +: 6] = start[9 + k][5:0];
  end

  rx_logic logic_core (
    .clk_ref(pins_in[0]), .por_n(pins_in[1]), .clk250(pins_in[2]), .clk125(pins_in[3]),
    .dq, .eq,
    .start_band(start[1][3:0]), .start_code(start[2][9:0]), .start_integral(start[3][17:0]),
    .start_sigma(start[4][7:0]), .start_kick_gain(start[5][2:0]), .start_trim,
    .start_loop(start[6][0]), .start_cal(start[7][0]), .start_hold(start[8][7:0]),
    .code, .band, .kick, .cal, .rstn, .trim, .prbs_sync, .prbs_errors
  );

  // ivlng moves at most 32 bits a port, so the outputs are split in three, in pin order
  logic [64:0] outputs;
  logic [0:64] pins_out;

  assign outputs = {trim, rstn, cal, kick, band, code};
  for (genvar i = 0; i < 65; i++) begin : drive
    assign pins_out[i] = start_ok ? outputs[i] : 1'bx;
  end

  assign control_out   = pins_out[0:16];
  assign trim_low_out  = pins_out[17:40];
  assign trim_high_out = pins_out[41:64];

  always @(negedge pins_in[3])
    if (start_ok && logic_core.rst125_n) begin
      $fdisplay(trace, "%0.3f %04h %04h %0d %0d %0d %0d %0d %0d %0d %0d",
                $realtime / 1000.0, logic_core.data_word, logic_core.edge_word,
                logic_core.vote, logic_core.kick_step, logic_core.integral,
                logic_core.code, logic_core.prbs_sync, logic_core.prbs_errors,
                logic_core.sigma, logic_core.vote_sum);
      $fflush(trace);
    end
endmodule
