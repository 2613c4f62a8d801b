`timescale 1ps/1ps
module tb_rx_logic;
  localparam int STREAM = 4096;

  logic        clk_ref = 0;
  logic        por_n = 1'bx;
  logic        clk250 = 0;
  logic        clk125 = 0;
  logic        ring_on = 0;
  logic [7:0]  dq = '0;
  logic [7:0]  eq = '0;
  logic [3:0]  start_band = 4'd11;
  logic [9:0]  start_code = 10'd600;
  logic [17:0] start_integral = {10'd600, 8'd0};
  logic [7:0]  start_sigma = '0;
  logic [2:0]  start_kick_gain = 3'd2;
  logic [47:0] start_trim = {6'd63, 6'd0, 6'd45, 6'd19, 6'd33, 6'd31, 6'd1, 6'd62};
  logic        start_loop = 1'b1;
  logic        start_cal = 1'b1;
  logic [7:0]  start_hold = 8'd5;

  logic [9:0]  code;
  logic [3:0]  band;
  logic        kick;
  logic        cal;
  logic        rstn;
  logic [47:0] trim;
  logic        prbs_sync;
  logic [15:0] prbs_errors;

  int passed = 0;
  int failed = 0;
  int reset_unknowns = 0;

  rx_logic dut (.*);

  task automatic check(input string name, input logic ok);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps", name, $time);
    end
  endtask

  // clocks, clk125 trails clk250 by a divider delay
  always #4000 clk_ref = ~clk_ref;
  always begin
    #2000;
    if (ring_on) begin
      clk250 = ~clk250;
      if (clk250) begin
        #100 clk125 = ~clk125;
        #1900;
      end else #2000;
      clk250 = ~clk250;
    end
  end

  // prbs7 line with an optional flipped bit
  logic stream [0:STREAM-1];
  int   position = 0;
  int   edge_mode = 0;
  int   flip_at = -1;
  logic random_data = 0;

  logic [6:0] prbs_state = 7'h7f;

  initial begin
    for (int n = 0; n < STREAM; n++) begin
      stream[n] = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[5:0], stream[n]};
    end
  end

  function automatic logic line_bit(input int n);
    if (random_data) return 1'($urandom_range(0, 1));
    return stream[n % STREAM] ^ (n == flip_at);
  endfunction

  // edge_mode 1 is a late clock, -1 an early one, 0 no transitions at all
  always @(negedge clk250) begin
    for (int k = 0; k < 8; k++) begin
      if (edge_mode == 0) begin
        dq[k] = 1'b1;
        eq[k] = 1'b1;
      end else begin
        dq[k] = line_bit(position + k);
        eq[k] = (edge_mode > 0) ? line_bit(position + k + 1) : line_bit(position + k);
      end
    end
    position += 8;
  end

  // no unknown output from the first reference edge on
  initial #1 por_n = 1'b0;

  // a wide concatenation inside $isunknown reads wrong in Icarus, so each output is tested alone
  function automatic logic outputs_unknown();
    return $isunknown(code) || $isunknown(band) || $isunknown(kick) || $isunknown(cal)
        || $isunknown(rstn) || $isunknown(trim) || $isunknown(prbs_sync) || $isunknown(prbs_errors);
  endfunction

  always @(posedge clk_ref)
    if (outputs_unknown()) begin
      if (reset_unknowns == 0)
        $display("unknown output at %0t ps: code %b band %b kick %b cal %b rstn %b trim %h sync %b errors %h",
                 $time, code, band, kick, cal, rstn, trim, prbs_sync, prbs_errors);
      reset_unknowns++;
    end

  function automatic int find_word(input logic [15:0] word, input int from, input int to);
    logic [15:0] expected;
    for (int p = from; p <= to; p++) begin
      for (int i = 0; i < 16; i++) expected[i] = stream[(p + i) % STREAM];
      if (expected === word) return p;
    end
    return -1;
  endfunction

  logic [15:0] expected_edge;
  int start_position, match, ones, cycles, code_before, errors_before;
  real sample_time, latency;
  logic signed [19:0] integral_before;
  logic [7:0] sigma_before;
  logic carry;

  initial begin
    // reset with the ring still stopped
    #30000;
    check("kick held in reset", kick === 1'b1);
    check("rstn held in reset", rstn === 1'b0);
    check("outputs known in reset", !outputs_unknown());
    por_n = 1;
    repeat (4) @(posedge clk_ref);
    check("start band loaded", band === 4'd11);
    check("start trims loaded", trim === start_trim);
    check("cal loaded", cal === 1'b1);
    check("kick still held", kick === 1'b1);
    repeat (6) @(posedge clk_ref);
    #1;
    check("kick released after hold", kick === 1'b0);
    check("rstn released after hold", rstn === 1'b1);
    check("start code out while the ring is stopped", code === 10'd600);

    // ring starts, balanced line first
    ring_on = 1;
    repeat (8) @(posedge clk125);
    check("loop state loaded", dut.loaded === 1'b1 && dut.integral === start_integral);
    check("code unchanged without votes", code === 10'd600);

    // word capture, late clock
    edge_mode = 1;
    repeat (6) @(posedge clk125);
    #1;
    start_position = find_word(dut.data_word, position - 64, position);
    check("data word is 16 successive line bits", start_position >= 0);
    for (int j = 0; j < 8; j++) begin
      @(posedge clk125);
      #1;
      match = find_word(dut.data_word, start_position + 16 * (j + 1), start_position + 16 * (j + 1));
      check($sformatf("data word %0d in time order", j), match >= 0);
      for (int i = 0; i < 16; i++) expected_edge[i] = stream[(start_position + 16 * (j + 1) + i + 1) % STREAM];
      check($sformatf("edge word %0d after its data bits", j), dut.edge_word === expected_edge);
    end

    // vote, kick and integral arithmetic, late clock
    for (int j = 0; j < 16; j++) begin
      @(negedge clk125);
      integral_before = dut.integral;
      sigma_before = dut.sigma;
      carry = ({1'b0, sigma_before} + {1'b0, integral_before[7:0]}) > 9'd255;
      check("late clock votes up", dut.vote === 2'sd1 && dut.vote_sum > 0);
      check("kick is +2", dut.kick_step === 4'sd2);
      @(posedge clk125);
      #1;
      check("integral steps 4/256", dut.integral === integral_before + 4);
      check("code is integral, carry and kick", code === integral_before[17:8] + carry + 2);
    end

    // early clock
    edge_mode = -1;
    repeat (4) @(posedge clk125);
    for (int j = 0; j < 8; j++) begin
      @(negedge clk125);
      integral_before = dut.integral;
      sigma_before = dut.sigma;
      carry = ({1'b0, sigma_before} + {1'b0, integral_before[7:0]}) > 9'd255;
      check("early clock votes down", dut.vote === -2'sd1 && dut.vote_sum < 0);
      check("kick is -2", dut.kick_step === -4'sd2);
      @(posedge clk125);
      #1;
      check("integral steps -4/256", dut.integral === integral_before - 4);
      check("code is integral, carry and kick", code === integral_before[17:8] + carry - 2);
    end

    // kick gain clamps
    force dut.reg_kick_gain = 3'd3;
    @(negedge clk125);
    check("kick gain 3", dut.kick_step === -4'sd3);
    force dut.reg_kick_gain = 3'd7;
    @(negedge clk125);
    check("kick gain above 4 reads 4", dut.kick_step === -4'sd4);
    force dut.reg_kick_gain = 3'd0;
    @(negedge clk125);
    check("kick gain 0 reads 1", dut.kick_step === -4'sd1);
    release dut.reg_kick_gain;

    // delta-sigma average over 256 cycles, 77/256 of an lsb
    edge_mode = 0;
    repeat (6) @(posedge clk125);
    force dut.filter.integral = {10'd600, 8'd77};
    ones = 0;
    for (int j = 0; j < 256; j++) begin
      @(posedge clk125);
      #1;
      if (code == 10'd601) ones++;
      else if (code != 10'd600) ones = -1000;
    end
    release dut.filter.integral;
    $display("delta-sigma: %0d of 256 cycles at code 601", ones);
    check("delta-sigma average is the fraction", ones == 77);

    // latency, counted from the clk250 edge that first samples a late edge
    @(negedge clk125);
    force dut.filter.integral = {10'd600, 8'd0};
    force dut.filter.sigma = 8'd0;
    repeat (3) @(posedge clk125);
    @(negedge clk250);
    edge_mode = 1;
    @(posedge clk250);
    sample_time = $realtime;
    code_before = code;
    cycles = 0;
    while (code == code_before && cycles < 10) begin
      @(posedge clk125);
      cycles++;
      #1;
    end
    latency = ($realtime - 1 - sample_time) / 8000.0;
    release dut.filter.integral;
    release dut.filter.sigma;
    $display("latency_clk125 = %0.2f", latency);
    check("latency from the logic's sampling edge at most two clk125 cycles", code != code_before && latency <= 2.0);

    // prbs checker
    edge_mode = 1;
    repeat (6) @(posedge clk125);
    check("checker synchronised", prbs_sync === 1'b1);
    errors_before = prbs_errors;
    repeat (8) @(posedge clk125);
    check("no errors on a clean line", prbs_errors == errors_before);
    flip_at = position + 40;
    repeat (8) @(posedge clk125);
    #1;
    check("one flipped bit counts once", prbs_errors == errors_before + 1);
    check("still synchronised after one error", prbs_sync === 1'b1);
    random_data = 1;
    repeat (12) @(posedge clk125);
    check("random data loses sync", prbs_sync === 1'b0);
    random_data = 0;
    repeat (8) @(posedge clk125);
    check("checker synchronises again", prbs_sync === 1'b1);

    // reset again with the ring stopped, as after a failed start
    ring_on = 0;
    #20000;
    por_n = 0;
    #100;
    check("kick asserted at once by por", kick === 1'b1);
    check("rstn asserted at once by por", rstn === 1'b0);
    #50000;
    check("outputs known with no rx clock", !outputs_unknown());

    check("no unknown output after reset", reset_unknowns == 0);
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "rx_logic bench failed");
    $finish;
  end

  initial begin
    #20000000;
    $display("FAIL bench timed out");
    $fatal(1, "rx_logic bench timed out");
  end
endmodule
