// Two-request priority arbiter

module edtrak_arb2 (
  input  [1:0] req,
  input  [1:0] enable,
  output       grant0_n,
  output       grant1
);

  // Request 0 wins whenever it is enabled
  wire request0 = req[0] & enable[0];
  wire request1 = req[1] & enable[1];

  assign grant0_n = ~request0;
  assign grant1 = request1 & ~request0;

endmodule
