// edtrak__inv_2, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.014 pF load.
`timescale 1ns / 1ps

module edtrak__inv_2 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign Y = ~A;

  specify
    (A => Y) = (0.2077, 0.1387);
  endspecify
endmodule
