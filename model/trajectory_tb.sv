// The model's ph2 trajectory of int1 for given steps, read by model/step_check.py.
`timescale 1ns / 100fs

module trajectory_tb;

  localparam real FULL_SCALE_V = 0.8;

  logic clk = 1'b0, bias_en = 1'b0, clk_en = 1'b0, int_rst = 1'b1, data;
  real vin_fs = 0.0, vdda_ripple = 0.0;

  hackle_model modulator (.clk, .bias_en, .clk_en, .int_rst, .vin_fs, .vdda_ripple, .data);

  // each plusarg step=START:TARGET:T_NS, all in volts of int1's output, gives one line
  initial begin
    string steps, item;
    real start, target, t_ns, value;
    integer fd, status;
    #1;
    if (!$value$plusargs("steps=%s", steps)) $fatal(1, "trajectory_tb: no +steps file");
    fd = $fopen(steps, "r");
    if (fd == 0) $fatal(1, "trajectory_tb: cannot open %s", steps);
    while (!$feof(fd)) begin
      status = $fscanf(fd, "%f %f %f\n", start, target, t_ns);
      if (status != 3) begin
        if ($feof(fd)) break;
        $fatal(1, "trajectory_tb: %s: unreadable line", steps);
      end
      value = modulator.trajectory(start / FULL_SCALE_V, target / FULL_SCALE_V, t_ns,
                                   modulator.kick1, modulator.slew1, modulator.wu1,
                                   modulator.wn1, modulator.zeta1) * FULL_SCALE_V;
      $display("trajectory %0.9f %0.9f %0.6f %0.9f", start, target, t_ns, value);
    end
    $fclose(fd);
    $finish;
  end

endmodule
