// edtrak__a21oi_2, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.014 pF load.
`timescale 1ns / 1ps

module edtrak__a21oi_2 (A1, A2, B1, VGND, VNB, VPB, VPWR, Y);
  input A1;
  input A2;
  input B1;
  output Y;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign Y = ~((A1&A2)|B1);

  specify
    (A1 => Y) = (0.3045, 0.2167);
    (A2 => Y) = (0.3408, 0.1931);
    if (A1 == 1'b0 && A2 == 1'b0) (B1 => Y) = (0.2623, 0.1482);
    if (A1 == 1'b0 && A2 == 1'b1) (B1 => Y) = (0.2987, 0.1485);
    if (A1 == 1'b1 && A2 == 1'b0) (B1 => Y) = (0.3398, 0.1555);
    ifnone (B1 => Y) = (0.3398, 0.1555);
  endspecify
endmodule
