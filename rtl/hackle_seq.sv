// Wake-up and channel sequencer of the hackle modulator. After PD falls it
// enables the bias and the clock, holds both integrators in reset for 16 clocks
// and drops 32 bits before VALID rises on the 50th clock. SEL, SCAN and OSR
// load as the starting state where bias_en rises, so a release never counts as
// a change; after that a change of channel, OSR or SCAN, or a word with SCAN
// high, runs the same sequence again without the bias start.
`timescale 1ns / 1ps

module hackle_seq #(
    parameter int RESET_CLOCKS = 16,
    parameter int DISCARD_CLOCKS = 32
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [1:0] sel_in,      // SEL pin, asynchronous
    input  logic       scan_in,     // SCAN pin, asynchronous
    input  logic       osr_in,      // OSR pin, asynchronous
    input  logic       word_valid,  // from the decimator
    output logic       bias_en,
    output logic       clk_en,
    output logic       int_rst,
    output logic       valid,
    output logic [3:0] sel,         // one-hot channel, to the multiplexer
    output logic [1:0] ch,          // channel of the word on the word outputs
    output logic       osr,         // to the decimator: 0 R = 128, 1 R = 256
    output logic       clear        // to the decimator
);

  localparam int LAST = RESET_CLOCKS + DISCARD_CLOCKS;
  localparam int WIDTH = $clog2(LAST + 1);

  // request: {OSR, SCAN, SEL}
  typedef struct packed {
    logic osr;
    logic scan;
    logic [1:0] sel;
  } request_t;

  logic [1:0] release_sync;
  logic running;
  logic [WIDTH-1:0] count;
  request_t in_sync1, in_sync2;  // input synchroniser
  request_t request;  // the request being served
  logic [1:0] channel;  // channel being converted
  logic [1:0] target;  // channel after a restart
  logic target_osr;
  logic load;  // channel and OSR move on this edge
  logic [1:0] ch_tag;  // channel of the last word

  // release synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // input synchroniser, clear in power-down
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      in_sync1 <= '0;
      in_sync2 <= '0;
    end else begin
      in_sync1 <= request_t'({osr_in, scan_in, sel_in});
      in_sync2 <= in_sync1;
    end
  end

  // The starting state loads where bias_en rises, from the first flop, so
  // that it has passed two flops like a synchronised change.
  logic start;
  logic stable;
  logic changed;
  logic step;
  logic restart;

  // the part of a request that sets the conversion: SEL counts only with SCAN low
  function automatic logic [3:0] mode(input request_t r);
    return {r.osr, r.scan, r.scan ? 2'b00 : r.sel};
  endfunction

  assign start = release_sync[0] && !bias_en;
  assign stable = in_sync1 == in_sync2;
  assign changed = bias_en && stable && mode(in_sync2) != mode(request);
  assign step = bias_en && valid && request.scan && word_valid;
  assign restart = changed || step;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      request <= '0;
      target <= 2'd0;
      target_osr <= 1'b0;
      load <= 1'b0;
    end else if (start) begin
      request <= in_sync1;
      target <= in_sync1.scan ? 2'd0 : in_sync1.sel;
      target_osr <= in_sync1.osr;
      load <= 1'b1;
    end else if (changed) begin
      request <= in_sync2;
      target <= in_sync2.scan ? 2'd0 : in_sync2.sel;
      target_osr <= in_sync2.osr;
      load <= 1'b1;
    end else if (step) begin
      target <= channel + 1'b1;
      load <= 1'b1;
    end else begin
      load <= 1'b0;
    end
  end

  // channel and OSR, moved one edge after the restart, inside int_rst
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      channel <= 2'd0;
      osr <= 1'b0;
    end else if (load) begin
      channel <= target;
      osr <= target_osr;
    end
  end

  // clocks since start or restart
  always_ff @(posedge clk or posedge pd) begin
    if (pd) count <= '0;
    else if (restart) count <= '0;
    else if (running && count != WIDTH'(LAST)) count <= count + 1'b1;
  end

  // registered outputs
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      bias_en <= 1'b0;
      clk_en  <= 1'b0;
      int_rst <= 1'b1;
      valid   <= 1'b0;
    end else begin
      bias_en <= release_sync[0];
      clk_en  <= release_sync[0];
      int_rst <= restart || !(running && count >= WIDTH'(RESET_CLOCKS - 1));
      valid   <= !restart && running && count >= WIDTH'(LAST - 1);
    end
  end

  assign clear = !valid;

  // one-hot channel select
  always_comb begin
    sel = 4'b0000;
    sel[channel] = 1'b1;
  end

  // A word's tag: the channel, on the edge where the word comes (a restart
  // moves the channel only on the edge after), then held with the word.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) ch_tag <= 2'd0;
    else if (word_valid) ch_tag <= channel;
  end

  assign ch = word_valid ? channel : ch_tag;

endmodule
