// edtrak__inv_1, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.007 pF load.
`timescale 1ns / 1ps

module edtrak__inv_1 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign Y = ~A;

  specify
    (A => Y) = (0.2179, 0.1468);
  endspecify
endmodule
