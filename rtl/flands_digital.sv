// FLANDS digital block

module flands_digital (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        test,
  input  logic [1:0]  osr,
  input  logic        dout,
  output logic        rst,
  output logic        tsel1,
  output logic        tsel0,
  output logic        sdo,
  output logic        sdo_valid,
  output logic        done,
  output logic        pass,
  output logic [23:0] data,
  output logic        drdy
);

  flands_test_ctrl controller (
    .clk(clk), .reset_n(reset_n), .test(test), .dout(dout),
    .rst(rst), .tsel1(tsel1), .tsel0(tsel0),
    .sdo(sdo), .sdo_valid(sdo_valid), .done(done), .pass(pass)
  );

  flands_decimator decimator (
    .clk(clk), .reset_n(reset_n), .test(test), .osr(osr), .dout(dout),
    .data(data), .drdy(drdy)
  );

endmodule
