`timescale 1ps/1ps
module reset_test;
  logic        clk_ref = 0;
  logic        por_n = 1'bx;
  logic        clk250 = 0;
  logic        clk125 = 0;
  logic        ring_on = 0;
  logic [7:0]  dq = '0;
  logic [7:0]  eq = '0;
  logic        preset_valid = 1'b0;
  logic [3:0]  preset_band = 4'd5;
  logic [9:0]  preset_code = 10'd447;
  logic [2:0]  preset_range = 3'd2;
  logic [17:0] preset_integral = {10'd447, 8'd131};
  logic [7:0]  preset_sigma = 8'd17;
  logic [47:0] preset_trim = {8{6'd30}};
  logic        preset_locked = 1'b1;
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

  rx_logic dut (.*);

  localparam int OUTPUTS = 19;
  string names [OUTPUTS] = '{"code", "band", "dac_range", "ring_en", "kick", "cal", "rstn", "trim", "locked",
                             "step", "error_step", "rail", "cal_fail", "prbs_sync", "prbs_errors",
                             "reg_rdata", "vote", "loop_integral", "loop_sigma"};

  logic checking = 1'b0;
  logic unknown [OUTPUTS];
  int   instants = 0;
  int   unknown_count = 0;

  // clocks; the dividers are held by rstn like the demux's
  always #4000 clk_ref = ~clk_ref;

  always begin
    if (ring_on && rstn === 1'b1) begin
      #2000;
      if (ring_on && rstn === 1'b1) clk250 = ~clk250;
    end else begin
      clk250 = 1'b0;
      @(ring_on, rstn);
    end
  end

  always @(posedge clk250) #100 if (rstn === 1'b1) clk125 = ~clk125;
  always @(negedge rstn) clk125 = 1'b0;

  always @(negedge clk250) begin
    dq = 8'($urandom);
    eq = 8'($urandom);
  end

  // every register address in turn
  always @(negedge clk_ref) reg_addr = reg_addr + 5'd1;

  // each output is tested alone, because a wide concatenation inside $isunknown reads wrong in Icarus
  task automatic sample();
    logic [OUTPUTS-1:0] now;
    if (!checking) return;
    instants++;
    now = {$isunknown(loop_sigma), $isunknown(loop_integral), $isunknown(vote), $isunknown(reg_rdata),
           $isunknown(prbs_errors), $isunknown(prbs_sync), $isunknown(cal_fail), $isunknown(rail),
           $isunknown(error_step), $isunknown(step), $isunknown(locked), $isunknown(trim),
           $isunknown(rstn), $isunknown(cal), $isunknown(kick), $isunknown(ring_en), $isunknown(dac_range),
           $isunknown(band), $isunknown(code)};
    for (int i = 0; i < OUTPUTS; i++)
      if (now[i] && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown %s at %0t ps", names[i], $time);
      end
  endtask

  always @(clk_ref) #1 sample();
  always @(clk250) #1 sample();
  always @(clk125) #1 sample();

  task automatic hold_reset(input int ns);
    por_n = 1'b0;
    #1 checking = 1'b1;
    sample();
    #(ns * 1000);
    sample();
    por_n = 1'b1;
    #1 sample();
  endtask

  initial begin
    for (int i = 0; i < OUTPUTS; i++) unknown[i] = 1'b0;

    // power-up with the ring stopped, released with it stopped
    #1 hold_reset(100);
    #2000000;

    // the ring starts late
    ring_on = 1'b1;
    #3000000;

    // reset with the clocks running
    hold_reset(200);
    #2000000;

    // clocks lost, reset and release without them, then back
    ring_on = 1'b0;
    #1000000;
    hold_reset(150);
    #1000000;
    ring_on = 1'b1;
    #1000000;

    // preset, from a stopped ring and with it running
    preset_valid = 1'b1;
    ring_on = 1'b0;
    hold_reset(100);
    #50000;
    ring_on = 1'b1;
    #2000000;
    hold_reset(100);
    #2000000;

    for (int i = 0; i < OUTPUTS; i++) unknown_count += unknown[i];
    $display("checked_instants = %0d", instants);
    $display("reset_unknowns = %0d", unknown_count);
    $finish;
  end
endmodule
