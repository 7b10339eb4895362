// FLANDS decimator bench
`timescale 1ns/1ps

module decimator_tb;

  localparam real HALF_PERIOD = 488.281;
  localparam real INPUT_DELAY = 30.0;
  localparam real FULL_SCALE = 0.5;
  localparam real PI = 3.141592653589793;
  localparam int WATCHDOG_CYCLES = 40000;

  logic clk = 1'b0;
  logic reset_n = 1'b1;
  logic test = 1'b0;
  logic [1:0] osr = 2'b11;
  logic stimulus_dout = 1'b0;
  logic model_dout;
  logic from_model = 1'b0;
  logic dout;
  real vin = 0.9;
  logic rst, tsel1, tsel0, sdo, sdo_valid, done, pass;
  logic [23:0] data;
  logic drdy;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int clocks = 0;
  string case_name;

  flands_digital digital (
    .clk(clk), .reset_n(reset_n), .test(test), .osr(osr), .dout(dout),
    .rst(rst), .tsel1(tsel1), .tsel0(tsel0), .sdo(sdo), .sdo_valid(sdo_valid), .done(done), .pass(pass),
    .data(data), .drdy(drdy)
  );

  flands_model modulator (
    .clk(clk), .rst(rst), .tsel1(tsel1), .tsel0(tsel0), .vin(vin), .dout(model_dout)
  );

  assign dout = from_model ? model_dout : stimulus_dout;

  always #(HALF_PERIOD) clk = ~clk;

  // watchdog by clock cycles
  always @(posedge clk) begin
    clocks = clocks + 1;
    if (clocks > WATCHDOG_CYCLES) begin
      $display("logic: watchdog stopped %s after %0d cycles", case_name, clocks);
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

  // Icarus 13 gives $isunknown of a bit selected by a computed index as 1, so the names run from bit 0.
  task automatic count_unknowns(input int edge_index);
    logic [8:0] outputs;
    string output_name [9] = '{"data", "drdy", "pass", "done", "sdo_valid", "sdo", "tsel0", "tsel1", "rst"};
    outputs = {rst, tsel1, tsel0, sdo, sdo_valid, done, pass, drdy, ^data};
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknowns = unknowns + 1;
        $display("logic: unknown output %s after edge %0d", output_name[bit_index], edge_index);
      end
    end
  endtask

  // next schedule line: 'dout osr test', or 'osr test' when the model makes the bits
  task automatic read_line(input integer schedule, input int number, output bit have_line, output logic line_dout,
                           output logic [1:0] line_osr, output logic line_test);
    integer found, values [3];
    have_line = 1'b0;
    if ($feof(schedule)) return;
    if (from_model) begin
      values[0] = 0;
      found = $fscanf(schedule, "%d %d\n", values[1], values[2]) + 1;
    end else begin
      found = $fscanf(schedule, "%d %d %d\n", values[0], values[1], values[2]);
    end
    if (found != 3) begin
      $display("logic: fail unparsed schedule line %0d", number);
      $finish;
    end
    have_line = 1'b1;
    line_dout = values[0][0];
    line_osr = values[1][1:0];
    line_test = values[2][0];
  endtask

  initial begin
    string schedule_path, record_path;
    integer schedule, record, tone_period;
    logic line_dout, line_test;
    logic [1:0] line_osr;
    real level, amplitude;
    int edge_index, lines, stray_changes, words_in_test, screens, screens_passed;
    bit have_line, expect_screen, test_taken;
    logic [23:0] data_before;

    if (!$value$plusargs("case=%s", case_name)) begin
      $display("logic: fail no +case given");
      $finish;
    end
    $display("logic: case %s start", case_name);
    if (!$value$plusargs("schedule=%s", schedule_path) || !$value$plusargs("record=%s", record_path)) begin
      $display("logic: fail no +schedule or +record given");
      $finish;
    end
    from_model = $test$plusargs("modulator");
    expect_screen = $test$plusargs("expect_screen");
    if (!$value$plusargs("input=%f", level)) level = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("tone_period=%d", tone_period)) tone_period = 1024;
    schedule = $fopen(schedule_path, "r");
    record = $fopen(record_path, "w");
    if (schedule == 0 || record == 0) begin
      $display("logic: fail cannot open %s or %s", schedule_path, record_path);
      $finish;
    end

    // reset, then the first line before the first edge
    reset_n <= 1'b0;
    repeat (4) @(negedge clk);
    lines = 0;
    edge_index = 0;
    stray_changes = 0;
    words_in_test = 0;
    screens = 0;
    screens_passed = 0;
    test_taken = 1'b0;
    read_line(schedule, 1, have_line, line_dout, line_osr, line_test);
    if (!have_line) begin
      $display("logic: fail empty schedule");
      $finish;
    end
    stimulus_dout = line_dout;
    osr = line_osr;
    test = line_test;
    vin = modulator.vdd / 2.0 + FULL_SCALE * level;
    reset_n = 1'b1;
    data_before = data;

    // one schedule line an edge; the inputs change 30 ns after the edge like the modulator's bit
    while (have_line) begin
      @(posedge clk);
      $fwrite(record, "%0d %0d %0d\n", dout, osr, test);
      test_taken = test;
      lines = lines + 1;
      #(INPUT_DELAY);
      read_line(schedule, lines + 1, have_line, line_dout, line_osr, line_test);
      if (have_line) begin
        if (test_taken && !line_test) begin
          screens = screens + 1;
          if (done === 1'b1 && pass === 1'b1) screens_passed = screens_passed + 1;
        end
        stimulus_dout = line_dout;
        osr = line_osr;
        test = line_test;
      end
      vin = modulator.vdd / 2.0 + FULL_SCALE * (level + amplitude * $sin(2.0 * PI * lines / tone_period));

      // outputs of this edge, mid-cycle
      @(negedge clk);
      count_unknowns(edge_index);
      if (drdy === 1'b1) begin
        $display("logic: word %0d %0d", edge_index, $signed(data));
        if (test_taken) words_in_test = words_in_test + 1;
      end else if (data !== data_before) begin
        stray_changes = stray_changes + 1;
      end
      data_before = data;
      edge_index = edge_index + 1;
    end
    $fclose(schedule);
    $fclose(record);

    // bench's own checks
    check(stray_changes == 0, $sformatf("data changes only with drdy over %0d edges (%0d changes without)", lines,
      stray_changes));
    check(words_in_test == 0, $sformatf("no drdy at an edge that took test high (%0d)", words_in_test));
    if (expect_screen) begin
      check(screens > 0 && screens_passed == screens, $sformatf("done and pass high when test falls in %0d of %0d screens",
        screens_passed, screens));
    end

    $display("logic: end %s failures %0d unknown %0d checks %0d", case_name, failures, unknowns, checks);
    $finish;
  end

endmodule
