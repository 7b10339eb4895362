// FLANDS test-mode controller

module flands_test_ctrl #(
  parameter logic [10:0] CENTRE_MID = 11'd512,
  parameter logic [10:0] CENTRE_PLUS = 11'd640,
  parameter logic [10:0] CENTRE_MINUS = 11'd384,
  parameter logic [10:0] WINDOW = 11'd16
) (
  input  logic clk,
  input  logic reset_n,
  input  logic test,
  input  logic dout,
  output logic rst,
  output logic tsel1,
  output logic tsel0,
  output logic sdo,
  output logic sdo_valid,
  output logic done,
  output logic pass
);

  localparam logic [10:0] RESET_LAST = 11'd7;
  localparam logic [10:0] SETTLE_CYCLES = 11'd16;
  localparam logic [10:0] PHASE_LAST = 11'd1039;
  localparam logic [10:0] SHIFT_LAST = 11'd33;

  typedef enum logic [2:0] {IDLE, RESET, MEASURE, SHIFT, HOLD} state_t;

  state_t state;
  logic [10:0] cycle;
  logic [1:0] phase;
  logic [10:0] ones;
  logic [32:0] counts;
  logic pass_ok;

  logic [10:0] ones_next;
  logic [10:0] centre;
  logic in_window;
  logic pass_next;

  // count including the bit sampled at this edge
  assign ones_next = ones + {10'd0, dout};

  // window of the current phase
  always_comb begin
    case (phase)
      2'd0: centre = CENTRE_MID;
      2'd1: centre = CENTRE_PLUS;
      default: centre = CENTRE_MINUS;
    endcase
  end

  assign in_window = (ones_next >= centre - WINDOW) && (ones_next <= centre + WINDOW);
  assign pass_next = pass_ok && in_window;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      cycle <= '0;
      phase <= '0;
      ones <= '0;
      counts <= '0;
      pass_ok <= 1'b0;
      rst <= 1'b0;
      tsel1 <= 1'b0;
      tsel0 <= 1'b0;
      sdo <= 1'b0;
      sdo_valid <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
    end else if (!test) begin
      state <= IDLE;
      cycle <= '0;
      phase <= '0;
      ones <= '0;
      pass_ok <= 1'b0;
      rst <= 1'b0;
      tsel1 <= 1'b0;
      tsel0 <= 1'b0;
      sdo <= 1'b0;
      sdo_valid <= 1'b0;
      done <= 1'b0;
      pass <= 1'b0;
    end else begin
      case (state)

        // start: reset the integrators at mid-rail
        IDLE: begin
          state <= RESET;
          cycle <= '0;
          phase <= '0;
          ones <= '0;
          pass_ok <= 1'b1;
          rst <= 1'b1;
          tsel1 <= 1'b0;
          tsel0 <= 1'b1;
        end

        RESET: begin
          if (cycle == RESET_LAST) begin
            state <= MEASURE;
            cycle <= '0;
            rst <= 1'b0;
          end else begin
            cycle <= cycle + 11'd1;
          end
        end

        // discard the settling cycles, then count ones
        MEASURE: begin
          if (cycle == PHASE_LAST) begin
            cycle <= '0;
            ones <= '0;
            pass_ok <= pass_next;
            case (phase)
              2'd0: begin
                counts[32:22] <= ones_next;
                phase <= 2'd1;
                tsel1 <= 1'b1;
                tsel0 <= 1'b0;
              end
              2'd1: begin
                counts[21:11] <= ones_next;
                phase <= 2'd2;
                tsel1 <= 1'b1;
                tsel0 <= 1'b1;
              end
              default: begin
                state <= SHIFT;
                tsel1 <= 1'b0;
                tsel0 <= 1'b0;
                sdo <= counts[32];
                sdo_valid <= 1'b1;
                counts <= {counts[31:11], ones_next, pass_next};
              end
            endcase
          end else begin
            cycle <= cycle + 11'd1;
            if (cycle >= SETTLE_CYCLES) begin
              ones <= ones_next;
            end
          end
        end

        // frame out MSB first, pass bit last
        SHIFT: begin
          if (cycle == SHIFT_LAST) begin
            state <= HOLD;
            sdo <= 1'b0;
            sdo_valid <= 1'b0;
            done <= 1'b1;
            pass <= pass_ok;
          end else begin
            cycle <= cycle + 11'd1;
            sdo <= counts[32];
            counts <= {counts[31:0], 1'b0};
          end
        end

        default: begin
          state <= HOLD;
        end

      endcase
    end
  end

endmodule
