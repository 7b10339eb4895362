// FLANDS test-mode reset bench
`timescale 1ns/1ps

module reset_tb;

  localparam real HALF_PERIOD = 488.281;
  localparam int SCREEN_CYCLES = 3162;
  localparam int WATCHDOG_CYCLES = 8000;

  logic clk = 1'b0;
  logic reset_n;
  logic test = 1'b0;
  logic dout = 1'b0;
  logic [15:0] lfsr = 16'hace1;
  logic rst, tsel1, tsel0, sdo, sdo_valid, done, pass;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int edges = 0;
  string stage = "reset";

  flands_test_ctrl controller (
    .clk(clk), .reset_n(reset_n), .test(test), .dout(dout),
    .rst(rst), .tsel1(tsel1), .tsel0(tsel0),
    .sdo(sdo), .sdo_valid(sdo_valid), .done(done), .pass(pass)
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
    logic [6:0] outputs;
    outputs = {rst, tsel1, tsel0, sdo, sdo_valid, done, pass};
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknowns = unknowns + 1;
        $display("logic: unknown output %0d of {rst tsel1 tsel0 sdo sdo_valid done pass} at %0t (%s)",
          6 - bit_index, $time, stage);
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
    return {rst, tsel1, tsel0, sdo, sdo_valid, done, pass} === 7'b0;
  endfunction

  initial begin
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

    // whole screen
    stage = "screen";
    test = 1'b1;
    repeat (SCREEN_CYCLES + 10) @(negedge clk);
    check(done === 1'b1, "done after the screen");
    test = 1'b0;
    stage = "idle";
    repeat (10) @(negedge clk);
    check(outputs_low(), "outputs low after test falls");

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
