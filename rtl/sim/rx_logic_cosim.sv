`timescale 1ps/1ps
module rx_logic_cosim (
  input  logic [0:19] pins_in,
  output logic [0:20] control_out,
  output logic [0:23] trim_low_out,
  output logic [0:23] trim_high_out
);
  localparam int ENTRIES = 17;
  localparam int FORMAT = 3;

  logic [31:0] start [0:ENTRIES-1];
  logic        start_ok;
  logic        in_range;
  logic [31:0] checksum;
  integer      trace;

  logic [7:0]  dq;
  logic [7:0]  eq;
  logic [47:0] preset_trim;
  logic [9:0]  code;
  logic [3:0]  band;
  logic [2:0]  dac_range;
  logic        ring_en;
  logic        kick;
  logic        cal;
  logic        rstn;
  logic [47:0] trim;
  logic        locked;
  logic [2:0]  step;
  logic [2:0]  error_step;
  logic        rail;
  logic [7:0]  cal_fail;
  logic        prbs_sync;
  logic [15:0] prbs_errors;
  logic [15:0] reg_rdata;
  logic signed [1:0] vote;
  logic [17:0] loop_integral;
  logic [7:0]  loop_sigma;

  // start state, read once from the working folder
  initial begin
    for (int i = 0; i < ENTRIES; i++) start[i] = 'x;
    $readmemh("logic_start.txt", start);
    checksum = '0;
    for (int i = 1; i < ENTRIES - 1; i++) checksum = checksum + start[i];
    in_range = start[1] < 16 && start[2] < 1024 && start[3] < 262144 && start[4] < 256
            && start[5] >= 1 && start[5] <= 4 && start[14] < 2 && start[15] < 8;
    for (int i = 6; i < 14; i++) in_range = in_range && start[i] < 64;
    start_ok = (start[0] === FORMAT) && (start[ENTRIES-1] === {16'd0, checksum[15:0]})
            && (in_range === 1'b1);
    trace = $fopen("logic_trace.txt", "w");
    if (!start_ok) begin
      $fdisplay(trace, "error: logic_start.txt missing or garbled");
      $display("rx_logic_cosim: logic_start.txt missing or garbled");
    end else begin
      $fdisplay(trace, "# rx_logic trace, one line per clk125 cycle at its falling edge");
      $fdisplay(trace, "# time_ns step locked band range code integral_q8 sigma kick_gain trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vote vote_sum kick_step data edge sync errors rail");
    end
    $fflush(trace);
  end

  for (genvar k = 0; k < 8; k++) begin : pins
    assign dq[k] = pins_in[4 + k];
    assign eq[k] = pins_in[12 + k];
    assign preset_trim[6*k +: 6] = start[6 + k][5:0];
  end

  rx_logic logic_core (
    .clk_ref(pins_in[0]), .por_n(pins_in[1]), .clk250(pins_in[2]), .clk125(pins_in[3]),
    .dq, .eq,
    .preset_valid(1'b1), .preset_band(start[1][3:0]), .preset_code(start[2][9:0]),
    .preset_range(start[15][2:0]), .preset_integral(start[3][17:0]), .preset_sigma(start[4][7:0]),
    .preset_trim, .preset_locked(start[14][0]), .kick_gain(start[5][2:0]),
    .reg_write(1'b0), .reg_addr(5'd0), .reg_wdata(16'd0),
    .code, .band, .dac_range, .ring_en, .kick, .cal, .rstn, .trim, .locked, .step, .error_step, .rail,
    .cal_fail, .prbs_sync, .prbs_errors, .reg_rdata, .vote, .loop_integral, .loop_sigma
  );

  // ivlng moves at most 32 bits a port, so the outputs are split in three, in pin order
  logic [68:0] outputs;
  logic [0:68] pins_out;

  assign outputs = {trim, rstn, cal, ring_en, kick, dac_range, band, code};
  for (genvar i = 0; i < 69; i++) begin : drive
    assign pins_out[i] = start_ok ? outputs[i] : 1'bx;
  end

  assign control_out   = pins_out[0:20];
  assign trim_low_out  = pins_out[21:44];
  assign trim_high_out = pins_out[45:68];

  always @(negedge pins_in[3])
    if (start_ok && logic_core.primed) begin
      $fwrite(trace, "%0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime / 1000.0, step, locked, band, dac_range, code,
              loop_integral, loop_sigma, logic_core.filter.gain);
      for (int k = 0; k < 8; k++) $fwrite(trace, " %0d", trim[6*k +: 6]);
      $fdisplay(trace, " %0d %0d %0d %04h %04h %0d %0d %0d", vote, logic_core.vote_sum,
                logic_core.kick_step, logic_core.data_word, logic_core.edge_word, prbs_sync,
                prbs_errors, rail);
      $fflush(trace);
    end
endmodule
