// Sinc3 decimator of the hackle bitstream. We use a Hogenauer filter, three
// integrators at the bit rate and three combs at the word rate, decimating by
// 128 (osr low) or 256 (osr high). pd clears every register at once, clear
// empties the filter and the word counter but leaves the last word on the
// outputs, and the filter's clock stops while either of them holds it.
`timescale 1ns / 1ps

module hackle_dec (
    input  logic        clk,
    input  logic        pd,
    input  logic        clear,
    input  logic        data,
    input  logic        osr,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        ovr
);

  // S' lies in [0, R^3] and R^3 = 2^24 at R = 256, so the integrators and combs
  // need 25 bits: Hogenauer's wrap-around sums are exact whenever the result
  // fits the register, whatever the integrators wrap through.
  localparam int R_MAX = 256;
  localparam int WIDTH = 3 * $clog2(R_MAX) + 1;

  // A word past (0.5 - 0.02) of full scale may come from an input past the
  // +-0.5 that the loop is shown to convert (convert's dc_transfer runs at every
  // corner with mismatch, the model's -6 dBFS sine), with its 0.02 of error.
  localparam int OVR_LIMIT = 15728;  // floor(0.48 * 32768)

  // clock gate
  // The gate stays open for the first edge that sees clear high, so that the
  // synchronous clear takes effect, and closes from the second.
  logic clear_seen;  // clear seen on the last free-running edge; set in power-down
  logic gate_enable;
  logic gclk;

  always_ff @(posedge clk or posedge pd) begin
    if (pd) clear_seen <= 1'b1;
    else clear_seen <= clear;
  end

  assign gate_enable = !(clear && clear_seen);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk),
      .GATE(gate_enable),
      .GCLK(gclk)
  );

  // The word is clamp(floor((S + 2^(k-1)) / 2^k), -32768, 32767) with S the
  // sinc3 sum of the bits as +1 and -1 and k = 3 log2 R - 15. We sum the bits
  // as 0 and 1, S' = (S + R^3) / 2, so the word is
  // floor((S' + 2^(k-2)) / 2^(k-1)) - 32768 and only all ones reaches the clamp.
  // The first word comes 3R bits after clear falls, once its window lies
  // wholly after clear, then one every R bits.

  // filter state
  logic [WIDTH-1:0] integ1, integ2, integ3;  // integrators, each up to a wrap of 2^25
  logic [WIDTH-1:0] delay1, delay2, delay3;  // comb delays, one word period each
  logic [7:0] phase;  // bits since the last word tick, 0 to R - 1
  logic [1:0] ticks;  // word ticks since clear, held at 3

  // one bit in, and the combs on the tick that ends a word period
  logic [WIDTH-1:0] sum1, sum2, sum3, diff1, diff2, diff3, rounded;
  logic [16:0] level;
  logic tick;
  logic signed [17:0] centred;
  logic [15:0] next_word;
  logic next_ovr;

  assign sum1 = integ1 + WIDTH'(data);
  assign sum2 = integ2 + sum1;
  assign sum3 = integ3 + sum2;
  assign tick = osr ? (phase == 8'd255) : (phase[6:0] == 7'd127);
  assign diff1 = sum3 - delay1;
  assign diff2 = diff1 - delay2;
  assign diff3 = diff2 - delay3;  // S', in [0, R^3]

  // k - 1 = 8 at R = 256 and 5 at R = 128; the level lies in [0, 65536]
  assign rounded = diff3 + (osr ? WIDTH'(128) : WIDTH'(16));
  assign level = 17'(osr ? (rounded >> 8) : (rounded >> 5));
  assign centred = $signed({1'b0, level}) - 18'sd32768;
  assign next_word = (centred > 18'sd32767) ? 16'h7fff : centred[15:0];
  assign next_ovr = (centred > 18'(OVR_LIMIT)) || (centred < -18'(OVR_LIMIT));

  always_ff @(posedge gclk or posedge pd) begin
    if (pd) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase <= '0;
      ticks <= '0;
      word <= '0;
      word_valid <= 1'b0;
      ovr <= 1'b0;
    end else if (clear) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      phase <= '0;
      ticks <= '0;
      word_valid <= 1'b0;
    end else begin
      integ1 <= sum1;
      integ2 <= sum2;
      integ3 <= sum3;
      word_valid <= 1'b0;
      if (tick) begin
        phase  <= '0;
        delay1 <= sum3;
        delay2 <= diff1;
        delay3 <= diff2;
        // the third tick after clear closes the first whole window
        if (ticks != 2'd3) ticks <= ticks + 1'b1;
        if (ticks >= 2'd2) begin
          word <= next_word;
          ovr <= next_ovr;
          word_valid <= 1'b1;
        end
      end else begin
        phase <= phase + 1'b1;
      end
    end
  end

endmodule
