* three-input cells whose pull-up misses the dual in one state of eight

.subckt missing_pfet A B C VGND VNB VPB VPWR Y
X0 Y A low1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 low1 B low2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 low2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt extra_branch A B C VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y C high1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 high1 B high2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X5 high2 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 Y C bypass VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X7 bypass B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
