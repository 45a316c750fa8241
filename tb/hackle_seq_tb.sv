// Self-checking testbench of the wake-up sequencer driving the real-number model
`timescale 1ns / 100fs

module hackle_seq_tb;

  localparam real PERIOD_NS = 390.625;
  localparam real WAKE_LIMIT_NS = 20000.0;
  localparam int ENABLE_CLOCK = 2;
  localparam int RESET_CLOCKS = 16;
  localparam int VALID_CLOCK = 50;
  localparam int WAIT_LIMIT = 60;
  localparam int BLOCK = 128;
  localparam real MEAN_TOLERANCE = 0.02;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic bias_en, clk_en, int_rst, valid, data;
  real vin_fs = 0.0;
  real vdda_ripple = 0.0;

  hackle_seq sequencer (.clk, .pd, .bias_en, .clk_en, .int_rst, .valid);
  hackle_model modulator (.clk, .bias_en, .clk_en, .int_rst, .vin_fs, .vdda_ripple, .data);

  always #(PERIOD_NS / 2.0) clk = !clk;

  // failure log
  int failures = 0;
  int checks = 0;
  string scenario = "power-up";

  task automatic fail(input string check, input string message);
    failures++;
    $display("FAIL %s, %s, at %0.3f ns: %s", check, scenario, $realtime, message);
  endtask

  task automatic expect_true(input string check, input bit condition, input string message);
    checks++;
    if (!condition) fail(check, message);
  endtask

  // Count rising clock edges since PD fell. The count is blocking, so it is
  // up to date before the sequencer's outputs move on the same edge.
  int clocks = 0;
  realtime edge_time = 0.0;
  realtime release_time = 0.0;
  realtime pd_rise_time = 0.0;
  realtime enable_time = 0.0;

  always @(posedge clk or posedge pd) begin
    if (pd) clocks = 0;
    else begin
      clocks = clocks + 1;
      edge_time = $realtime;
    end
  end

  always @(posedge pd) pd_rise_time = $realtime;
  always @(negedge pd) release_time = $realtime;

  // output edges after release
  task automatic check_edge(input string check, input string event_name, input int clock);
    expect_true(check, !pd && clocks == clock && $realtime == edge_time,
                $sformatf("%s at clock %0d after release (pd %b), expected at clock %0d",
                          event_name, clocks, pd, clock));
  endtask

  always @(posedge bias_en) begin
    check_edge("release", "bias_en rose", ENABLE_CLOCK);
    enable_time = $realtime;
  end

  always @(posedge clk_en) begin
    check_edge("release", "clk_en rose", ENABLE_CLOCK);
    expect_true("release", bias_en === 1'b1 && $realtime == enable_time,
                "clk_en rose apart from bias_en");
  end

  always @(negedge int_rst) begin
    check_edge("reset", "int_rst fell", ENABLE_CLOCK + RESET_CLOCKS);
    expect_true("reset", $realtime - enable_time == RESET_CLOCKS * PERIOD_NS,
                $sformatf("int_rst held %0.3f ns after bias_en rose, expected %0.3f ns",
                          $realtime - enable_time, RESET_CLOCKS * PERIOD_NS));
  end

  always @(posedge valid) begin
    check_edge("wake-up", "valid rose", VALID_CLOCK);
    expect_true("wake-up", $realtime - release_time <= WAKE_LIMIT_NS,
                $sformatf("wake-up took %0.3f ns", $realtime - release_time));
  end

  // Outputs may fall back (int_rst rise) only with PD, in the same time step.
  task automatic check_clear(input string name);
    expect_true("power-down", pd === 1'b1 && $realtime == pd_rise_time,
                $sformatf("%s returned to its reset level without PD", name));
  endtask

  always @(negedge bias_en) if (!$isunknown(bias_en)) check_clear("bias_en");
  always @(negedge clk_en) if (!$isunknown(clk_en)) check_clear("clk_en");
  always @(posedge int_rst) if (!$isunknown(int_rst)) check_clear("int_rst");
  always @(negedge valid) if (!$isunknown(valid)) check_clear("valid");

  // levels in the middle of each period
  logic started = 1'b0;

  always @(negedge clk) begin
    if (started) begin
      if (pd) begin
        expect_true("power-down", {bias_en, clk_en, int_rst, valid} === 4'b0010,
                    $sformatf("outputs %b%b%b%b with PD high", bias_en, clk_en, int_rst, valid));
      end else begin
        expect_true("release", bias_en === (clocks >= ENABLE_CLOCK),
                    $sformatf("bias_en %b at clock %0d", bias_en, clocks));
        expect_true("release", clk_en === (clocks >= ENABLE_CLOCK),
                    $sformatf("clk_en %b at clock %0d", clk_en, clocks));
        expect_true("reset", int_rst === (clocks < ENABLE_CLOCK + RESET_CLOCKS),
                    $sformatf("int_rst %b at clock %0d", int_rst, clocks));
        expect_true("wake-up", valid === (clocks >= VALID_CLOCK),
                    $sformatf("valid %b at clock %0d", valid, clocks));
      end
    end
  end

  // stimulus steps
  task automatic at_phase(input real offset_ns);
    @(posedge clk);
    #(offset_ns);
  endtask

  task automatic assert_pd;
    pd = 1'b1;
    #1;
    expect_true("power-down", edge_time < pd_rise_time,
                "a clock edge came between PD and the check");
    expect_true("power-down", {bias_en, clk_en, int_rst, valid} === 4'b0010,
                $sformatf("outputs %b%b%b%b 1 ns after PD rose", bias_en, clk_en, int_rst, valid));
  endtask

  task automatic await_valid;
    int n;
    for (n = 0; n < WAIT_LIMIT && valid !== 1'b1; n++) begin
      @(posedge clk);
      #1;
    end
    expect_true("wake-up", valid === 1'b1,
                $sformatf("VALID not raised within %0d clocks of release", WAIT_LIMIT));
  endtask

  // Triangular-weighted mean of y = 2 data - 1 over the bits after VALID,
  // each read at a rising edge, half a period after the model sets it.
  task automatic check_mean(input real input_fs);
    real total, weights, mean;
    int k, weight;
    total = 0.0;
    weights = 0.0;
    for (k = 0; k < BLOCK; k++) begin
      @(posedge clk);
      weight = (k + 1 < BLOCK - k) ? k + 1 : BLOCK - k;
      expect_true("conversion", !$isunknown(data), "data unknown after VALID");
      total += weight * (data === 1'b1 ? 1.0 : -1.0);
      weights += weight;
    end
    mean = total / weights;
    $display("mean of %0d bits after VALID: %0.4f of full scale for an input of %0.4f",
             BLOCK, mean, input_fs);
    expect_true("conversion", mean - input_fs <= MEAN_TOLERANCE && input_fs - mean <= MEAN_TOLERANCE,
                $sformatf("mean %0.4f for an input of %0.4f", mean, input_fs));
  endtask

  task automatic convert(input real input_fs);
    vin_fs = input_fs;
    await_valid();
    check_mean(input_fs);
  endtask

  // short PD pulse, between two edges
  task automatic pulse_pd(input real offset_ns, input real width_ns);
    at_phase(offset_ns);
    assert_pd();
    #(width_ns - 1.0);
    expect_true("power-down", edge_time < pd_rise_time, "a clock edge came during the PD pulse");
    expect_true("power-down", {bias_en, clk_en, int_rst, valid} === 4'b0010,
                $sformatf("outputs %b%b%b%b at the end of the PD pulse", bias_en, clk_en, int_rst,
                          valid));
    pd = 1'b0;
  endtask

  initial begin
    // power-up with PD high
    #10 assert_pd();
    started = 1'b1;
    repeat (4) @(posedge clk);

    scenario = "first release, 1 ns after an edge";
    at_phase(1.0);
    pd = 1'b0;
    convert(0.25);

    // model powered down with the sequencer
    scenario = "PD while converting, clk low";
    at_phase(PERIOD_NS / 2.0 + 100.0);
    assert_pd();
    repeat (3) @(posedge clk);
    expect_true("conversion", data === 1'b1, "data not 1 with the bias off");

    scenario = "second release, clk high";
    at_phase(100.0);
    pd = 1'b0;
    convert(-0.5);

    scenario = "50 ns PD pulse while converting, clk high";
    pulse_pd(100.0, 50.0);
    convert(0.5);

    scenario = "50 ns PD pulse between the synchroniser edges, clk low";
    at_phase(PERIOD_NS / 2.0 + 50.0);
    assert_pd();
    repeat (2) @(posedge clk);
    at_phase(PERIOD_NS / 2.0 + 50.0);
    pd = 1'b0;
    pulse_pd(PERIOD_NS / 2.0 + 50.0, 50.0);
    convert(0.0);

    scenario = "50 ns PD pulse during int_rst, clk low";
    at_phase(PERIOD_NS / 2.0 + 50.0);
    assert_pd();
    repeat (2) @(posedge clk);
    at_phase(1.0);
    pd = 1'b0;
    repeat (10) @(posedge clk);
    expect_true("reset", int_rst === 1'b1 && bias_en === 1'b1, "not in reset 10 clocks after release");
    pulse_pd(PERIOD_NS / 2.0 + 50.0, 50.0);
    convert(-0.25);

    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
