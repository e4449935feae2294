* cells that are not one complementary stage

.subckt two_outputs A B VGND VNB VPB VPWR Y Z
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Z B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Z B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt feedback A VGND VNB VPB VPWR Y
X0 Y A stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 stack Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt dangling A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y B stub VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A up VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 up B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt floats A B VGND VNB VPB VPWR Y
X0 Y A low VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 low B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A high VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 high B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt fights A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt shared_node A B VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A mid VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 mid B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt stacked_pin A VGND VNB VPB VPWR Y
X0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
