** a21oi_1 with B1's n device at the 0.42 um finger floor beside the 0.875 um stack
.subckt edtrak__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B1:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMNA1 Y A1 stack_n VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.875 nf=1 m=1
XMNA2 stack_n A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.875 nf=1 m=1
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMPA1 stack_p A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=1
XMPA2 stack_p A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=1
XMPB1 Y B1 stack_p VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=1
.ends
