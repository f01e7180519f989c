// edtrak__inv_8, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.056 pF load.
`timescale 1ns / 1ps

module edtrak__inv_8 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign Y = ~A;

  specify
    (A => Y) = (0.2144, 0.1407);
  endspecify
endmodule
