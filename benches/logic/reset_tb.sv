// FLANDS digital reset bench
`timescale 1ns/1ps

module reset_tb;

  localparam real HALF_PERIOD = 488.281;
  localparam int SCREEN_CYCLES = 3162;
  localparam int WATCHDOG_CYCLES = 16000;
  localparam int UNFLAGGED_WORDS = 3;
  localparam int CONVERSION_WORDS = 4;

  logic clk = 1'b0;
  logic reset_n;
  logic test = 1'b0;
  logic [1:0] osr = 2'b11;
  logic dout = 1'b0;
  logic [15:0] lfsr = 16'hace1;
  logic rst, tsel1, tsel0, sdo, sdo_valid, done, pass;
  logic [23:0] data;
  logic drdy;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int edges = 0;
  string stage = "reset";

  flands_digital digital (
    .clk(clk), .reset_n(reset_n), .test(test), .osr(osr), .dout(dout),
    .rst(rst), .tsel1(tsel1), .tsel0(tsel0), .sdo(sdo), .sdo_valid(sdo_valid), .done(done), .pass(pass),
    .data(data), .drdy(drdy)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // pseudo-random bit stream, changing 30 ns after each rising edge like the modulator's
  always @(posedge clk) begin
    #30;
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    dout = lfsr[0];
  end

  // outputs on every clock edge
  always @(clk) begin
    logic [31:0] outputs;
    outputs = {rst, tsel1, tsel0, sdo, sdo_valid, done, pass, drdy, data};
    for (int bit_index = 0; bit_index < 32; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknowns = unknowns + 1;
        $display("logic: unknown output %0d of {rst tsel1 tsel0 sdo sdo_valid done pass drdy data[23:0]} at %0t (%s)",
          31 - bit_index, $time, stage);
      end
    end
  end

  // watchdog by clock cycles
  always @(posedge clk) begin
    edges = edges + 1;
    if (edges > WATCHDOG_CYCLES) begin
      $display("logic: watchdog stopped the reset bench after %0d cycles", edges);
      $finish;
    end
  end

  task automatic check(input bit good, input string text);
    checks = checks + 1;
    if (good) begin
      $display("logic: ok %s", text);
    end else begin
      failures = failures + 1;
      $display("logic: fail %s", text);
    end
  endtask

  function automatic bit outputs_low();
    return {rst, tsel1, tsel0, sdo, sdo_valid, done, pass, drdy, data} === 32'b0;
  endfunction

  // drdy pulses over so many clocks, counted at each falling edge
  task automatic count_words(input int cycles, output int words);
    words = 0;
    repeat (cycles) begin
      @(negedge clk);
      if (drdy === 1'b1) words++;
    end
  endtask

  // words of one conversion from a held filter
  task automatic conversion(input logic [1:0] code, input int ratio);
    int words;
    int edges_to_first;
    int first_word;
    int held_words;
    logic [23:0] last_word;
    words = 0;
    first_word = -1;
    stage = $sformatf("conversion at R = %0d", ratio);
    osr = 2'b11;
    @(negedge clk);
    osr = code;
    for (int cycle = 0; cycle < (UNFLAGGED_WORDS + CONVERSION_WORDS) * ratio + 1; cycle++) begin
      @(negedge clk);
      if (drdy === 1'b1) begin
        words++;
        last_word = data;
        if (first_word < 0) first_word = cycle;
      end
    end
    check(words == CONVERSION_WORDS, $sformatf("%0d words at R = %0d (expected %0d)", words, ratio,
      CONVERSION_WORDS));
    // the edge that takes the new osr clears the filter, which then takes (3 + 1) R bits to its first flagged word
    edges_to_first = (UNFLAGGED_WORDS + 1) * ratio;
    check(first_word == edges_to_first, $sformatf("first word %0d edges after osr changes (expected %0d)", first_word,
      edges_to_first));

    // held mode
    osr = 2'b11;
    count_words(2 * ratio, held_words);
    check(held_words == 0 && data === last_word, $sformatf("no word and data held over %0d clocks of osr = 11 (%0d drdy pulses)",
      2 * ratio, held_words));
  endtask

  initial begin
    int words;
    $display("logic: case reset start");
    $timeformat(-9, 1, " ns", 1);

    // reset asserted from time 0 with every input driven
    // The nonblocking assignment lets every register's process see the falling edge at time 0.
    reset_n <= 1'b0;
    repeat (4) @(negedge clk);
    check(outputs_low(), "outputs low in reset");
    reset_n = 1'b1;

    // idle
    stage = "idle";
    repeat (40) @(negedge clk);
    check(outputs_low(), "outputs low in idle");

    // whole screen, with the decimator set to convert
    stage = "screen";
    osr = 2'b01;
    test = 1'b1;
    count_words(SCREEN_CYCLES + 10, words);
    check(done === 1'b1, "done after the screen");
    check(words == 0 && data === 24'd0, $sformatf("no word through the screen (%0d drdy pulses)", words));
    test = 1'b0;
    osr = 2'b11;
    stage = "idle";
    repeat (10) @(negedge clk);
    check(outputs_low(), "outputs low after test falls");

    // conversions at each ratio
    conversion(2'b00, 64);
    conversion(2'b01, 128);
    conversion(2'b10, 256);

    // reset asserted mid-conversion, between clock edges
    stage = "conversion at R = 128";
    osr = 2'b01;
    repeat (5 * 128 + 40) @(negedge clk);
    #100;
    reset_n = 1'b0;
    stage = "reset";
    #1;
    check(outputs_low(), "outputs low at once on reset mid-conversion");
    repeat (3) @(negedge clk);
    reset_n = 1'b1;
    stage = "conversion at R = 128";
    count_words((UNFLAGGED_WORDS + 1) * 128 + 8, words);
    check(words == 1, $sformatf("one word in the %0d clocks after reset (%0d)", (UNFLAGGED_WORDS + 1) * 128 + 8, words));
    osr = 2'b11;
    stage = "idle";
    repeat (4) @(negedge clk);

    // reset asserted mid-sequence, between clock edges
    stage = "screen";
    test = 1'b1;
    repeat (1500) @(negedge clk);
    #100;
    reset_n = 1'b0;
    stage = "reset";
    #1;
    check(outputs_low(), "outputs low at once on reset mid-sequence");
    repeat (3) @(negedge clk);
    reset_n = 1'b1;

    // test still high after reset: the screen starts again
    stage = "screen";
    repeat (200) @(negedge clk);
    check(rst === 1'b0 && {tsel1, tsel0} === 2'b01, "screen restarted after reset");
    test = 1'b0;
    stage = "idle";
    repeat (10) @(negedge clk);

    $display("logic: end reset failures %0d unknown %0d checks %0d", failures, unknowns, checks);
    $finish;
  end

endmodule
