`timescale 1ps/1ps
module tb_rx_logic;
  localparam int STREAM = 32767;

  logic        clk_ref = 0;
  logic        por_n = 1'bx;
  logic        clk250 = 0;
  logic        clk125 = 0;
  logic [7:0]  dq = '0;
  logic [7:0]  eq = '0;
  logic        preset_valid = 1'b0;
  logic [3:0]  preset_band = 4'd11;
  logic [9:0]  preset_code = 10'd600;
  logic [2:0]  preset_range = 3'd6;
  logic [17:0] preset_integral = {10'd600, 8'd0};
  logic [7:0]  preset_sigma = '0;
  logic [47:0] preset_trim = {6'd63, 6'd0, 6'd45, 6'd19, 6'd33, 6'd31, 6'd1, 6'd62};
  logic        preset_locked = 1'b0;
  logic [2:0]  kick_gain = 3'd2;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;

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

  int passed = 0;
  int failed = 0;
  logic [15:0] value;

  rx_logic dut (.*);

  task automatic check(input string name, input logic ok);
    if (ok === 1'b1) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t ps", name, $time);
    end
  endtask

  // reference clock
  always #4000 clk_ref = ~clk_ref;

  // ring: ring/2 and ring/4 while the dividers are released, frequency from range, band and code
  real ring_mid_hz = 500.0e6;
  real range_scale = 1.0;
  real range_ratio = 1.21;
  real band_ratio = 1.05;
  real lsb_ppm = 300.0;
  int  ring_mode = 0;
  logic ring_alive = 1'b0;
  logic ring_stop = 1'b0;
  time enable_low_since = 0;
  time clk250_rise = 0;

  function automatic real ring_hz(input int ring_band, input int ring_code, input int ring_range);
    return ring_mid_hz * range_scale * (range_ratio ** (ring_range - 4)) * (band_ratio ** (ring_band - 8))
         * (1.0 + lsb_ppm * 1.0e-6 * (ring_code - 512));
  endfunction

  // fastest frequency written while a search runs, and the ranges probed at band 8 and code 512
  logic searching = 1'b0;
  real  fastest_hz = 0.0;
  logic [7:0] probed = '0;

  // ring_mode 0 runs when enabled, 1 is latched until a restart, 2 never runs
  always @(ring_en, kick, ring_mode, ring_stop) begin
    if (!ring_en) enable_low_since = $time;
    if (ring_mode == 2 || ring_stop || !ring_en) ring_alive = 1'b0;
    else if (ring_mode == 0) ring_alive = 1'b1;
    else if (enable_low_since == 0) ring_alive = 1'b0;
    else if (!kick) ring_alive = 1'b1;
  end

  always begin
    if (ring_alive && rstn === 1'b1) begin
      if (searching) begin
        if (ring_hz(band, code, dac_range) > fastest_hz) fastest_hz = ring_hz(band, code, dac_range);
        if (step == 3'd2 && band == 4'd8 && code == 10'd512) probed[dac_range] = 1'b1;
      end
      #(0.5e12 / ring_hz(band, code, dac_range) * 2.0);
      if (ring_alive && rstn === 1'b1) clk250 = ~clk250;
    end else begin
      clk250 = 1'b0;
      @(ring_alive, rstn);
    end
  end

  always @(posedge clk250) begin
    clk250_rise = $time;
    #100 if (rstn === 1'b1) clk125 = ~clk125;
  end

  always @(negedge rstn) clk125 = 1'b0;

  // line bits, prbs7 or prbs15, and the slicer samples in calibration
  logic stream7 [0:STREAM-1];
  logic stream15 [0:STREAM-1];
  int   position = 0;
  int   edge_mode = 0;
  int   flip_at = -1;
  int   long_line = 0;
  logic random_data = 0;
  real  late_share = 0.5;
  int   slicer_offset [0:7] = '{0, 3, -5, 12, -20, 7, 40, -1};

  initial begin
    logic [6:0]  short_state;
    logic [14:0] long_state;
    short_state = 7'h7f;
    long_state = 15'h7fff;
    for (int n = 0; n < STREAM; n++) begin
      stream7[n] = short_state[6] ^ short_state[5];
      short_state = {short_state[5:0], stream7[n]};
      stream15[n] = long_state[14] ^ long_state[13];
      long_state = {long_state[13:0], stream15[n]};
    end
  end

  function automatic logic line_bit(input int n);
    if (random_data) return 1'($urandom_range(0, 1));
    if (long_line != 0) return stream15[n % STREAM] ^ (n == flip_at);
    return stream7[n % STREAM] ^ (n == flip_at);
  endfunction

  // edge_mode 1 late, -1 early, 2 balanced, 3 late with late_share, 5 balanced with glitches,
  // 0 no transitions, 4 calibration
  always @(negedge clk250) begin
    for (int k = 0; k < 8; k++) begin
      case (edge_mode)
        0: begin
          dq[k] = 1'b1;
          eq[k] = 1'b1;
        end
        4: begin
          dq[k] = (int'(trim[6*(k % 4) +: 6]) < 32 + slicer_offset[k % 4]);
          eq[k] = (int'(trim[6*(4 + k % 4) +: 6]) < 32 + slicer_offset[4 + k % 4]);
        end
        default: begin
          dq[k] = line_bit(position + k);
          if (edge_mode == 1 || ((edge_mode == 2 || edge_mode == 5) && k < 4)
              || (edge_mode == 3 && $urandom_range(0, 9999) < int'(late_share * 10000.0)))
            eq[k] = line_bit(position + k + 1);
          else
            eq[k] = line_bit(position + k);
          // an edge sample unlike two equal neighbours, as when the data samplers sit on the crossings
          if (edge_mode == 5 && k == 7 && line_bit(position + k) == line_bit(position + k + 1))
            eq[k] = ~line_bit(position + k);
        end
      endcase
    end
    position += 8;
  end

  // outputs must be known from the first reference edge on
  int unknown_count = 0;
  function automatic logic outputs_unknown();
    return $isunknown(code) || $isunknown(band) || $isunknown(dac_range) || $isunknown(ring_en) || $isunknown(kick)
        || $isunknown(cal) || $isunknown(rstn) || $isunknown(trim) || $isunknown(locked)
        || $isunknown(step) || $isunknown(error_step) || $isunknown(rail) || $isunknown(cal_fail)
        || $isunknown(prbs_sync) || $isunknown(prbs_errors) || $isunknown(reg_rdata)
        || $isunknown(vote) || $isunknown(loop_integral) || $isunknown(loop_sigma);
  endfunction

  always @(posedge clk_ref)
    if (outputs_unknown()) unknown_count++;

  task automatic power_on(input logic with_preset);
    por_n = 1'b0;
    ring_stop = 1'b0;
    preset_valid = with_preset;
    repeat (4) @(posedge clk_ref);
    #1000 por_n = 1'b1;
  endtask

  task automatic write_register(input logic [4:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_ref);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  task automatic wait_step(input int wanted, input real limit_us, output real took_us);
    real begin_time;
    begin_time = $realtime;
    while (step != wanted && $realtime - begin_time < limit_us * 1.0e6) @(posedge clk_ref);
    took_us = ($realtime - begin_time) / 1.0e6;
  endtask

  function automatic int find_word(input logic [15:0] word, input int from, input int to);
    logic [15:0] expected;
    for (int p = from; p <= to; p++) begin
      for (int i = 0; i < 16; i++) expected[i] = stream7[(p + i) % STREAM];
      if (expected === word) return p;
    end
    return -1;
  endfunction

  // the range nearest the target at band 8 and mid-scale, as the binary search alone finds it and
  // after the neighbour comparison; then the band and the code that meet the target at that range
  function automatic int best_range_for(input real target_hz);
    int best = 0;
    for (int r = 1; r < 8; r++)
      if (((ring_hz(8, 512, r) - target_hz) ** 2) < ((ring_hz(8, 512, best) - target_hz) ** 2)) best = r;
    return best;
  endfunction

  function automatic int binary_range_for(input real target_hz);
    int kept = 0;
    for (int b = 2; b >= 0; b--)
      if (ring_hz(8, 512, kept | (1 << b)) < target_hz) kept = kept | (1 << b);
    return kept;
  endfunction

  function automatic int best_band_for(input int ring_range, input real target_hz);
    int best = 0;
    for (int b = 1; b < 16; b++)
      if (((ring_hz(b, 512, ring_range) - target_hz) ** 2) < ((ring_hz(best, 512, ring_range) - target_hz) ** 2))
        best = b;
    return best;
  endfunction

  function automatic real code_for(input int ring_range, input int ring_band, input real target_hz);
    return 512.0 + (target_hz / ring_hz(ring_band, 512, ring_range) - 1.0) * 1.0e6 / lsb_ppm;
  endfunction

  task automatic bring_up(input string name, input real wanted_code, input real ratio, input real scale,
                          output real lock_us);
    real took, band_start, band_us, bound_hz;
    int  expected_range;
    int  expected_band;
    real expected_code;
    // at range 4 band 8 needs the wanted code for 500 MHz, and the scale moves every range alike
    band_ratio = ratio;
    range_scale = scale;
    ring_mid_hz = 500.0e6 / (1.0 + lsb_ppm * 1.0e-6 * (wanted_code - 512.0));
    expected_range = best_range_for(500.0e6);
    expected_band = best_band_for(expected_range, 500.0e6);
    expected_code = code_for(expected_range, expected_band, 500.0e6);
    edge_mode = 4;
    power_on(1'b0);
    wait_step(1, 12, took);
    check({name, ": ring found running"}, step === 3'd1);
    wait_step(2, 52, took);
    band_start = $realtime;
    fastest_hz = 0.0;
    probed = '0;
    searching = 1'b1;
    edge_mode = 2;
    wait_step(3, 32, took);
    band_us = took;
    check({name, ": band step ends"}, step === 3'd3);
    $display("%s: range %0d (binary search %0d), band %0d, band step %0.1f us", name, dac_range,
             binary_range_for(500.0e6), band, band_us);
    check($sformatf("%s: range %0d is the nearest, %0d", name, dac_range, expected_range),
          dac_range == expected_range);
    check($sformatf("%s: band %0d is the nearest, %0d", name, band, expected_band), band == expected_band);
    check($sformatf("%s: band step within its 30 us time-out less 2 us (%0.1f us)", name, band_us), band_us <= 28.0);
    wait_step(4, 82, took);
    check({name, ": code search ends"}, step === 3'd4);
    searching = 1'b0;
    $display("%s: code %0d for %0.1f", name, code, expected_code);
    check($sformatf("%s: code %0d within 2 of %0.1f", name, code, expected_code),
          code >= expected_code - 2.0 && code <= expected_code + 2.0);
    // the searches write nothing faster than a range probe or band 15 and code 1023 at the range kept
    bound_hz = ring_hz(15, 1023, dac_range);
    for (int r = 0; r < 8; r++)
      if (probed[r] && ring_hz(8, 512, r) > bound_hz) bound_hz = ring_hz(8, 512, r);
    $display("%s: fastest written %0.1f MHz, bound %0.1f MHz, ranges probed %b", name, fastest_hz / 1.0e6,
             bound_hz / 1.0e6, probed);
    check({name, ": nothing written above the fastest probe or top setting"},
          fastest_hz > 0.0 && fastest_hz <= bound_hz * (1.0 + 1.0e-9));
    check({name, ": range 4 probed first"}, probed[4] === 1'b1);
    wait_step(5, 32, took);
    check({name, ": lock declared"}, step === 3'd5 && locked === 1'b1);
    lock_us = ($realtime - band_start) / 1.0e6;
    $display("%s: lock %0.1f us after the band step began", name, lock_us);
    check($sformatf("%s: lock within the 81 us budget (%0.1f us)", name, lock_us), lock_us <= 81.0);
    read_register(5'h0a, value);
    check($sformatf("%s: range register reads %0d", name, value), value === {13'd0, dac_range});
  endtask

  logic [15:0] expected_edge;
  int start_position, match, ones, cycles, code_before, errors_before, restarts;
  real sample_time, latency, release_time, closed_ns, took, lock_us;
  logic signed [19:0] integral_before;
  logic [7:0] sigma_before;
  logic carry;

  always @(negedge ring_en) restarts++;

  // dividers reset and the longest clk250 gap while codes are written
  int  divider_resets = 0;
  time clk250_gap = 0;
  time clk250_last = 0;
  always @(negedge rstn) divider_resets++;
  always @(posedge clk250) begin
    if (clk250_last != 0 && $time - clk250_last > clk250_gap) clk250_gap = $time - clk250_last;
    clk250_last = $time;
  end

  task automatic load_code(input int wanted);
    int resets_before;
    resets_before = divider_resets;
    clk250_gap = 0;
    write_register(5'h1e, 16'(wanted));
    cycles = 0;
    while (loop_integral !== {10'(wanted), 8'd0} && cycles < 40) begin
      @(posedge clk125);
      cycles++;
      #1;
    end
    $display("code %0d loaded %0d clk125 cycles after the write", wanted, cycles);
    check($sformatf("written code %0d loaded within 12 clk125 cycles", wanted),
          loop_integral === {10'(wanted), 8'd0} && loop_sigma === 8'd0 && code == 10'(wanted) && cycles <= 12);
    repeat (4) @(posedge clk125);
    check($sformatf("code %0d written with the dividers running", wanted),
          divider_resets == resets_before && rstn === 1'b1 && clk250_gap < 10000);
    check($sformatf("code %0d written drops lock and reopens phase", wanted), locked === 1'b0 && step === 3'd4);
    read_register(5'h1e, value);
    check($sformatf("load register reads %0d", wanted), value === 16'(wanted));
  endtask

  initial begin
    // reset values with the ring stopped
    // por falls from unknown, as from the bridge at time zero
    ring_mode = 2;
    preset_valid = 1'b0;
    #1 por_n = 1'b0;
    repeat (3) @(posedge clk_ref);
    check("kick held in reset", kick === 1'b1);
    check("ring enabled in reset", ring_en === 1'b1);
    check("rstn held in reset", rstn === 1'b0);
    check("cal low in reset", cal === 1'b0);
    check("band 8 in reset", band === 4'd8);
    check("range 4 in reset", dac_range === 3'd4);
    check("code 512 in reset", code === 10'd512);
    check("trims 32 in reset", trim === {8{6'd32}});
    check("outputs known in reset", !outputs_unknown());

    // preset, released as in the lane: the ring runs and the dividers follow rstn, at its nominal
    // frequency at the preset range
    ring_mode = 0;
    range_scale = 1.0 / (range_ratio ** (int'(preset_range) - 4));
    edge_mode = 1;
    preset_valid = 1'b1;
    #1;
    check("preset band shown in reset", band === preset_band);
    check("preset code shown in reset", code === preset_code);
    check("preset range shown in reset", dac_range === preset_range);
    check("preset trims shown in reset", trim === preset_trim);
    check("preset step shown in reset", step === 3'd5);
    @(posedge clk_ref);
    #1500 por_n = 1'b1;
    release_time = $realtime;
    #1;
    check("kick released with por", kick === 1'b0);
    check("dividers released with por", rstn === 1'b1);
    do begin
      @(posedge clk125);
      #1;
    end while ((dut.filter.primed !== 1'b1 || loop_integral == preset_integral)
               && $realtime - release_time < 200000);
    closed_ns = ($realtime - 1 - release_time) / 1000.0;
    $display("loop_closed_ns = %0.1f", closed_ns);
    check("loop closed within 40 ns of por release", closed_ns <= 40.0);
    repeat (2) @(posedge clk_ref);
    check("preset goes straight to track", step === 3'd5);
    check("preset band held", band === preset_band);
    check("preset range held", dac_range === preset_range);
    read_register(5'h0a, value);
    check("range register reads the preset", value === 16'(preset_range));
    check("preset trims held", trim === preset_trim);
    check("no calibration with a preset", cal === 1'b0);

    // word capture, late clock
    repeat (6) @(posedge clk125);
    #1;
    start_position = find_word(dut.data_word, position - 64, position);
    check("data word is 16 successive line bits", start_position >= 0);
    for (int j = 0; j < 8; j++) begin
      @(posedge clk125);
      #1;
      match = find_word(dut.data_word, start_position + 16 * (j + 1), start_position + 16 * (j + 1));
      check($sformatf("data word %0d in time order", j), match >= 0);
      for (int i = 0; i < 16; i++) expected_edge[i] = stream7[(start_position + 16 * (j + 1) + i + 1) % STREAM];
      check($sformatf("edge word %0d after its data bits", j), dut.edge_word === expected_edge);
    end

    // vote, kick and integral, late clock
    for (int j = 0; j < 16; j++) begin
      @(negedge clk125);
      integral_before = loop_integral;
      sigma_before = loop_sigma;
      carry = ({1'b0, sigma_before} + {1'b0, integral_before[7:0]}) > 9'd255;
      check("late clock votes up", vote === 2'sd1 && dut.vote_sum > 0);
      check("kick is +2", dut.kick_step === 4'sd2);
      @(posedge clk125);
      #1;
      check("integral steps 4/256", loop_integral === integral_before + 4);
      check("code is integral, carry and kick", code === integral_before[17:8] + carry + 2);
    end

    // early clock
    edge_mode = -1;
    repeat (4) @(posedge clk125);
    for (int j = 0; j < 8; j++) begin
      @(negedge clk125);
      integral_before = loop_integral;
      sigma_before = loop_sigma;
      carry = ({1'b0, sigma_before} + {1'b0, integral_before[7:0]}) > 9'd255;
      check("early clock votes down", vote === -2'sd1 && dut.vote_sum < 0);
      check("kick is -2", dut.kick_step === -4'sd2);
      @(posedge clk125);
      #1;
      check("integral steps -4/256", loop_integral === integral_before - 4);
      check("code is integral, carry and kick", code === integral_before[17:8] + carry - 2);
    end

    // kick gain from the register, then the clamps of the pin
    write_register(5'h1f, 16'h0038);
    repeat (24) @(posedge clk125);
    @(negedge clk125);
    check("kick gain 3 from the register", dut.kick_step === -4'sd3);
    write_register(5'h1f, 16'h0008);
    kick_gain = 3'd7;
    repeat (24) @(posedge clk125);
    @(negedge clk125);
    check("kick gain above 4 reads 4", dut.kick_step === -4'sd4);
    kick_gain = 3'd0;
    repeat (24) @(posedge clk125);
    @(negedge clk125);
    check("kick gain 0 reads 1", dut.kick_step === -4'sd1);
    kick_gain = 3'd2;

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

    // latency from the clk250 edge that first samples a late edge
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

    // prbs7 checker
    repeat (6) @(posedge clk125);
    check("prbs7 synchronised", prbs_sync === 1'b1);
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

    // prbs15 by register
    long_line = 1;
    write_register(5'h1f, 16'h0088);
    repeat (12) @(posedge clk125);
    check("prbs15 synchronised", prbs_sync === 1'b1);
    errors_before = prbs_errors;
    flip_at = position + 40;
    repeat (8) @(posedge clk125);
    #1;
    check("prbs15 flipped bit counts once", prbs_errors == errors_before + 1);
    long_line = 0;
    repeat (12) @(posedge clk125);
    check("prbs7 line out of sync in prbs15 mode", prbs_sync === 1'b0);
    write_register(5'h1f, 16'h0008);
    check("sync is status only", step === 3'd5);

    // a rail returns track to the band search, after the ring has moved to need range 4
    edge_mode = 1;
    range_scale = 1.0;
    @(negedge clk125);
    force dut.filter.integral = {10'd1022, 8'd0};
    @(negedge clk125);
    release dut.filter.integral;
    cycles = 0;
    while (rail !== 1'b1 && cycles < 400) begin
      @(posedge clk125);
      cycles++;
    end
    check("drift to the top raises the rail flag", rail === 1'b1 && cycles > 32);
    repeat (4) @(posedge clk_ref);
    check("rail returns to the band search", step === 3'd2);
    read_register(5'h00, value);
    check("status register reads the step", value[2:0] === step);
    wait_step(3, 32, took);
    check($sformatf("rail searches the range again, %0d from preset %0d", dac_range, preset_range),
          step === 3'd3 && dac_range === 3'd4);

    // full bring-up, code 6 lsb past a coarse threshold (544)
    bring_up("target 550", 550.0, 1.05, 1.0, lock_us);
    $display("lock_time_us = %0.1f", lock_us);
    check("calibration lands below each threshold", trim[5:0] == 31 && trim[11:6] == 34 && trim[17:12] == 26
          && trim[23:18] == 43 && trim[29:24] == 11 && trim[35:30] == 38 && trim[47:42] == 30);
    check("offset beyond the range ends at a rail", trim[41:36] == 63 && cal_fail === 8'b0100_0000);
    read_register(5'h01, value);
    check("cal_fail register", value === 16'h0040);
    read_register(5'h16, value);
    check("trim register of slicer 6", value === 16'd63);

    // jitter of 46% one-sided for a quarter period never drops lock
    edge_mode = 3;
    for (int j = 0; j < 3000; j++) begin
      @(posedge clk125);
      late_share = 0.5 + 0.46 * $sin(2.0 * 3.14159265 * j / 250.0);
    end
    check("jitter keeps the lock", locked === 1'b1 && step === 3'd5);

    // one-sided votes over two windows drop lock, and the ring has moved by more than a range step
    edge_mode = 1;
    range_scale = 0.7;
    wait_step(2, 10, took);
    check("slipping votes drop lock and return to band", step === 3'd2 && locked === 1'b0);
    $display("lock dropped after %0.1f us of one-sided votes", took);
    wait_step(3, 32, took);
    check($sformatf("loss of lock searches the range again, %0d", dac_range),
          step === 3'd3 && dac_range == best_range_for(500.0e6) && dac_range == 3'd6);

    // a slipping phase step never declares lock, votes 60% late as from a steady slip
    edge_mode = 3;
    late_share = 0.6;
    wait_step(4, 150, took);
    wait_step(6, 32, took);
    check("slipping loop never locks", step === 3'd6 && error_step === 3'd4 && locked === 1'b0);

    // balanced votes with glitches, as from a steady slip, never lock
    edge_mode = 5;
    write_register(5'h1f, 16'h8008);
    wait_step(4, 160, took);
    wait_step(6, 32, took);
    check("glitches keep the lock off", step === 3'd6 && error_step === 3'd4 && locked === 1'b0);
    read_register(5'h09, value);
    $display("glitches in the last window = %0d", value);
    check("glitch register counts them", value > 100);

    // restart by register
    edge_mode = 4;
    write_register(5'h1f, 16'h8008);
    repeat (4) @(posedge clk_ref);
    check("restart by register", step === 3'd0 && ring_en === 1'b0);
    wait_step(1, 12, took);
    check("restart reaches calibration", step === 3'd1);

    // clock loss in track returns to start
    edge_mode = 4;
    wait_step(2, 52, took);
    edge_mode = 2;
    wait_step(5, 140, took);
    ring_stop = 1'b1;
    wait_step(0, 20, took);
    check("stopped clock in track returns to start", step === 3'd0);
    ring_stop = 1'b0;

    // codes near 300 and 700, written while clk250 runs
    bring_up("target 300", 300.0, 1.15, 1.0, lock_us);
    bring_up("target 700", 700.0, 1.15, 1.0, lock_us);

    // the ring at 2.2 and 0.45 times its nominal frequency needs the lowest and the highest range
    bring_up("ring at 2.2", 512.0, 1.05, 2.2, lock_us);
    check("ring at 2.2 keeps range 0", dac_range === 3'd0);
    bring_up("ring at 0.45", 512.0, 1.05, 0.45, lock_us);
    check("ring at 0.45 keeps range 7", dac_range === 3'd7);

    // the binary search ends one range slow, and its faster neighbour is nearer
    bring_up("ring at 0.88", 512.0, 1.05, 0.88, lock_us);
    check($sformatf("ring at 0.88: neighbour %0d kept over binary result %0d", dac_range, binary_range_for(500.0e6)),
          dac_range === 3'd5 && binary_range_for(500.0e6) == 4);
    range_scale = 1.0;

    // codes 300 and 700 written by register in track, with clk250 running
    load_code(300);
    load_code(700);

    // a latched ring is restarted
    ring_mode = 1;
    enable_low_since = 0;
    restarts = 0;
    edge_mode = 4;
    power_on(1'b0);
    wait_step(1, 12, took);
    check($sformatf("latched ring restarted once (%0d)", restarts), step === 3'd1 && restarts == 1);
    $display("latched ring running after %0.2f us", took);

    // a ring that never starts times out in start
    ring_mode = 2;
    power_on(1'b0);
    wait_step(6, 12, took);
    check("dead ring stops in error at start", step === 3'd6 && error_step === 3'd0);
    $display("start time-out after %0.2f us, %0d restarts", took, restarts);
    check("dead ring restarted several times", restarts > 3);
    read_register(5'h00, value);
    check("status register names the step", value[8:6] === 3'd0 && value[2:0] === 3'd6);

    // a clock lost in calibration times out there
    ring_mode = 0;
    edge_mode = 4;
    power_on(1'b0);
    wait_step(1, 12, took);
    ring_stop = 1'b1;
    wait_step(6, 52, took);
    check("calibration times out", step === 3'd6 && error_step === 3'd1);
    $display("calibration time-out after %0.2f us", took);
    ring_stop = 1'b0;

    // a clock lost in the range search stops the band step at once, not at its time-out
    range_scale = 1.0;
    edge_mode = 4;
    power_on(1'b0);
    wait_step(2, 64, took);
    repeat (400) @(posedge clk_ref);
    check("range search under way", step === 3'd2 && dut.control.engine.busy === 1'b1
          && dut.control.search_kind === 2'd0);
    ring_stop = 1'b1;
    wait_step(6, 32, took);
    check($sformatf("stopped clock in the range search ends the band step (%0.2f us)", took),
          step === 3'd6 && error_step === 3'd2 && took < 5.0);
    ring_stop = 1'b0;

    check("no unknown output after reset", unknown_count == 0);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "rx_logic bench failed");
    $finish;
  end

  initial begin
    #3000000000;
    $display("FAIL bench timed out");
    $fatal(1, "rx_logic bench timed out");
  end
endmodule
