* extracted-like core whose second M2 finger lost its body terminal, so
* its gate cannot be moved

.subckt bias_core VDD VSS VPB VPC X Y D
X0 Y X VSS VSUBS sky130_fd_pr__nfet_01v8 ad=1.45 pd=11.58 as=1.45 ps=11.58 w=10 l=2
X1 VSS X Y VSUBS sky130_fd_pr__nfet_01v8 ad=1.45 pd=11.58 as=1.45 ps=11.58 w=10 l=2
X2 D Y X VSUBS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29
+ w=10 l=1
X3 X Y D sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58
+ w=10 l=1
X4 R1 X VSUBS sky130_fd_pr__res_high_po w=1.41 l=28.9
X5 VSS R1 VSUBS sky130_fd_pr__res_high_po w=1.41 l=28.9
X6 a_240_860# VPC Y VDD sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
X7 VPB D VDD a_n120_40# sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=25.8 as=2.9 ps=25.8 w=10 l=1
X8 VPC VPB VSUBS sky130_fd_pr__res_high_po w=0.69 l=80
X9 VSS X VPC VSUBS sky130_fd_pr__nfet_01v8 ad=1.45 pd=11.58 as=1.45 ps=11.58 w=10 l=2
X10 Y VSS sky130_fd_pr__cap_mim_m3_1 l=70 w=70
X11 D a_300_12# sky130_fd_pr__cap_mim_m3_1 l=60 w=60
C0 Y X 0.84f
C1 D VSUBS 11.2f
C2 VPB VSUBS 38.5f
.ends
