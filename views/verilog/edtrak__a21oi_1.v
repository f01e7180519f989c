// edtrak__a21oi_1, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0.007 pF load.
`timescale 1ns / 1ps

module edtrak__a21oi_1 (A1, A2, B1, VGND, VNB, VPB, VPWR, Y);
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
    (A1 => Y) = (0.3049, 0.2180);
    (A2 => Y) = (0.3400, 0.1941);
    if (A1 == 1'b0 && A2 == 1'b0) (B1 => Y) = (0.2643, 0.1516);
    if (A1 == 1'b0 && A2 == 1'b1) (B1 => Y) = (0.3020, 0.1519);
    if (A1 == 1'b1 && A2 == 1'b0) (B1 => Y) = (0.3405, 0.1589);
    ifnone (B1 => Y) = (0.3405, 0.1589);
  endspecify
endmodule
