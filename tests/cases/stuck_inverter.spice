* Inverter whose output a resistor holds low, so that no output edge is ever measured
.subckt edtrak__inv_1 A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 ad=0.23625 pd=2.13 as=0.23625 ps=2.13 w=0.75 l=0.5
R1 Y VGND 1k
C1 VPWR VGND 1e-15
C2 VPB VNB 1e-15
.ends edtrak__inv_1
