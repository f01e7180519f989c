// Comparator block with a strong not-equal output

module edtrak_cmp3 (
  input  [2:0] a,
  input  [2:0] b,
  output       gt,
  output       eq,
  output       lt,
  output       ne,
  output [1:0] id
);

  cmp3 core (
    .a(a),
    .b(b),
    .gt(gt),
    .eq(eq),
    .lt(lt),
    .id(id)
  );

  // Drive ne from the one cell that synthesis never maps to
  edtrak__inv_4 ne_drive (
    .A(eq),
    .Y(ne)
  );

endmodule
