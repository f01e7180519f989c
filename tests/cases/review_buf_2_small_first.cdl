** buf_2 with first = 0.5, whose first-stage n finger takes the 0.42 um floor
.subckt edtrak__buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B X:O
XMN1 mid A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 m=1
XMP1 mid A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.675 nf=1 m=1
XMN2 X mid VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=2
XMP2 X mid VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=2
.ends
