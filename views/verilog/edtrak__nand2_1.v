// edtrak__nand2_1, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.007 pF load.
`timescale 1ns / 1ps

module edtrak__nand2_1 (A, B, VGND, VNB, VPB, VPWR, Y);
  input A;
  input B;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign Y = ~(A&B);

  specify
    (A => Y) = (0.2195, 0.2043);
    (B => Y) = (0.2373, 0.1809);
  endspecify
endmodule
