** nand2_2 as the drive table of commit c5cd352 gives it (stack_wn 0.75 um)
.subckt edtrak__nand2_2 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:B VNB:B VPB:B VPWR:B Y:O
XMNA_1 Y A stack_n_1 VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMNB_1 stack_n_1 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMPA_1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=1
XMPB_1 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=1
XMNA_2 Y A stack_n_2 VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMNB_2 stack_n_2 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.75 nf=1 m=1
XMPA_2 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=1
XMPB_2 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.35 nf=1 m=1
.ends
