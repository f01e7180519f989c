// edtrak__buf_2, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.014 pF load.
`timescale 1ns / 1ps

module edtrak__buf_2 (A, VGND, VNB, VPB, VPWR, X);
  input A;
  output X;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign X = A;

  specify
    (A => X) = (0.2611, 0.3176);
  endspecify
endmodule
