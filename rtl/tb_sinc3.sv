// Sinc3 decimator testbench
`timescale 1ns / 1ps

module tb_sinc3;

  localparam real HALF_PERIOD = 25.0;
  localparam real SHIFTER_DELAY = 1.0;
  localparam real DOUT_EARLIEST = 0.5;
  localparam real DOUT_LATEST = 12.0;
  localparam int RATIO = 40;

  logic clk = 1'b0;
  logic clko;
  logic rst_n = 1'b0;
  logic dout = 1'b0;
  logic [16:0] word;
  logic valid;

  string bits_path;
  string words_path;
  int bits[$];
  int word_cycles[$];
  int expected_words[$];
  int cycle = -1000;
  int compared = 0;
  int failures = 0;
  bit running = 1'b0;

  sinc3 dut (
      .CLKO(clko),
      .RST_N(rst_n),
      .DOUT(dout),
      .WORD(word),
      .VALID(valid)
  );

  always #(HALF_PERIOD) clk = ~clk;

  assign #(SHIFTER_DELAY) clko = clk;

  // Read the stream and the reference words
  initial begin
    int file;
    int value;
    int word_cycle;

    if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path))
      $fatal(1, "usage: vvp tb_sinc3.vvp +bits=FILE +words=FILE");

    file = $fopen(bits_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", bits_path);
    while ($fscanf(file, "%d", value) == 1) begin
      if (value != 0 && value != 1) $fatal(1, "%s holds %0d, not a bit", bits_path, value);
      bits.push_back(value);
    end
    $fclose(file);

    file = $fopen(words_path, "r");
    if (file == 0) $fatal(1, "cannot open %s", words_path);
    while ($fscanf(file, "%d %d", word_cycle, value) == 2) begin
      word_cycles.push_back(word_cycle);
      expected_words.push_back(value);
    end
    $fclose(file);

    if (bits.size() == 0 || expected_words.size() == 0)
      $fatal(1, "empty stream or reference: %0d bits, %0d words", bits.size(),
             expected_words.size());
    if (bits.size() != RATIO * expected_words.size())
      $fatal(1, "%0d bits do not make the %0d reference words", bits.size(),
             expected_words.size());
    $display("stream of %0d bits, %0d reference words", bits.size(), expected_words.size());
  end

  // Release the reset in CLK's low half. Bit 0 is sampled in the cycle of the second rising
  // edge after it, once the reset synchroniser has let go.
  initial begin
    repeat (4) @(posedge clk);
    @(negedge clk);
    #(HALF_PERIOD / 2) rst_n = 1'b1;
    cycle = -2;
    running = 1'b1;
  end

  // Count cycles on CLK and drive DOUT as the modulator does. DOUT is unknown from its
  // earliest change to its latest, so a wrong sampling edge reads x.
  always @(posedge clk) begin
    if (running) begin
      int bit_value;
      bit_value = cycle + 1 >= 0 && cycle + 1 < bits.size() ? bits[cycle+1] : 0;
      cycle <= cycle + 1;
      dout <= #(DOUT_EARLIEST) 1'bx;
      dout <= #(DOUT_LATEST) bit_value[0];
    end
  end

  // Compare every strobe with its reference word, mid-cycle
  always @(negedge clko) begin
    if (running && cycle >= 0) begin
      if (valid !== 1'b0 && valid !== 1'b1) begin
        failures = failures + 1;
        $display("cycle %0d: VALID is %b", cycle, valid);
      end else if (valid) begin
        if (compared >= expected_words.size()) begin
          failures = failures + 1;
          $display("cycle %0d: word beyond the %0d expected", cycle, expected_words.size());
        end else begin
          int reference;
          logic [16:0] expected;
          reference = expected_words[compared];
          expected = reference[16:0];
          if (word !== expected || cycle != word_cycles[compared]) begin
            failures = failures + 1;
            if (failures <= 10)
              $display("word %0d: %0d in cycle %0d, expected %0d in cycle %0d", compared,
                       $signed(word), cycle, $signed(expected), word_cycles[compared]);
          end
        end
        compared = compared + 1;
      end
    end
  end

  // Stop two cycles after the last expected word, and count the words never seen
  initial begin
    wait (running && expected_words.size() > 0 && cycle == word_cycles[word_cycles.size()-1] + 2);
    @(negedge clko);
    if (compared < expected_words.size()) begin
      $display("%0d words missing", expected_words.size() - compared);
      failures = failures + expected_words.size() - compared;
    end
    $display("words = %0d", compared);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
