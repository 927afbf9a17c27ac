* Five nfets in a bridge between Y and VGND, made for the reduction tests:
* no series and parallel steps fold it
.subckt equinv_bridge A VGND VNB VPB VPWR Y
X0 Y A m1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y A m2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 m1 A m2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 m1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 m2 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
