* A two-input NAND into an inverter, made for the reduction tests: the
* inverter's devices are gated by the inner node n1, so pin A reaches Y
* through two stages
.subckt equinv_and2 A B VGND VNB VPB VPWR Y
X0 n1 A a_stack VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_stack B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR B n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
