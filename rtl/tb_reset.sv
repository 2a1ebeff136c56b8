// Sinc3 decimator reset test
`timescale 1ns / 1ps

module tb_reset;

  localparam real HALF_PERIOD = 25.0;
  localparam real SHIFTER_DELAY = 1.0;
  localparam real DOUT_EARLIEST = 0.5;
  localparam real DOUT_LATEST = 12.0;
  localparam int RUN_CYCLES = 260;
  localparam int WORDS_AFTER_RELEASE = 6;
  localparam real TIME_OUT = 2_000_000.0;

  logic clk = 1'b0;
  logic clko;
  logic rst_n = 1'b1;
  logic dout = 1'bx;
  logic [16:0] word;
  logic valid;

  string bits_path;
  string words_path;
  int bits[$];
  int word_cycles[$];
  int expected_words[$];
  int cycle = -1000;
  int seen = 0;
  int unknown_outputs = 0;
  int reset_errors = 0;
  bit checking = 1'b0;
  bit dout_known = 1'b0;

  sinc3 dut (
      .CLKO(clko),
      .RST_N(rst_n),
      .DOUT(dout),
      .WORD(word),
      .VALID(valid)
  );

  always #(HALF_PERIOD) clk = ~clk;

  assign #(SHIFTER_DELAY) clko = clk;

  function automatic int unknown_bits(logic [17:0] value);
    int count = 0;
    for (int index = 0; index < 18; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic expect_reset_values(string when);
    unknown_outputs += unknown_bits({valid, word});
    if (word !== 17'd0 || valid !== 1'b0) begin
      reset_errors++;
      $display("%s: WORD %b VALID %b, expected zeros", when, word, valid);
    end
  endtask

  // Release the reset and count the stream from bit 0 again, as the self-checking bench does
  task automatic release_reset();
    rst_n = 1'b1;
    cycle = -2;
    seen = 0;
  endtask

  task automatic run_words(string when);
    repeat (RUN_CYCLES) @(posedge clk);
    if (seen < WORDS_AFTER_RELEASE) begin
      reset_errors++;
      $display("%s: %0d words in %0d cycles, expected %0d", when, seen, RUN_CYCLES,
               WORDS_AFTER_RELEASE);
    end
    $display("%s: %0d words", when, seen);
  endtask

  // Read the stream and its reference words
  initial begin
    int file;
    int value;
    int word_cycle;

    if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path))
      $fatal(1, "usage: vvp tb_reset.vvp +bits=FILE +words=FILE");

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

    if (bits.size() == 0) $fatal(1, "empty stream %s", bits_path);
    if (expected_words.size() < WORDS_AFTER_RELEASE)
      $fatal(1, "%0d reference words, at least %0d needed", expected_words.size(),
             WORDS_AFTER_RELEASE);
    $display("stream of %0d bits, %0d reference words", bits.size(), expected_words.size());
  end

  // Drive DOUT as the modulator does, unknown until the modulator has started
  always @(posedge clk) begin
    int index;
    int bit_value;
    index = (cycle + 1) % bits.size();
    if (index < 0) index += bits.size();
    bit_value = bits[index];
    cycle <= cycle + 1;
    dout <= #(DOUT_EARLIEST) 1'bx;
    if (dout_known) dout <= #(DOUT_LATEST) bit_value[0];
  end

  // Count unknown output bits mid-way through each half cycle once reset has been asserted
  always @(clko) begin
    #(HALF_PERIOD / 2);
    if (checking) unknown_outputs += unknown_bits({valid, word});
  end

  // Compare the first words after each release with those of a fresh start
  always @(negedge clko) begin
    if (checking && valid === 1'b1 && cycle >= 0) begin
      if (seen < expected_words.size()) begin
        int reference;
        logic [16:0] expected;
        reference = expected_words[seen];
        expected = reference[16:0];
        if (word !== expected || cycle != word_cycles[seen]) begin
          reset_errors++;
          $display("word %0d after release: %0d in cycle %0d, expected %0d in cycle %0d", seen,
                   $signed(word), cycle, $signed(expected), word_cycles[seen]);
        end
      end
      seen++;
    end
  end

  initial begin
    #(TIME_OUT);
    $fatal(1, "time-out after %0.0f ns: a word never came", TIME_OUT);
  end

  initial begin
    // Assert before the first clock edge, on unknown registers and an unknown DOUT
    #7 rst_n = 1'b0;
    #1 expect_reset_values("reset at start");
    checking = 1'b1;
    repeat (3) @(posedge clk);
    expect_reset_values("held at start");
    dout_known = 1'b1;

    // Release in CLK's low half, then assert again while the synchroniser lets go
    @(negedge clk);
    #(HALF_PERIOD / 2) release_reset();
    @(posedge clk);
    #6 rst_n = 1'b0;
    #1 expect_reset_values("reset in the first cycles");
    repeat (2) @(posedge clk);
    @(negedge clk);
    #(HALF_PERIOD / 2) release_reset();
    run_words("after a reset in the first cycles");

    // Assert mid-cycle while a word is valid, release in CLK's high half
    @(posedge valid);
    #7.3 rst_n = 1'b0;
    #1 expect_reset_values("reset during a valid word");
    repeat (2) @(posedge clk);
    expect_reset_values("held mid-stream");
    #3.7 release_reset();
    run_words("after a reset during a valid word");

    // Assert mid-word, between strobes, for less than a cycle
    repeat (17) @(posedge clk);
    #9.2 rst_n = 1'b0;
    #1 expect_reset_values("reset mid-word");
    @(negedge clk);
    #5 release_reset();
    run_words("after a reset mid-word");

    // Pulse for less than a half cycle, between edges
    @(posedge valid);
    #4.1 rst_n = 1'b0;
    #2 expect_reset_values("short pulse");
    release_reset();
    run_words("after the short pulse");

    $display("reset_errors = %0d", reset_errors);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
