// Generic gates onto the central cells

module \$_NOT_ (input A, output Y);
  edtrak__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_AOI3_ (input A, input B, input C, output Y);
  edtrak__a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .Y(Y));
endmodule

// A NOR2 is an a21oi_1 with both inputs of its AND on one signal
module \$_NOR_ (input A, input B, output Y);
  edtrak__a21oi_1 _TECHMAP_REPLACE_ (.A1(A), .A2(A), .B1(B), .Y(Y));
endmodule
