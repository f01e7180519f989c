// edtrak__nand2_2, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.014 pF load.
`timescale 1ns / 1ps

module edtrak__nand2_2 (A, B, VGND, VNB, VPB, VPWR, Y);
  input A;
  input B;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign Y = ~(A&B);

  specify
    (A => Y) = (0.2156, 0.2047);
    (B => Y) = (0.2383, 0.1855);
  endspecify
endmodule
