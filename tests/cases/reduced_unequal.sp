.subckt isupply_nand2_unequal A B VGND VNB VPB VPWR Y
X0 a_1# A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VGND B a_1# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
