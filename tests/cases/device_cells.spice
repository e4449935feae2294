* two small cells for the device reader
.subckt cell_a A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u
+ l=150000u
.ends

.subckt cell_b A B VGND VNB VPB VPWR Y
X0 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 as=0.0588 pd=1.36 ps=0.7
X1 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
C0 Y VGND 0.2f
.ends

.subckt cell_bad A VGND VNB VPB VPWR Y
X0 VGND A Y sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
