* bridge pull-down, E between the two halves

.subckt bridge A B C D E VGND VNB VPB VPWR Y
X0 Y A left VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B right VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 left E right VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 left C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 right D VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 Y D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 Y E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
