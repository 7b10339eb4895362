// FLANDS decimator stream bench
`timescale 1ns/1ps

module decimator_stream_tb;

  localparam real HALF_PERIOD = 488.281;
  localparam real INPUT_DELAY = 30.0;

  logic clk = 1'b0;
  logic reset_n = 1'b0;
  logic test = 1'b0;
  logic [1:0] osr = 2'b11;
  logic dout = 1'b0;
  logic [23:0] data;
  logic drdy;

  string stimulus_path;
  integer handle;
  integer edges = 0;
  integer unknowns = 0;
  integer words = 0;

  flands_decimator decimator (
    .clk(clk), .reset_n(reset_n), .test(test), .osr(osr), .dout(dout), .data(data), .drdy(drdy)
  );

  // outputs of the edge before, read at the falling edge
  task automatic observe();
    if ($isunknown(drdy) || $isunknown(data)) begin
      unknowns = unknowns + 1;
      $display("decimator: unknown output after edge %0d", edges - 1);
    end else if (drdy) begin
      words = words + 1;
      $display("decimator: word %0d %0d", edges - 1, $signed(data));
    end
  endtask

  // one clock a stimulus line, applied after a rising edge like the modulator's bit
  task automatic apply(input integer line_dout, input integer line_osr, input integer line_test);
    #(INPUT_DELAY);
    dout = line_dout[0];
    osr = line_osr[1:0];
    test = line_test[0];
    #(HALF_PERIOD - INPUT_DELAY);
    clk = 1'b0;
    observe();
    #(HALF_PERIOD);
    clk = 1'b1;
    edges = edges + 1;
  endtask

  initial begin
    integer line_dout, line_osr, line_test, found;
    if (!$value$plusargs("stimulus=%s", stimulus_path)) begin
      $display("decimator: error no +stimulus given");
      $finish;
    end
    handle = $fopen(stimulus_path, "r");
    if (handle == 0) begin
      $display("decimator: error cannot open %s", stimulus_path);
      $finish;
    end

    // reset over two clocks, released in a low phase; the edge after it takes no line
    repeat (2) begin
      #(HALF_PERIOD) clk = 1'b1;
      #(HALF_PERIOD) clk = 1'b0;
    end
    #(HALF_PERIOD / 2.0) reset_n = 1'b1;
    #(HALF_PERIOD / 2.0) clk = 1'b1;

    // stream: line i is taken at edge i
    while (!$feof(handle)) begin
      found = $fscanf(handle, "%d %d %d\n", line_dout, line_osr, line_test);
      if (found != 3) begin
        $display("decimator: error unparsed stimulus line %0d", edges + 1);
        $finish;
      end
      apply(line_dout, line_osr, line_test);
    end
    $fclose(handle);
    #(HALF_PERIOD) clk = 1'b0;
    observe();
    $display("decimator: end edges %0d words %0d unknown %0d", edges, words, unknowns);
    $finish;
  end

endmodule
