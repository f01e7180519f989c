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
    (A => Y) = (0.2200, 0.2014);
    (B => Y) = (0.2343, 0.1795);
  endspecify
endmodule
