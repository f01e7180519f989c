// Arithmetic and logic unit with its carry, flag and output drivers

module edtrak_alu4 (
  input  [3:0] a,
  input  [3:0] b,
  input        ci,
  input  [1:0] op,
  output [3:0] y,
  output       co,
  output       nonzero,
  output [1:0] id
);

  wire [3:0] result;
  wire p3, g3, c3, zero_low, zero_high, carry_n, y2_n;

  alu4 core (
    .a(a),
    .b(b),
    .ci(ci),
    .op(op),
    .y(result),
    .p3(p3),
    .g3(g3),
    .c3(c3),
    .zero_low(zero_low),
    .zero_high(zero_high),
    .id(id)
  );

  // Last carry stage, co = g3 | p3 & c3
  edtrak__a21oi_2 carry (.A1(p3), .A2(c3), .B1(g3), .Y(carry_n));
  edtrak__inv_4 carry_drive (.A(carry_n), .Y(co));

  // Zero flag from its halves, nonzero = !(zero_low & zero_high)
  edtrak__nand2_2 flag (.A(zero_low), .B(zero_high), .Y(nonzero));

  // Output drivers of the cells that synthesis does not choose
  edtrak__buf_4 y0_drive (.A(result[0]), .X(y[0]));
  edtrak__buf_2 y1_drive (.A(result[1]), .X(y[1]));
  edtrak__inv_2 y2_invert (.A(result[2]), .Y(y2_n));
  edtrak__inv_8 y2_drive (.A(y2_n), .Y(y[2]));
  assign y[3] = result[3];

endmodule
