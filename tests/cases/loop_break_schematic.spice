* schematic-like core: named devices, nf on one line, end-of-line comments
.subckt bias_trim VDD VSS VPB VPC ITRIM X Y
xmf     MF     VPB   VDD   VDD  sky130_fd_pr__pfet_01v8      w=30  l=2  nf=3  ad=8.8  as=8.8  pd=61  ps=61
xguard  ITRIM  Y     X     VSS  sky130_fd_pr__nfet_01v8      w=1   l=1  nf=1  ad=0.29 as=0.29 pd=2.6 ps=2.6  $ on the break nets, outside the core
xcf     ITRIM  VPC   MF    VDD  sky130_fd_pr__pfet_01v8      w=30  l=1  nf=3  ad=8.8  as=8.8  pd=61  ps=61
.ends bias_trim

.subckt bias_core VDD VSS VPB VPC X Y D
xm1     Y     X     VSS   VSS   sky130_fd_pr__nfet_01v8      w=80  l=2  nf=8  ad=11.6  as=11.6  pd=92.6  ps=92.6  $ gate X, drain Y
xm2     D     Y     X     VSS   sky130_fd_pr__nfet_01v8_lvt  w=20  l=1  nf=2  ad=2.9   as=2.9   pd=23.2  ps=23.2  $ two fingers on one line
xr1     X     R1    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xr2     R1    VSS   VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xcy     Y     VPC   AY    VDD   sky130_fd_pr__pfet_01v8      w=40  l=1  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3
xmf     VDD   D     VPB   VPB   sky130_fd_pr__nfet_01v8_lvt  w=10  l=1  nf=1  ad=2.9   as=2.9   pd=25.8  ps=25.8  $ follower
xrb     VPB   VPC   VSS         sky130_fd_pr__res_high_po    w=0.69  l=80
xms     VPC   X     VSS   VSS   sky130_fd_pr__nfet_01v8      w=40  l=2  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3
xcy1    Y     VSS               sky130_fd_pr__cap_mim_m3_1   w=70  l=70
xcd1    D     DZ                sky130_fd_pr__cap_mim_m3_1   w=60  l=60
cw_y    Y     VSS   16f   $ 80 um
.ends bias_core
