// FLANDS test-mode screen bench
`timescale 1ns/1ps

module test_ctrl_tb;

  localparam real HALF_PERIOD = 488.281;
  localparam real VCM = 0.9;
  localparam int RESET_CYCLES = 8;
  localparam int SETTLE_CYCLES = 16;
  localparam int COUNT_CYCLES = 1024;
  localparam int PHASE_CYCLES = SETTLE_CYCLES + COUNT_CYCLES;
  localparam int SHIFT_START = RESET_CYCLES + 3 * PHASE_CYCLES;
  localparam int FRAME_BITS = 34;
  localparam int SCREEN_CYCLES = SHIFT_START + FRAME_BITS;
  localparam int HOLD_CYCLES = 20;
  localparam int WINDOW = 16;
  localparam int WATCHDOG_CYCLES = 12000;

  // centres of mid-rail, +0.25 and -0.25 of full scale
  int centre [3] = '{512, 640, 384};
  string phase_name [3] = '{"mid-rail", "+0.25", "-0.25"};

  logic clk = 1'b0;
  logic reset_n = 1'b1;
  logic test = 1'b0;
  real vin = VCM;
  logic dout;
  logic rst, tsel1, tsel0, sdo, sdo_valid, done, pass;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;
  int edges = 0;
  string case_name;

  flands_test_ctrl controller (
    .clk(clk), .reset_n(reset_n), .test(test), .dout(dout),
    .rst(rst), .tsel1(tsel1), .tsel0(tsel0),
    .sdo(sdo), .sdo_valid(sdo_valid), .done(done), .pass(pass)
  );

  flands_model modulator (
    .clk(clk), .rst(rst), .tsel1(tsel1), .tsel0(tsel0), .vin(vin), .dout(dout)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // watchdog by clock cycles
  always @(posedge clk) begin
    edges = edges + 1;
    if (edges > WATCHDOG_CYCLES) begin
      $display("logic: watchdog stopped %s after %0d cycles", case_name, edges);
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

  task automatic count_unknowns(input int cycle);
    logic [6:0] outputs;
    outputs = {rst, tsel1, tsel0, sdo, sdo_valid, done, pass};
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if ($isunknown(outputs[bit_index])) begin
        unknowns = unknowns + 1;
        $display("logic: unknown output %0d of {rst tsel1 tsel0 sdo sdo_valid done pass} in cycle %0d", 6 - bit_index, cycle);
      end
    end
  endtask

  function automatic logic [1:0] expected_tsel(input int cycle);
    if (cycle < RESET_CYCLES + PHASE_CYCLES) return 2'b01;
    if (cycle < RESET_CYCLES + 2 * PHASE_CYCLES) return 2'b10;
    if (cycle < SHIFT_START) return 2'b11;
    return 2'b00;
  endfunction

  function automatic bit idle_outputs();
    return rst === 1'b0 && tsel1 === 1'b0 && tsel0 === 1'b0 && sdo === 1'b0
      && sdo_valid === 1'b0 && done === 1'b0 && pass === 1'b0;
  endfunction

  // one screen from the rising edge of test, observed mid-cycle
  // With last below SCREEN_CYCLES the screen is cut short there and only its sequence is checked.
  task automatic screen(input int last, input int expect_pass);
    int bench_count [3];
    int first_bad [4];
    int bad [4];
    int valid_cycles;
    int first_valid;
    int last_valid;
    int done_cycle;
    int dout_unknown;
    int sdo_stray;
    logic [FRAME_BITS-1:0] frame;
    int frame_bits;
    int frame_count [3];
    int bench_pass;
    string signal_name [4] = '{"rst", "tsel", "done", "pass"};

    bench_count = '{0, 0, 0};
    first_bad = '{-1, -1, -1, -1};
    bad = '{0, 0, 0, 0};
    valid_cycles = 0;
    first_valid = -1;
    last_valid = -1;
    done_cycle = -1;
    dout_unknown = 0;
    sdo_stray = 0;
    frame = '0;
    frame_bits = 0;

    test = 1'b1;
    for (int cycle = 0; cycle < last; cycle++) begin
      @(negedge clk);
      count_unknowns(cycle);

      // sequence of rst and tsel
      if (rst !== (cycle < RESET_CYCLES)) begin
        bad[0]++;
        if (first_bad[0] < 0) first_bad[0] = cycle;
      end
      if ({tsel1, tsel0} !== expected_tsel(cycle)) begin
        bad[1]++;
        if (first_bad[1] < 0) first_bad[1] = cycle;
      end
      if (done !== (cycle >= SCREEN_CYCLES)) begin
        bad[2]++;
        if (first_bad[2] < 0) first_bad[2] = cycle;
      end
      if (cycle < SCREEN_CYCLES && pass !== 1'b0) begin
        bad[3]++;
        if (first_bad[3] < 0) first_bad[3] = cycle;
      end
      if (done === 1'b1 && done_cycle < 0) done_cycle = cycle;

      // bench's own count over each counting window
      for (int phase = 0; phase < 3; phase++) begin
        int start;
        start = RESET_CYCLES + phase * PHASE_CYCLES + SETTLE_CYCLES;
        if (cycle >= start && cycle < start + COUNT_CYCLES) begin
          if ($isunknown(dout)) dout_unknown++;
          else if (dout === 1'b1) bench_count[phase]++;
        end
      end

      // serial frame
      if (sdo_valid === 1'b1) begin
        valid_cycles++;
        if (first_valid < 0) first_valid = cycle;
        last_valid = cycle;
        if (frame_bits < FRAME_BITS) frame[FRAME_BITS - 1 - frame_bits] = sdo;
        frame_bits++;
      end else if (sdo !== 1'b0) begin
        sdo_stray++;
      end
    end

    // sequence checks
    for (int signal = 0; signal < 4; signal++) begin
      if (bad[signal] == 0) begin
        check(1'b1, $sformatf("%s follows the sequence over %0d cycles", signal_name[signal], last));
      end else begin
        check(1'b0, $sformatf("%s wrong in %0d of %0d cycles, first in cycle %0d", signal_name[signal],
          bad[signal], last, first_bad[signal]));
      end
    end
    check(dout_unknown == 0, $sformatf("dout known in every counted cycle (%0d unknown)", dout_unknown));
    check(sdo_stray == 0, $sformatf("sdo low outside the frame (%0d cycles high)", sdo_stray));
    if (last < SCREEN_CYCLES) begin
      check(valid_cycles == 0, $sformatf("no frame before the shift (%0d valid cycles)", valid_cycles));
      return;
    end

    // timing of the frame and done
    check(done_cycle == SCREEN_CYCLES, $sformatf("done after %0d cycles (expected %0d)", done_cycle, SCREEN_CYCLES));
    check(valid_cycles == FRAME_BITS, $sformatf("sdo_valid high for %0d clocks (expected %0d)", valid_cycles, FRAME_BITS));
    check(first_valid == SHIFT_START && last_valid == SHIFT_START + FRAME_BITS - 1,
      $sformatf("frame in cycles %0d to %0d (expected %0d to %0d)", first_valid, last_valid,
        SHIFT_START, SHIFT_START + FRAME_BITS - 1));

    // counts against the bench's own
    frame_count[0] = frame[33:23];
    frame_count[1] = frame[22:12];
    frame_count[2] = frame[11:1];
    bench_pass = 1;
    for (int phase = 0; phase < 3; phase++) begin
      bit inside_window;
      inside_window = bench_count[phase] >= centre[phase] - WINDOW && bench_count[phase] <= centre[phase] + WINDOW;
      if (!inside_window) bench_pass = 0;
      check(frame_count[phase] == bench_count[phase], $sformatf("%s count %0d shifted, %0d counted by the bench",
        phase_name[phase], frame_count[phase], bench_count[phase]));
      if (expect_pass == 1) begin
        check(inside_window, $sformatf("%s count %0d within %0d to %0d", phase_name[phase], bench_count[phase],
          centre[phase] - WINDOW, centre[phase] + WINDOW));
      end
    end
    check(bench_pass == expect_pass, $sformatf("bench's counts give pass %0d (expected %0d for this die)",
      bench_pass, expect_pass));
    check(frame[0] === bench_pass[0], $sformatf("frame's pass bit %b (expected %0d)", frame[0], bench_pass));
    check(pass === bench_pass[0], $sformatf("pass %b after done (expected %0d)", pass, bench_pass));
  endtask

  // test falls: idle at the next edge
  task automatic release_test(input int cycles);
    int wrong;
    wrong = 0;
    test = 1'b0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      count_unknowns(-1);
      if (!idle_outputs()) wrong++;
    end
    check(wrong == 0, $sformatf("idle outputs in each of the %0d cycles after test falls (%0d wrong)", cycles, wrong));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("logic: fail no +case given");
      $finish;
    end
    $display("logic: case %s start", case_name);

    // reset, then idle
    reset_n <= 1'b0;
    repeat (4) @(negedge clk);
    reset_n = 1'b1;
    repeat (8) @(negedge clk);

    if (case_name == "good_die") begin
      screen(SCREEN_CYCLES + HOLD_CYCLES, 1);
      release_test(8);
    end else if (case_name == "offset_die") begin
      screen(SCREEN_CYCLES + HOLD_CYCLES, 0);
      release_test(8);
    end else if (case_name == "retest") begin
      // test low for 3 cycles in the middle of the +0.25 window
      screen(RESET_CYCLES + PHASE_CYCLES + SETTLE_CYCLES + COUNT_CYCLES / 2, 1);
      release_test(3);
      screen(SCREEN_CYCLES + HOLD_CYCLES, 1);
      release_test(8);
    end else begin
      $display("logic: fail unknown case %s", case_name);
      $finish;
    end

    $display("logic: end %s failures %0d unknown %0d checks %0d", case_name, failures, unknowns, checks);
    $finish;
  end

endmodule
