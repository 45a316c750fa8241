// Model bench: the sequencer wakes the model, and the bits after VALID are written.
`timescale 1ns / 100fs

module hackle_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD_NS = 390.625;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic bias_en, clk_en, int_rst, valid, data;
  real vin_fs = 0.0;
  real vdda_ripple = 0.0;

  real dc_fs = 0.0, amplitude_fs = 0.0, frequency_hz = 1000.0;
  real ripple_v = 0.0, ripple_hz = 5000.0;
  integer count = 66560;
  string path = "bits.txt";

  // one channel at R = 128, and no decimator
  hackle_seq sequencer (
      .clk,
      .pd,
      .sel_in(2'b00),
      .scan_in(1'b0),
      .osr_in(1'b0),
      .word_valid(1'b0),
      .bias_en,
      .clk_en,
      .int_rst,
      .valid,
      .sel(),
      .ch(),
      .osr(),
      .clear()
  );
  hackle_model modulator (.clk, .bias_en, .clk_en, .int_rst, .vin_fs, .vdda_ripple, .data);

  always #(PERIOD_NS / 2.0) clk = !clk;

  // input and ripple, set just before each sampling edge
  always @(posedge clk) begin
    real t;
    t = $realtime * 1.0e-9;
    vin_fs = dc_fs + amplitude_fs * $sin(2.0 * PI * frequency_hz * t);
    vdda_ripple = ripple_v * $sin(2.0 * PI * ripple_hz * t);
  end

  initial begin
    integer fd, n;
    void'($value$plusargs("bits=%s", path));
    void'($value$plusargs("dc_fs=%f", dc_fs));
    void'($value$plusargs("amplitude_fs=%f", amplitude_fs));
    void'($value$plusargs("frequency_hz=%f", frequency_hz));
    void'($value$plusargs("ripple_v=%f", ripple_v));
    void'($value$plusargs("ripple_hz=%f", ripple_hz));
    void'($value$plusargs("count=%d", count));

    // release just after a rising edge, as the transistor bench does
    #(3.5 * PERIOD_NS + 1.0) pd = 1'b0;
    wait (valid);

    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "hackle_model_tb: cannot write %s", path);
    $fdisplay(fd, "# hackle model bitstream after VALID");
    $fdisplay(fd, "# vin_fs %0.6f", dc_fs);
    $fdisplay(fd, "# samples %0d", count);
    for (n = 0; n < count; n = n + 1) begin
      @(negedge clk);
      #1 $fwrite(fd, "%0d%s", data, (n % 32 == 31) ? "\n" : " ");
    end
    $fclose(fd);
    $finish;
  end

endmodule
