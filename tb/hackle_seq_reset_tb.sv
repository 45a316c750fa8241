// Reset test of the wake-up sequencer from unknown flops
`timescale 1ns / 100fs

module hackle_seq_reset_tb;

  localparam real PERIOD_NS = 390.625;
  localparam int CASES = 5;

  // One sequencer a case. The flops start at X, as at power-up, and each case
  // clocks them differently before and while PD is high.
  logic [CASES-1:0] clk;
  logic [CASES-1:0] pd;
  logic [3:0] outputs[CASES];
  logic [3:0] unknown[CASES];
  string case_name[CASES] = '{
      "clock undriven",
      "clock stopped low",
      "clock stopped high",
      "clock running",
      "clock running with PD low first"
  };
  string output_name[4] = '{"valid", "int_rst", "clk_en", "bias_en"};

  for (genvar i = 0; i < CASES; i++) begin : cases
    hackle_seq sequencer (
        .clk    (clk[i]),
        .pd     (pd[i]),
        .bias_en(outputs[i][3]),
        .clk_en (outputs[i][2]),
        .int_rst(outputs[i][1]),
        .valid  (outputs[i][0])
    );
  end

  initial begin
    foreach (unknown[i]) unknown[i] = 4'b0;
    clk[1] = 1'b0;
    clk[2] = 1'b1;
    clk[3] = 1'b0;
    clk[4] = 1'b0;
    pd[0] = 1'b0;
    pd[4] = 1'b0;
  end

  always #(PERIOD_NS / 2.0) begin
    clk[3] = !clk[3];
    clk[4] = !clk[4];
  end

  task automatic record(input string moment);
    int i, j;
    for (i = 0; i < CASES; i++) begin
      for (j = 0; j < 4; j++) begin
        if (outputs[i][j] !== 1'b0 && outputs[i][j] !== 1'b1) begin
          $display("UNKNOWN %s, %s, %s at %0.3f ns: %b", case_name[i], output_name[j], moment,
                   $realtime, outputs[i][j]);
          unknown[i][j] = 1'b1;
        end
      end
    end
  endtask

  initial begin
    int i, j, count;

    // PD rises mid-period, from X or from low
    #(3 * PERIOD_NS + 100.0);
    count = 0;
    for (i = 0; i < CASES; i++)
      for (j = 0; j < 4; j++) count += (outputs[i][j] !== 1'b0 && outputs[i][j] !== 1'b1);
    $display("%0d of %0d outputs unknown before PD", count, 4 * CASES);
    pd = '1;
    #1 record("1 ns after PD");

    // held through several clocks
    #(4 * PERIOD_NS) record("4 periods after PD");

    count = 0;
    for (i = 0; i < CASES; i++)
      for (j = 0; j < 4; j++) count += unknown[i][j];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
