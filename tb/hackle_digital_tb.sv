// Self-checking testbench of hackle_digital driving the real-number model
`timescale 1ns / 100fs

module hackle_digital_tb;

  localparam real PERIOD_NS = 390.625;
  localparam real WAKE_LIMIT_NS = 20000.0;
  localparam int ENABLE_CLOCK = 2;
  localparam int RESET_CLOCKS = 16;
  localparam int RESTART_CLOCKS = 48;  // a (re)start edge to VALID
  localparam int VALID_CLOCK = ENABLE_CLOCK + RESTART_CLOCKS;
  localparam int CHANGE_LIMIT = 52;  // an input change to VALID
  localparam int WAIT_LIMIT = 60;
  localparam int BLOCK = 128;
  localparam real MEAN_TOLERANCE = 0.02;
  localparam real WORD_TOLERANCE = 0.02;
  localparam int OVR_LIMIT = 15728;
  localparam int HISTORY = 1024;  // bits kept, at least 3R - 2 at R = 256
  localparam int WORDS = 4096;
  localparam int PRINT_LIMIT = 200;

  // channel levels, of full scale; temperature lies past the ovr range
  real level[4] = '{0.25, -0.375, 0.6, 0.0};

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic [1:0] sel_in = 2'd0;
  logic scan_in = 1'b0;
  logic osr_in = 1'b0;
  logic model_bit, data;
  logic forced = 1'b0;  // the bench drives data in place of the model
  logic forced_bit = 1'b1;
  logic bias_en, clk_en, int_rst, valid, word_valid, ovr;
  logic [3:0] sel;
  logic [1:0] ch;
  logic [15:0] word;
  real vin_fs = 0.0;
  real vdda_ripple = 0.0;

  assign data = forced ? forced_bit : model_bit;

  hackle_digital digital (
      .clk,
      .pd,
      .sel_in,
      .scan_in,
      .osr_in,
      .data,
      .bias_en,
      .clk_en,
      .int_rst,
      .valid,
      .sel,
      .ch,
      .word,
      .word_valid,
      .ovr
  );

  hackle_model modulator (.clk, .bias_en, .clk_en, .int_rst, .vin_fs, .vdda_ripple, .data(model_bit));

  always #(PERIOD_NS / 2.0) clk = !clk;

  function automatic int channel_of(input logic [3:0] onehot);
    case (onehot)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  // The model has no multiplexer, so its input follows sel here.
  always @(sel) vin_fs = (channel_of(sel) < 0) ? 0.0 : level[channel_of(sel)];

  // failure log
  int failures = 0;
  int checks = 0;
  string scenario = "power-up";

  // failures by scenario, in order
  string failed_scenario[64];
  int failed_count[64];
  int failed_scenarios = 0;

  task automatic fail(input string check, input string message);
    int n;
    for (n = 0; n < failed_scenarios && failed_scenario[n] != scenario; n++);
    if (n == failed_scenarios && n < 64) begin
      failed_scenario[n] = scenario;
      failed_count[n] = 0;
      failed_scenarios++;
    end
    if (n < 64) failed_count[n]++;
    failures++;
    if (failures <= PRINT_LIMIT)
      $display("FAIL %s, %s, at %0.3f ns: %s", check, scenario, $realtime, message);
  endtask

  task automatic expect_true(input string check, input bit condition, input string message);
    checks++;
    if (!condition) fail(check, message);
  endtask

  function automatic string pins();
    return $sformatf("bias_en %b clk_en %b int_rst %b valid %b sel %b ch %b word %h word_valid %b ovr %b",
                     bias_en, clk_en, int_rst, valid, sel, ch, word, word_valid, ovr);
  endfunction

  // sinc3 kernel, three boxcars of length R convolved: row 0 R = 128, row 1 R = 256
  longint taps[2][3 * 256 - 2];

  initial begin
    int row, ratio, a, b;
    longint total;
    longint square[2 * 256 - 1];
    for (row = 0; row < 2; row++) begin
      ratio = 128 << row;
      for (a = 0; a < 2 * ratio - 1; a++) square[a] = 0;
      for (a = 0; a < ratio; a++) for (b = 0; b < ratio; b++) square[a+b] += 1;
      for (a = 0; a < 3 * ratio - 2; a++) taps[row][a] = 0;
      for (a = 0; a < 2 * ratio - 1; a++) for (b = 0; b < ratio; b++) taps[row][a+b] += square[a];
      total = 0;
      for (a = 0; a < 3 * ratio - 2; a++) total += taps[row][a];
      if (total != longint'(ratio) * ratio * ratio) begin
        $display("sinc3 kernel at R = %0d sums to %0d", ratio, total);
        $fatal(1);
      end
    end
  end

  // clock counts
  int clocks = 0;  // rising edges since PD fell
  int edges = 0;  // rising edges since the start
  realtime edge_time = 0.0;
  realtime release_time = 0.0;
  realtime pd_rise_time = 0.0;
  realtime enable_time = 0.0;

  always @(posedge clk) begin
    edges = edges + 1;
    edge_time = $realtime;
  end

  always @(posedge pd) pd_rise_time = $realtime;
  always @(negedge pd) release_time = $realtime;

  // Expected sequencer, from the pins' rules: a request is served from the
  // first sample after release on the edge where bias_en rises; later, a
  // request that two samples in a row agree on restarts the sequence if it
  // differs in channel (SCAN low), SCAN or OSR; with SCAN high, so does a word.
  // The channel and R move one edge after a (re)start.
  typedef struct packed {
    logic osr;
    logic scan;
    logic [1:0] sel;
  } request_t;

  request_t sample_last, sample_before, served;
  bit started;
  int age;  // clocks since the last (re)start
  int channel_expected, channel_next, ratio_expected, ratio_next;
  bit move_pending;
  int bits_expected;  // bits into the decimator since VALID rose
  bit word_was_due;
  bit bias_expected, int_rst_expected, valid_expected;
  int restarts_expected;  // since release
  realtime start_time;

  function automatic bit same_mode(input request_t a, input request_t b);
    return a.osr == b.osr && a.scan == b.scan && (a.scan || a.sel == b.sel);
  endfunction

  task automatic reset_expected;
    sample_last = '0;
    sample_before = '0;
    served = '0;
    started = 0;
    age = 0;
    channel_expected = 0;
    channel_next = 0;
    ratio_expected = 128;
    ratio_next = 128;
    move_pending = 0;
    bits_expected = 0;
    word_was_due = 0;
    bias_expected = 0;
    int_rst_expected = 1;
    valid_expected = 0;
    restarts_expected = 0;
  endtask

  task automatic advance_expected;
    request_t now;
    bit word_due, restart;
    int target;
    now = request_t'({osr_in, scan_in, sel_in});

    word_due = 0;
    if (valid_expected) begin
      bits_expected++;
      word_due = bits_expected >= 3 * ratio_expected && bits_expected % ratio_expected == 0;
    end

    restart = 0;
    target = channel_expected;
    if (clocks == ENABLE_CLOCK) begin
      served = sample_last;
      restart = 1;
      target = served.scan ? 0 : served.sel;
    end else if (clocks > ENABLE_CLOCK && sample_last == sample_before
                 && !same_mode(sample_before, served)) begin
      served = sample_before;
      restart = 1;
      restarts_expected++;
      target = served.scan ? 0 : served.sel;
    end else if (clocks > ENABLE_CLOCK && served.scan && word_was_due && valid_expected) begin
      restart = 1;
      restarts_expected++;
      target = (channel_expected + 1) % 4;
    end

    if (move_pending) begin
      channel_expected = channel_next;
      ratio_expected = ratio_next;
      move_pending = 0;
    end

    if (restart) begin
      started = 1;
      age = 0;
      bits_expected = 0;
      channel_next = target;
      ratio_next = served.osr ? 256 : 128;
      move_pending = 1;
      start_time = $realtime;
    end else if (started) age++;

    bias_expected = clocks >= ENABLE_CLOCK;
    int_rst_expected = !(started && age >= RESET_CLOCKS);
    valid_expected = started && age >= RESTART_CLOCKS;
    word_was_due = word_due;
    sample_before = sample_last;
    sample_last = now;
  endtask

  // word log
  int word_count = 0;
  int word_channel[WORDS];
  int word_value[WORDS];
  int word_edge[WORDS];
  int word_ratio[WORDS];
  int valid_rise_edge = 0;
  int valid_falls = 0;

  logic [15:0] held_word = '0;
  logic held_ovr = 1'b0;
  logic [1:0] held_ch = '0;
  bit strobe_last = 0;

  // Record of the bits that the decimator integrates: those at the edges where
  // VALID was already high, each with its channel and its input level.
  int ring_bit[HISTORY];
  int ring_channel[HISTORY];
  real ring_level[HISTORY];
  int bits_seen = 0;
  int record_ratio = 128;
  bit integrated = 0;

  task automatic record_bit;
    int slot;
    integrated = 0;
    if (valid !== 1'b1) begin
      bits_seen = 0;
      return;
    end
    if (bits_seen == 0) record_ratio = ratio_expected;
    expect_true("conversion", data === 1'b0 || data === 1'b1, $sformatf("data %b after VALID", data));
    slot = bits_seen % HISTORY;
    ring_bit[slot] = (data === 1'b1) ? 1 : -1;
    ring_channel[slot] = channel_of(sel);
    ring_level[slot] = forced ? (forced_bit ? 1.0 : -1.0)
                     : (channel_of(sel) < 0 ? 0.0 : level[channel_of(sel)]);
    bits_seen++;
    integrated = 1;
  endtask

  always @(posedge clk or posedge pd) begin
    if (pd) begin
      clocks = 0;
      reset_expected();
      bits_seen = 0;
      integrated = 0;
      held_word = '0;
      held_ovr = 1'b0;
      held_ch = '0;
      strobe_last = 0;
    end else begin
      clocks = clocks + 1;
      record_bit();
      advance_expected();
    end
  end

  // sinc3 of the last 3R - 2 bits, by its definition
  function automatic int sinc3_word(input int ratio);
    longint total;
    int row, shift, j;
    row = (ratio == 256) ? 1 : 0;
    total = 0;
    for (j = 0; j < 3 * ratio - 2; j++) total += taps[row][j] * ring_bit[(bits_seen - 1 - j) % HISTORY];
    shift = 3 * $clog2(ratio) - 15;
    total = (total + (longint'(1) <<< (shift - 1))) >>> shift;
    if (total > 32767) return 32767;
    if (total < -32768) return -32768;
    return int'(total);
  endfunction

  task automatic check_word;
    int expected, channel, j, slot;
    bit one_channel, one_level;
    real first_level, value;
    expected = sinc3_word(record_ratio);
    expect_true("word", word === 16'(expected),
                $sformatf("word %0d, the sinc3 of its bits at R = %0d is %0d", $signed(word),
                          record_ratio, expected));
    expect_true("ovr", ovr === (expected > OVR_LIMIT || expected < -OVR_LIMIT),
                $sformatf("ovr %b with the word %0d", ovr, expected));

    slot = (bits_seen - 1) % HISTORY;
    channel = ring_channel[slot];
    first_level = ring_level[slot];
    one_channel = 1;
    one_level = 1;
    for (j = 1; j < 3 * record_ratio - 2; j++) begin
      slot = (bits_seen - 1 - j) % HISTORY;
      if (ring_channel[slot] != channel) one_channel = 0;
      if (ring_level[slot] != first_level) one_level = 0;
    end
    expect_true("channel", one_channel, "the word's bits came from more than one channel");
    expect_true("channel", ch === 2'(channel),
                $sformatf("CH %0d with a word whose bits came from channel %0d", ch, channel));

    // a window of one input level has settled
    if (one_level) begin
      value = $itor($signed(word)) / 32768.0;
      expect_true("level", value - first_level <= WORD_TOLERANCE && first_level - value <= WORD_TOLERANCE,
                  $sformatf("word %0.4f of full scale for an input of %0.4f", value, first_level));
    end

    if (word_count < WORDS) begin
      word_channel[word_count] = channel;
      word_value[word_count] = $signed(word);
      word_edge[word_count] = edges;
      word_ratio[word_count] = record_ratio;
    end
    // Hold what the pins showed, so that a wrong word fails once.
    word_count++;
    held_word = word;
    held_ovr = ovr;
    held_ch = ch;
  endtask

  // levels in the middle of each period
  logic checking = 1'b0;

  always @(negedge clk) begin
    bit due;
    if (checking) begin
      expect_true("release", bias_en === bias_expected && clk_en === bias_expected,
                  $sformatf("bias_en %b clk_en %b at clock %0d", bias_en, clk_en, clocks));
      expect_true("reset", int_rst === int_rst_expected,
                  $sformatf("int_rst %b at clock %0d, %0d after the (re)start", int_rst, clocks, age));
      expect_true("wake-up", valid === valid_expected,
                  $sformatf("valid %b at clock %0d, %0d after the (re)start", valid, clocks, age));
      expect_true("sel", sel === 4'(1 << channel_expected),
                  $sformatf("sel %b, channel %0d expected", sel, channel_expected));

      // the first word 3R bits after VALID rose, then one every R
      due = integrated && bits_seen >= 3 * record_ratio && bits_seen % record_ratio == 0;
      if (word_valid === 1'b1 && !due)
        fail(bits_seen < 3 * record_ratio ? "restart" : "word timing",
             $sformatf("word_valid after %0d bits at R = %0d", bits_seen, record_ratio));
      else if (word_valid !== 1'b1 && due)
        fail("word timing", $sformatf("no word after %0d bits at R = %0d (word_valid %b)", bits_seen,
                                      record_ratio, word_valid));
      else checks++;
      expect_true("word_valid", !(strobe_last && word_valid === 1'b1), "word_valid high for two clocks");
      strobe_last = (word_valid === 1'b1);

      if (due && word_valid === 1'b1) check_word();
      else
        expect_true("word", word === held_word && ovr === held_ovr && ch === held_ch,
                    $sformatf("word %h ovr %b ch %0d between words, held %h %b %0d", word, ovr, ch,
                              held_word, held_ovr, held_ch));
    end
  end

  // output edges
  task automatic check_edge(input string check, input string event_name, input int clock);
    expect_true(check, !pd && clocks == clock && $realtime == edge_time,
                $sformatf("%s at clock %0d after release (pd %b), expected at clock %0d",
                          event_name, clocks, pd, clock));
  endtask

  task automatic check_clear(input string name);
    expect_true("power-down", pd === 1'b1 && $realtime == pd_rise_time,
                $sformatf("%s returned to its reset level without PD", name));
  endtask

  // a restart edge, or PD
  task automatic check_restart(input string check, input string name);
    if (pd === 1'b1) check_clear(name);
    else
      expect_true(check, $realtime == edge_time && started && age == 0,
                  $sformatf("%s moved %0d clocks after the (re)start, clock %0d", name, age, clocks));
  endtask

  always @(posedge bias_en) begin
    check_edge("release", "bias_en rose", ENABLE_CLOCK);
    enable_time = $realtime;
  end

  always @(posedge clk_en) begin
    check_edge("release", "clk_en rose", ENABLE_CLOCK);
    expect_true("release", bias_en === 1'b1 && $realtime == enable_time, "clk_en rose apart from bias_en");
  end

  always @(negedge bias_en) if (!$isunknown(bias_en)) check_clear("bias_en");
  always @(negedge clk_en) if (!$isunknown(clk_en)) check_clear("clk_en");

  always @(posedge int_rst) if (!$isunknown(int_rst)) check_restart("reset", "int_rst rose");

  always @(negedge valid)
    if (!$isunknown(valid)) begin
      check_restart("restart", "valid fell");
      if (!pd) valid_falls++;
    end

  always @(negedge int_rst) begin
    expect_true("reset", !pd && $realtime == edge_time && age == RESET_CLOCKS,
                $sformatf("int_rst fell %0d clocks after the (re)start", age));
    expect_true("reset", $realtime - start_time == RESET_CLOCKS * PERIOD_NS,
                $sformatf("int_rst held %0.3f ns, expected %0.3f ns", $realtime - start_time,
                          RESET_CLOCKS * PERIOD_NS));
  end

  always @(posedge valid) begin
    expect_true("wake-up", !pd && $realtime == edge_time && started && age == RESTART_CLOCKS,
                $sformatf("valid rose %0d clocks after the (re)start", age));
    valid_rise_edge = edges;
    if (restarts_expected == 0) begin
      check_edge("wake-up", "valid rose", VALID_CLOCK);
      expect_true("wake-up", $realtime - release_time <= WAKE_LIMIT_NS,
                  $sformatf("wake-up took %0.3f ns", $realtime - release_time));
    end
  end

  // sel is one-hot and moves only inside int_rst
  always @(sel)
    if (checking) begin
      expect_true("sel", channel_of(sel) >= 0, $sformatf("sel %b is not one-hot", sel));
      expect_true("sel", pd === 1'b1 || int_rst === 1'b1, $sformatf("sel moved to %b with int_rst low", sel));
    end

  // stimulus steps
  task automatic at_phase(input real offset_ns);
    @(posedge clk);
    #(offset_ns);
  endtask

  task automatic check_cleared(input string moment);
    expect_true("power-down", {bias_en, clk_en, int_rst, valid} === 4'b0010 && sel === 4'b0001
                && ch === 2'd0 && word === 16'd0 && word_valid === 1'b0 && ovr === 1'b0,
                $sformatf("%s %s", pins(), moment));
  endtask

  task automatic assert_pd;
    pd = 1'b1;
    #1;
    expect_true("power-down", edge_time < pd_rise_time, "a clock edge came between PD and the check");
    check_cleared("1 ns after PD rose");
  endtask

  task automatic release_pd(input real offset_ns);
    at_phase(offset_ns);
    pd = 1'b0;
  endtask

  task automatic await_valid(input int limit);
    int n;
    for (n = 0; n < limit && valid !== 1'b1; n++) begin
      @(posedge clk);
      #1;
    end
    expect_true("wake-up", valid === 1'b1, $sformatf("VALID not high within %0d clocks", limit));
  endtask

  task automatic await_restart(input int limit);
    int n;
    for (n = 0; n < limit && valid !== 1'b0; n++) begin
      @(posedge clk);
      #1;
    end
    expect_true("restart", valid === 1'b0, $sformatf("VALID still high %0d clocks after the change", limit));
  endtask

  // the index of the next word, or -1 when none came within the limit
  task automatic await_word(input int limit, output int index);
    int n, target;
    target = word_count + 1;
    for (n = 0; n < limit && word_count < target; n++) begin
      @(negedge clk);
      #1;
    end
    expect_true("word timing", word_count >= target, $sformatf("no word within %0d clocks", limit));
    index = (word_count >= target && target <= WORDS) ? target - 1 : -1;
  endtask

  task automatic expect_word(input int index, input int channel, input int ratio, input bit first);
    if (index < 0) return;
    expect_true("channel", word_channel[index] == channel,
                $sformatf("word from channel %0d, expected %0d", word_channel[index], channel));
    expect_true("word timing", word_ratio[index] == ratio,
                $sformatf("word at R = %0d, expected %0d", word_ratio[index], ratio));
    if (first)
      expect_true("word timing", word_edge[index] - valid_rise_edge == 3 * ratio,
                  $sformatf("first word %0d clocks after VALID, expected %0d",
                            word_edge[index] - valid_rise_edge, 3 * ratio));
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
    $display("mean of %0d bits after VALID: %0.4f of full scale for an input of %0.4f", BLOCK, mean,
             input_fs);
    expect_true("conversion", mean - input_fs <= MEAN_TOLERANCE && input_fs - mean <= MEAN_TOLERANCE,
                $sformatf("mean %0.4f for an input of %0.4f", mean, input_fs));
  endtask

  task automatic convert;
    await_valid(WAIT_LIMIT);
    check_mean(vin_fs);
  endtask

  // short PD pulse between two edges, with SEL moved while PD is high
  task automatic pulse_pd(input real offset_ns, input real width_ns, input int channel);
    at_phase(offset_ns);
    assert_pd();
    sel_in = 2'(channel);
    #(width_ns - 1.0);
    expect_true("power-down", edge_time < pd_rise_time, "a clock edge came during the PD pulse");
    check_cleared("at the end of the PD pulse");
    pd = 1'b0;
  endtask

  // power down, set the pins and the source of data, release
  task automatic wake(input int channel, input bit scan, input bit osr, input real offset_ns,
                      input bit drive = 1'b0, input bit drive_bit = 1'b1);
    at_phase(PERIOD_NS / 2.0 + 50.0);
    assert_pd();
    sel_in = 2'(channel);
    scan_in = scan;
    osr_in = osr;
    forced = drive;
    forced_bit = drive_bit;
    repeat (2) @(posedge clk);
    release_pd(offset_ns);
  endtask

  // a change of the pins a quarter period after an edge
  task automatic set_pins(input int channel, input bit scan, input bit osr);
    at_phase(PERIOD_NS / 4.0);
    sel_in = 2'(channel);
    scan_in = scan;
    osr_in = osr;
  endtask

  // stable pins must not restart: VALID stays high
  task automatic expect_no_restart(input int falls_before, input string what);
    expect_true("restart", valid_falls == falls_before && valid === 1'b1,
                $sformatf("%0d restarts after %s", valid_falls - falls_before, what));
  endtask

  // The first word after VALID at R = 128 covers bits 3 to 3R, bit 3R - j with
  // tap j. Ones on the largest taps that still fit give S = 64 target exactly.
  bit pattern[1:3 * 128];

  task automatic make_pattern(input int target);
    int order[3 * 128 - 2];
    int low, high, n, j;
    longint remaining;
    low = 0;
    high = 3 * 128 - 3;
    for (n = 0; n < 3 * 128 - 2; n++)
      if (taps[0][low] <= taps[0][high]) order[n] = low++;
      else order[n] = high--;
    for (n = 1; n <= 3 * 128; n++) pattern[n] = 1'b0;
    remaining = 32 * longint'(target) + 128 * 128 * 128 / 2;
    for (n = 3 * 128 - 3; n >= 0; n--) begin
      j = order[n];
      if (taps[0][j] <= remaining) begin
        pattern[3 * 128 - j] = 1'b1;
        remaining -= taps[0][j];
      end
    end
    expect_true("setup", remaining == 0, $sformatf("no pattern for the word %0d", target));
  endtask

  function automatic int word_limit(input int ratio);
    return RESTART_CLOCKS + 3 * ratio + 8;
  endfunction

  initial begin
    int index, osr, scan, channel, ratio, falls, change_edge, k, n, first, polarity, target;
    bit channel_two_seen;
    string stream;

    // power-up with PD high
    reset_expected();
    #10 assert_pd();
    checking = 1'b1;
    repeat (4) @(posedge clk);

    scenario = "first release, 1 ns after an edge";
    release_pd(1.0);
    convert();

    // model powered down with the sequencer
    scenario = "PD while converting, clk low";
    at_phase(PERIOD_NS / 2.0 + 100.0);
    assert_pd();
    sel_in = 2'd1;
    repeat (3) @(posedge clk);
    expect_true("conversion", model_bit === 1'b1, "data not 1 with the bias off");

    scenario = "second release, clk high";
    release_pd(100.0);
    convert();

    scenario = "50 ns PD pulse while converting, clk high";
    pulse_pd(100.0, 50.0, 2);
    convert();

    scenario = "50 ns PD pulse between the synchroniser edges, clk low";
    at_phase(PERIOD_NS / 2.0 + 50.0);
    assert_pd();
    sel_in = 2'd3;
    repeat (2) @(posedge clk);
    release_pd(PERIOD_NS / 2.0 + 50.0);
    pulse_pd(PERIOD_NS / 2.0 + 50.0, 50.0, 3);
    convert();

    scenario = "50 ns PD pulse during int_rst, clk low";
    at_phase(PERIOD_NS / 2.0 + 50.0);
    assert_pd();
    sel_in = 2'd0;
    repeat (2) @(posedge clk);
    release_pd(1.0);
    repeat (10) @(posedge clk);
    expect_true("reset", int_rst === 1'b1 && bias_en === 1'b1, "not in reset 10 clocks after release");
    pulse_pd(PERIOD_NS / 2.0 + 50.0, 50.0, 0);
    convert();

    // 1: every SEL, SCAN and OSR held through power-down
    for (osr = 0; osr < 2; osr++)
      for (scan = 0; scan < 2; scan++)
        for (channel = 0; channel < 4; channel++) begin
          scenario = $sformatf("wake-up with SEL %0d, SCAN %0d, OSR %0d", channel, scan, osr);
          ratio = osr ? 256 : 128;
          wake(channel, scan, osr, (channel % 2) ? PERIOD_NS / 2.0 + 100.0 : 1.0);
          first = word_count;
          await_valid(WAIT_LIMIT);
          await_word(3 * ratio + 8, index);
          expect_true("word timing", index == first, "a word before the first one after VALID");
          expect_word(index, scan ? 0 : channel, ratio, 1);
        end

    // 2: SEL changed half-way through a word, SCAN low
    scenario = "SEL change mid-word";
    wake(0, 0, 0, 1.0);
    await_valid(WAIT_LIMIT);
    await_word(3 * 128 + 8, index);
    expect_word(index, 0, 128, 1);
    repeat (64) @(posedge clk);
    first = word_count;
    set_pins(1, 0, 0);
    change_edge = edges;
    await_restart(4);
    await_valid(CHANGE_LIMIT);
    expect_true("restart", valid_rise_edge - change_edge <= CHANGE_LIMIT,
                $sformatf("VALID back %0d clocks after the SEL edge", valid_rise_edge - change_edge));
    for (k = 0; k < 2; k++) begin
      await_word(3 * 128 + 8, index);
      expect_word(index, 1, 128, k == 0);
    end
    expect_true("channel", word_count == first + 2, "a word came between the SEL edge and the restart");

    // 3: SCAN through the four channels, a word each
    scenario = "SCAN through the four channels";
    set_pins(1, 1, 0);
    await_restart(4);
    await_valid(CHANGE_LIMIT);

    // SEL counts only with SCAN low
    falls = valid_falls;
    set_pins(3, 1, 0);
    repeat (4) @(posedge clk);
    #1 expect_no_restart(falls, "a change of SEL with SCAN high");

    for (k = 0; k < 5; k++) begin
      await_word(word_limit(128) + 4, index);
      expect_word(index, k % 4, 128, 1);
      if (index >= 0) begin
        expect_true("level", $itor(word_value[index]) / 32768.0 - level[k % 4] <= WORD_TOLERANCE
                    && level[k % 4] - $itor(word_value[index]) / 32768.0 <= WORD_TOLERANCE,
                    $sformatf("word %0d from channel %0d", word_value[index], k % 4));
        expect_true("ovr", ovr === (k % 4 == 2), $sformatf("ovr %b on channel %0d", ovr, k % 4));
      end
    end

    // 5: PD inside channel 3's word, with channel 2's word and ovr on the pins
    scenario = "PD mid-scan";
    for (k = 1; k < 3; k++) begin
      await_word(word_limit(128) + 4, index);
      expect_word(index, k, 128, 1);
    end
    repeat (RESTART_CLOCKS + 100) @(posedge clk);
    expect_true("setup", valid === 1'b1 && sel === 4'b1000 && ch === 2'd2 && ovr === 1'b1,
                $sformatf("%s before PD", pins()));
    at_phase(PERIOD_NS / 2.0 + 100.0);
    assert_pd();
    repeat (3) @(posedge clk);
    check_cleared("3 clocks after PD rose");
    release_pd(1.0);
    first = word_count;
    await_valid(WAIT_LIMIT);
    await_word(3 * 128 + 8, index);
    expect_true("word timing", index == first, "a word before the first one after VALID");
    expect_word(index, 0, 128, 1);

    // 4: R = 128 to 256 half-way through a word
    scenario = "OSR change mid-run";
    set_pins(3, 0, 0);
    await_word(word_limit(128) + 4, index);
    if (index >= 0 && word_channel[index] != 3) await_word(word_limit(128) + 4, index);
    expect_word(index, 3, 128, 1);
    repeat (64) @(posedge clk);
    first = word_count;
    set_pins(3, 0, 1);
    change_edge = edges;
    await_restart(4);
    await_valid(CHANGE_LIMIT);
    expect_true("restart", valid_rise_edge - change_edge <= CHANGE_LIMIT,
                $sformatf("VALID back %0d clocks after the OSR edge", valid_rise_edge - change_edge));
    await_word(3 * 256 + 8, index);
    expect_word(index, 3, 256, 1);
    await_word(256 + 8, index);
    expect_word(index, 3, 256, 0);
    if (index >= 1)
      expect_true("word timing", word_edge[index] - word_edge[index-1] == 256,
                  $sformatf("words %0d clocks apart at R = 256", word_edge[index] - word_edge[index-1]));
    expect_true("word timing", word_count == first + 2, "a word came between the OSR edge and the restart");

    // 6: changes that the synchroniser must filter or follow to the last value
    scenario = "one-clock pulses on SEL, SCAN and OSR";
    set_pins(1, 0, 0);
    await_word(word_limit(128) + 4, index);
    if (index >= 0 && word_channel[index] != 1) await_word(word_limit(128) + 4, index);
    expect_word(index, 1, 128, 1);
    falls = valid_falls;
    set_pins(2, 0, 0);
    set_pins(1, 0, 0);
    repeat (4) @(posedge clk);
    #1 expect_no_restart(falls, "a one-clock SEL pulse");
    set_pins(1, 1, 0);
    set_pins(1, 0, 0);
    repeat (4) @(posedge clk);
    #1 expect_no_restart(falls, "a one-clock SCAN pulse");
    set_pins(1, 0, 1);
    set_pins(1, 0, 0);
    repeat (4) @(posedge clk);
    #1 expect_no_restart(falls, "a one-clock OSR pulse");
    await_word(128 + 8, index);
    expect_word(index, 1, 128, 0);
    if (index >= 1)
      expect_true("word timing", word_edge[index] - word_edge[index-1] == 128,
                  $sformatf("words %0d clocks apart across the pulses", word_edge[index] - word_edge[index-1]));

    scenario = "SEL 1 to 2 to 3, one clock apart";
    falls = valid_falls;
    first = word_count;
    set_pins(2, 0, 0);
    set_pins(3, 0, 0);
    channel_two_seen = 0;
    for (k = 0; k < 8; k++) begin
      @(negedge clk);
      if (sel === 4'b0100) channel_two_seen = 1;
    end
    expect_true("sel", !channel_two_seen, "channel 2 selected on the way to 3");
    expect_true("restart", valid_falls == falls + 1, $sformatf("%0d restarts", valid_falls - falls));
    await_valid(CHANGE_LIMIT);
    await_word(3 * 128 + 8, index);
    expect_word(index, 3, 128, 1);
    expect_true("channel", word_count == first + 1, "a word came from a channel between 1 and 3");

    scenario = "SEL 3 to 0 to 2, two clocks apart";
    first = word_count;
    set_pins(0, 0, 0);
    @(posedge clk);
    set_pins(2, 0, 0);
    await_restart(4);
    await_valid(CHANGE_LIMIT + 2);
    await_word(3 * 128 + 8, index);
    expect_word(index, 2, 128, 1);
    await_word(128 + 8, index);
    expect_word(index, 2, 128, 0);
    expect_true("channel", word_count == first + 2, "a word came from channel 0");

    scenario = "SCAN pulse of two clocks";
    first = word_count;
    set_pins(2, 1, 0);
    @(posedge clk);
    set_pins(2, 0, 0);
    await_restart(4);
    await_valid(CHANGE_LIMIT + 2);
    await_word(3 * 128 + 8, index);
    expect_word(index, 2, 128, 1);
    expect_true("channel", word_count == first + 1, "a word came from the scan");

    scenario = "OSR pulse of two clocks";
    first = word_count;
    set_pins(2, 0, 1);
    @(posedge clk);
    set_pins(2, 0, 0);
    await_restart(4);
    await_valid(CHANGE_LIMIT + 2);
    await_word(3 * 128 + 8, index);
    expect_word(index, 2, 128, 1);
    await_word(128 + 8, index);
    expect_word(index, 2, 128, 0);
    expect_true("word timing", word_count == first + 2, "a word came at R = 256");

    // 7: full-scale streams from the bench, seven windows of R each
    for (osr = 0; osr < 2; osr++)
      for (polarity = 1; polarity >= 0; polarity--) begin
        ratio = osr ? 256 : 128;
        stream = polarity ? "ones" : "zeros";
        scenario = $sformatf("all-%s stream at R = %0d", stream, ratio);
        wake(3, 0, osr, 1.0, 1'b1, 1'(polarity));
        await_valid(WAIT_LIMIT);
        for (k = 0; k < 5; k++) begin
          await_word((k == 0 ? 3 * ratio : ratio) + 8, index);
          expect_word(index, 3, ratio, k == 0);
          if (index >= 0)
            expect_true("word", word_value[index] == (polarity ? 32767 : -32768) && ovr === 1'b1,
                        $sformatf("word %0d ovr %b from an all-%s stream", word_value[index], ovr, stream));
        end
      end
    // words either side of the ovr limit
    for (k = 0; k < 4; k++) begin
      target = (k % 2 ? 15729 : 15728) * (k < 2 ? 1 : -1);
      scenario = $sformatf("stream with the word %0d", target);
      make_pattern(target);
      wake(3, 0, 0, 1.0, 1'b1, 1'b0);
      await_valid(WAIT_LIMIT);
      for (n = 1; n <= 3 * 128; n++) begin
        @(negedge clk);
        forced_bit = pattern[n];
      end
      await_word(8, index);
      expect_word(index, 3, 128, 1);
      if (index >= 0)
        expect_true("ovr", word_value[index] == target && ovr === (k % 2 == 1),
                    $sformatf("word %0d ovr %b", word_value[index], ovr));
    end

    at_phase(PERIOD_NS / 2.0 + 50.0);
    assert_pd();
    forced = 1'b0;
    repeat (2) @(posedge clk);

    if (failures > PRINT_LIMIT) $display("%0d further failures not printed", failures - PRINT_LIMIT);
    for (n = 0; n < failed_scenarios; n++)
      $display("failures in %s: %0d", failed_scenario[n], failed_count[n]);
    $display("%0d words checked", word_count);
    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
