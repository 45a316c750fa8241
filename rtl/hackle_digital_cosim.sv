// ngspice d_cosim view of hackle_digital, one input and one output vector
`timescale 1ns / 1ps

module hackle_digital_cosim (
    input  logic [6:0]  in_vector,   // clk pd sel_in[1] sel_in[0] scan_in osr_in data
    output logic [27:0] out_vector   // bias_en clk_en int_rst valid sel[3:0] ch[1:0] word[15:0] word_valid ovr
);

  hackle_digital digital (
      .clk       (in_vector[6]),
      .pd        (in_vector[5]),
      .sel_in    (in_vector[4:3]),
      .scan_in   (in_vector[2]),
      .osr_in    (in_vector[1]),
      .data      (in_vector[0]),
      .bias_en   (out_vector[27]),
      .clk_en    (out_vector[26]),
      .int_rst   (out_vector[25]),
      .valid     (out_vector[24]),
      .sel       (out_vector[23:20]),
      .ch        (out_vector[19:18]),
      .word      (out_vector[17:2]),
      .word_valid(out_vector[1]),
      .ovr       (out_vector[0])
  );

endmodule
