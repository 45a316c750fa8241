// Digital part of the hackle macro: the wake-up and channel sequencer and the
// sinc3 decimator, on VDDD. It is the block that the flow builds and that
// ngspice co-simulates (through hackle_digital_cosim).
`timescale 1ns / 1ps

module hackle_digital (
    input  logic        clk,         // CLK pin, 2.56 MHz
    input  logic        pd,          // PD pin, asynchronous
    input  logic [1:0]  sel_in,      // SEL pins
    input  logic        scan_in,     // SCAN pin
    input  logic        osr_in,      // OSR pin
    input  logic        data,        // retimed bit from the core
    output logic        bias_en,
    output logic        clk_en,
    output logic        int_rst,
    output logic        valid,       // VALID pin
    output logic [3:0]  sel,         // one-hot channel, to the multiplexer
    output logic [1:0]  ch,          // CH pins
    output logic [15:0] word,        // WORD pins
    output logic        word_valid,  // WORD_VALID pin
    output logic        ovr          // OVR pin
);

  logic osr;
  logic clear;

  hackle_seq sequencer (
      .clk,
      .pd,
      .sel_in,
      .scan_in,
      .osr_in,
      .word_valid,
      .bias_en,
      .clk_en,
      .int_rst,
      .valid,
      .sel,
      .ch,
      .osr,
      .clear
  );

  hackle_dec decimator (
      .clk,
      .pd,
      .clear,
      .data,
      .osr,
      .word,
      .word_valid,
      .ovr
  );

endmodule
