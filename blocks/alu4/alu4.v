// Four-bit arithmetic and logic unit

module alu4 (
  input  [3:0] a,
  input  [3:0] b,
  input        ci,
  input  [1:0] op,
  output reg [3:0] y,
  output       p3,
  output       g3,
  output       c3,
  output       zero_low,
  output       zero_high,
  output [1:0] id
);

  wire [3:0] sum = a + b + ci;
  wire [3:0] low = a[2:0] + b[2:0] + ci;

  // Carry into the top bit, and its propagate and generate terms
  assign c3 = low[3];
  assign p3 = a[3] ^ b[3];
  assign g3 = a[3] & b[3];

  always @(*) begin
    case (op)
      2'b00:   y = sum;
      2'b01:   y = a & b;
      2'b10:   y = a | b;
      default: y = a ^ b;
    endcase
  end

  // Halves of the zero flag, each high when its two bits are low
  assign zero_low = ~(y[0] | y[1]);
  assign zero_high = ~(y[2] | y[3]);

  // Block identifier, read back by a tester
  assign id = 2'b10;

endmodule
