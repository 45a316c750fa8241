// Decimator replay: a bit record through hackle_dec at both R, words written out.
`timescale 1ns / 1ps

module word_tb;

  localparam real PERIOD_NS = 390.625;
  localparam int MAX_BITS = 1 << 20;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic clear = 1'b1;
  logic data = 1'b0;
  logic [15:0] word_128, word_256;
  logic strobe_128, strobe_256, ovr_128, ovr_256;

  bit stream[MAX_BITS];
  integer count = 0;
  integer out = 0;
  integer sums = 0;
  string bits_path = "sine.bits";
  string words_path = "words.txt";
  string sums_path = "";

  hackle_dec decimator_128 (
      .clk,
      .pd,
      .clear,
      .data,
      .osr(1'b0),
      .word(word_128),
      .word_valid(strobe_128),
      .ovr(ovr_128)
  );

  hackle_dec decimator_256 (
      .clk,
      .pd,
      .clear,
      .data,
      .osr(1'b1),
      .word(word_256),
      .word_valid(strobe_256),
      .ovr(ovr_256)
  );

  always #(PERIOD_NS / 2.0) clk = !clk;

  // Read the record as read_bits does: '#' lines are comments, every other
  // token must be a lone 0 or 1.
  task automatic read_record(input string path);
    integer fd, c, line;
    string token;
    bit comment, fresh;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "word_tb: cannot read %s", path);
    token = "";
    line = 1;
    fresh = 1'b1;
    comment = 1'b0;
    c = $fgetc(fd);
    while (1) begin
      if (c == "#" && fresh) comment = 1'b1;
      if (c == -1 || c == " " || c == "\t" || c == "\n" || c == "\r") begin
        if (token.len() > 0) begin
          if (token != "0" && token != "1") $fatal(1, "word_tb: %s:%0d: '%s' is not a bit", path,
                                                   line, token);
          if (count == MAX_BITS) $fatal(1, "word_tb: %s holds over %0d bits", path, MAX_BITS);
          stream[count] = (token == "1");
          count = count + 1;
          token = "";
        end
        if (c == "\n") begin
          line = line + 1;
          comment = 1'b0;
          fresh = 1'b1;
        end
        if (c == -1) break;
      end else begin
        fresh = 1'b0;
        if (!comment) token = $sformatf("%s%c", token, c);
      end
      c = $fgetc(fd);
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "word_tb: %s holds no bits", path);
  endtask

  // strobes, read between edges
  always @(negedge clk) begin
    if (out != 0 && strobe_128) $fdisplay(out, "128 %0d %0d", $signed(word_128), ovr_128);
    if (out != 0 && strobe_256) $fdisplay(out, "256 %0d %0d", $signed(word_256), ovr_256);
  end

  // Each filter's sum S' at every word tick, the first two ticks after clear
  // among them. It is read as the edge comes, before the combs take it.
  always @(posedge clk) begin
    if (sums != 0 && !clear && decimator_128.tick)
      $fdisplay(sums, "128 %0d", decimator_128.diff3);
    if (sums != 0 && !clear && decimator_256.tick)
      $fdisplay(sums, "256 %0d", decimator_256.diff3);
  end

  initial begin
    integer n;
    void'($value$plusargs("bits=%s", bits_path));
    void'($value$plusargs("words=%s", words_path));
    void'($value$plusargs("sums=%s", sums_path));
    read_record(bits_path);

    out = $fopen(words_path, "w");
    if (out == 0) $fatal(1, "word_tb: cannot write %s", words_path);
    $fdisplay(out, "# hackle_dec words of %s", bits_path);
    $fdisplay(out, "# bits %0d", count);
    if (sums_path != "") begin
      sums = $fopen(sums_path, "w");
      if (sums == 0) $fatal(1, "word_tb: cannot write %s", sums_path);
      $fdisplay(sums, "# hackle_dec sums at each tick of %s", bits_path);
    end

    // Clear falls just after edge e, where VALID rises in the macro, and the
    // record's first bit is the one that edge e + 1 integrates.
    #(2.5 * PERIOD_NS) pd = 1'b0;
    repeat (4) @(posedge clk);
    #1 clear = 1'b0;
    for (n = 0; n < count; n = n + 1) begin
      @(negedge clk);
      data = stream[n];
    end

    // the last word's strobe
    @(posedge clk);
    @(negedge clk);
    #1 $fdisplay(out, "# end");
    $fclose(out);
    if (sums != 0) begin
      $fdisplay(sums, "# end");
      $fclose(sums);
    end
    $finish;
  end

endmodule
