// Reset test of hackle_digital from unknown flops
`timescale 1ns / 100fs

module hackle_digital_reset_tb;

  localparam real PERIOD_NS = 390.625;
  localparam int CASES = 5;
  localparam int OUTPUTS = 28;

  // One block a case. The flops start at X, as at power-up, and each case
  // clocks them and drives SEL, SCAN, OSR and data differently before and
  // while PD is high.
  logic [CASES-1:0] clk;
  logic [CASES-1:0] pd;
  logic [1:0] sel_in[CASES];
  logic scan_in[CASES];
  logic osr_in[CASES];
  logic data[CASES];
  logic [OUTPUTS-1:0] outputs[CASES];
  logic [OUTPUTS-1:0] unknown[CASES];
  string case_name[CASES] = '{
      "clock undriven, inputs floating",
      "clock stopped low, inputs unknown",
      "clock stopped high, inputs known",
      "clock running, inputs unknown",
      "clock running with PD low first, inputs known"
  };
  string output_name[OUTPUTS];

  for (genvar i = 0; i < CASES; i++) begin : cases
    hackle_digital digital (
        .clk       (clk[i]),
        .pd        (pd[i]),
        .sel_in    (sel_in[i]),
        .scan_in   (scan_in[i]),
        .osr_in    (osr_in[i]),
        .data      (data[i]),
        .bias_en   (outputs[i][27]),
        .clk_en    (outputs[i][26]),
        .int_rst   (outputs[i][25]),
        .valid     (outputs[i][24]),
        .sel       (outputs[i][23:20]),
        .ch        (outputs[i][19:18]),
        .word      (outputs[i][17:2]),
        .word_valid(outputs[i][1]),
        .ovr       (outputs[i][0])
    );
  end

  // output names, by bit
  initial begin
    int j;
    output_name[27] = "bias_en";
    output_name[26] = "clk_en";
    output_name[25] = "int_rst";
    output_name[24] = "valid";
    for (j = 0; j < 4; j++) output_name[20+j] = $sformatf("sel[%0d]", j);
    for (j = 0; j < 2; j++) output_name[18+j] = $sformatf("ch[%0d]", j);
    for (j = 0; j < 16; j++) output_name[2+j] = $sformatf("word[%0d]", j);
    output_name[1] = "word_valid";
    output_name[0] = "ovr";
  end

  initial begin
    foreach (unknown[i]) unknown[i] = '0;
    clk[1] = 1'b0;
    clk[2] = 1'b1;
    clk[3] = 1'b0;
    clk[4] = 1'b0;
    pd[0] = 1'b0;
    pd[4] = 1'b0;

    // floating, unknown or known pins
    sel_in[0] = 2'bzz;
    scan_in[0] = 1'bz;
    osr_in[0] = 1'bz;
    data[0] = 1'bz;
    sel_in[1] = 2'bxx;
    scan_in[1] = 1'bx;
    osr_in[1] = 1'bx;
    data[1] = 1'bx;
    sel_in[2] = 2'd2;
    scan_in[2] = 1'b0;
    osr_in[2] = 1'b1;
    data[2] = 1'b1;
    sel_in[3] = 2'bxx;
    scan_in[3] = 1'bx;
    osr_in[3] = 1'bx;
    data[3] = 1'bx;
    sel_in[4] = 2'd3;
    scan_in[4] = 1'b1;
    osr_in[4] = 1'b1;
    data[4] = 1'b0;
  end

  always #(PERIOD_NS / 2.0) begin
    clk[3] = !clk[3];
    clk[4] = !clk[4];
  end

  // known data toggling on the falling edge
  always @(negedge clk[4]) data[4] = !data[4];

  task automatic record(input string moment);
    int i, j;
    for (i = 0; i < CASES; i++) begin
      for (j = 0; j < OUTPUTS; j++) begin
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
      for (j = 0; j < OUTPUTS; j++) count += (outputs[i][j] !== 1'b0 && outputs[i][j] !== 1'b1);
    $display("%0d of %0d outputs unknown before PD", count, OUTPUTS * CASES);
    pd = '1;
    #1 record("1 ns after PD");

    // held through several clocks, read just before PD falls
    #(4 * PERIOD_NS) record("at the end of PD");
    pd = '0;

    count = 0;
    for (i = 0; i < CASES; i++)
      for (j = 0; j < OUTPUTS; j++) count += unknown[i][j];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
