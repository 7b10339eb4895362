// FLANDS sinc3 decimator

module flands_decimator (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        test,
  input  logic [1:0]  osr,
  input  logic        dout,
  output logic [23:0] data,
  output logic        drdy
);

  localparam int WIDTH = 25;
  localparam logic [1:0] OSR_HOLD = 2'b11;
  localparam logic [1:0] UNFLAGGED_WORDS = 2'd3;
  localparam logic signed [25:0] WORD_MAX = 26'sd8388607;
  localparam logic signed [25:0] WORD_MIN = -26'sd8388608;

  logic [1:0] osr_q;
  logic [7:0] count;
  logic [7:0] count_last;
  logic [1:0] unflagged;
  logic [WIDTH-1:0] integral1, integral2, integral3;
  logic [WIDTH-1:0] delay1, delay2, delay3;

  logic restart;
  logic [WIDTH-1:0] next1, next2, next3;
  logic [WIDTH-1:0] comb1, comb2, comb3;
  logic [25:0] cube;
  logic signed [25:0] centred;
  logic signed [25:0] scaled;
  logic [23:0] word;

  // A held mode, a screen or a new osr clears the filter, which then fills again.
  assign restart = test || osr == OSR_HOLD || osr != osr_q;

  // decimation ratio
  always_comb begin
    case (osr_q)
      2'b00: begin count_last = 8'd63; cube = 26'd262144; end
      2'b01: begin count_last = 8'd127; cube = 26'd2097152; end
      default: begin count_last = 8'd255; cube = 26'd16777216; end
    endcase
  end

  // integrators at the clock rate, modulo 2^25
  assign next1 = integral1 + {{(WIDTH - 1){1'b0}}, dout};
  assign next2 = integral2 + next1;
  assign next3 = integral3 + next2;

  // differentiators at the word rate
  assign comb1 = next3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;

  // 2y - R^3, scaled to +/-2^23 of full scale and saturated
  // comb3 holds y in 0..R^3 exactly, and 2y - R^3 lies within +/-2^24, so 26 bits hold it modulo 2^26.
  assign centred = $signed({comb3, 1'b0} - cube);
  always_comb begin
    case (osr_q)
      2'b00: scaled = centred <<< 5;
      2'b01: scaled = centred <<< 2;
      default: scaled = centred >>> 1;
    endcase
  end
  assign word = scaled > WORD_MAX ? WORD_MAX[23:0] : scaled < WORD_MIN ? WORD_MIN[23:0] : scaled[23:0];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      osr_q <= OSR_HOLD;
      count <= '0;
      unflagged <= UNFLAGGED_WORDS;
      integral1 <= '0;
      integral2 <= '0;
      integral3 <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      data <= '0;
      drdy <= 1'b0;
    end else begin
      osr_q <= osr;
      drdy <= 1'b0;
      if (restart) begin
        count <= '0;
        unflagged <= UNFLAGGED_WORDS;
        integral1 <= '0;
        integral2 <= '0;
        integral3 <= '0;
        delay1 <= '0;
        delay2 <= '0;
        delay3 <= '0;
      end else begin
        integral1 <= next1;
        integral2 <= next2;
        integral3 <= next3;
        if (count == count_last) begin
          count <= '0;
          delay1 <= next3;
          delay2 <= comb1;
          delay3 <= comb2;
          if (unflagged != 2'd0) begin
            unflagged <= unflagged - 2'd1;
          end else begin
            data <= word;
            drdy <= 1'b1;
          end
        end else begin
          count <= count + 8'd1;
        end
      end
    end
  end

endmodule
