// Three-bit magnitude comparator

module cmp3 (
  input  [2:0] a,
  input  [2:0] b,
  output       gt,
  output       eq,
  output       lt,
  output [1:0] id
);

  assign gt = a > b;
  assign eq = a == b;
  assign lt = a < b;

  // Block identifier, read back by a tester
  assign id = 2'b01;

endmodule
