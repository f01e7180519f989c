// edtrak__tie_1, written by edtrak/characterise.py. The specify delays are the tt_025C_3v30 Liberty tables at 0.4 ns input slew and 0 pF load.
`timescale 1ns / 1ps

module edtrak__tie_1 (HI, LO, VGND, VNB, VPB, VPWR);
  output HI;
  output LO;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
