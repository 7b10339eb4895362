// FLANDS model testbench
`timescale 1ns / 1ps

module flands_model_tb;

  localparam real PERIOD = 976.5625;
  localparam real SAMPLE_OFFSET = 300.0;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0, rst = 1'b1, tsel1 = 1'b0, tsel0 = 1'b0;
  real vin = 0.9;
  logic dout;

  flands_model model (.clk(clk), .rst(rst), .tsel1(tsel1), .tsel0(tsel0), .vin(vin), .dout(dout));

  integer reset_cycles, settle_cycles, counted, tone_bin, samples, ones, handle, stream_handle, test_input;
  real fraction, amplitude, phase;
  string bits_path, stream_path;

  // a fraction of full scale (the reference) about mid-rail, or differential with two sides
  function automatic real input_at(input integer index);
    real middle;
    middle = model.sides == 2 ? 0.0 : model.vdd / 2.0;
    if (amplitude != 0.0)
      input_at = middle + amplitude * model.reference * $sin(2.0 * PI * tone_bin * index / samples + phase);
    else
      input_at = middle + fraction * model.reference;
  endfunction

  // one clock: rising edge, sample dout 300 ns later, falling edge
  task automatic cycle(input integer index, input bit count, input bit stream);
    vin = input_at(index);
    clk = 1'b1;
    #(SAMPLE_OFFSET);
    if (count) begin
      ones += dout;
      if (handle != 0) $fwrite(handle, "%0d\n", dout);
    end
    if (stream && stream_handle != 0) $fwrite(stream_handle, "%0d\n", dout);
    #(PERIOD / 2.0 - SAMPLE_OFFSET);
    clk = 1'b0;
    #(PERIOD / 2.0);
  endtask

  initial begin
    if (!$value$plusargs("reset_cycles=%d", reset_cycles)) reset_cycles = 2;
    if (!$value$plusargs("settle_cycles=%d", settle_cycles)) settle_cycles = 2;
    if (!$value$plusargs("counted=%d", counted)) counted = 256;
    if (!$value$plusargs("input=%f", fraction)) fraction = 0.25;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 67;
    if (!$value$plusargs("samples=%d", samples)) samples = counted;
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    // tsel held from the start: 0 vin, 1 mid-rail, 2 and 3 the test-mode inputs
    if (!$value$plusargs("tsel=%d", test_input)) test_input = 0;
    if (test_input < 0 || test_input > 3) $fatal(1, "flands_model_tb: tsel %0d, expected 0 to 3", test_input);
    {tsel1, tsel0} = test_input[1:0];
    handle = 0;
    if ($value$plusargs("bits=%s", bits_path)) begin
      handle = $fopen(bits_path, "w");
      if (handle == 0) $fatal(1, "flands_model_tb: cannot open %s", bits_path);
    end
    // every bit from the first settle cycle, for the decimator
    stream_handle = 0;
    if ($value$plusargs("stream=%s", stream_path)) begin
      stream_handle = $fopen(stream_path, "w");
      if (stream_handle == 0) $fatal(1, "flands_model_tb: cannot open %s", stream_path);
    end
    ones = 0;

    // phi2 first, reset released a quarter period into the phi1 after the reset cycles
    #(PERIOD / 2.0);
    for (int k = -reset_cycles - settle_cycles; k < counted; k++) begin
      if (k == -settle_cycles) fork
        begin #(PERIOD / 4.0); rst = 1'b0; end
      join_none
      cycle(k, k >= 0, k >= -settle_cycles);
    end

    if (handle != 0) $fclose(handle);
    if (stream_handle != 0) $fclose(stream_handle);
    $display("ones = %0d", ones);
    $display("cycles = %0d", counted);
    $display("y1_peak = %.6f", model.y1_peak);
    $display("y2_peak = %.6f", model.y2_peak);
    $finish;
  end

endmodule
