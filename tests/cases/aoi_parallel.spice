* a221oi-like cell, B branch split in two

.subckt aoi_parallel A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
X0 Y C1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A1 mid_a# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VGND A2 mid_a# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 mid_b1# B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 mid_b1# B2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y B1 mid_b2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 VGND B2 mid_b2# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 Y C1 up_c# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 up_ab# B1 up_c# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 up_c# B2 up_ab# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X10 VPWR A1 up_ab# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X11 up_ab# A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
