* The cells of bench margins
* bias_core, extracted by Magic
.subckt bias_core VDD VSS VPB VPC X Y D PD PDB
X0 pg pg VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X1 D pg VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X2 VDD pg D VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=2
X4 pg PDB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 pg VPB sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 D VDD 1.2e-15
Cw1 VDD pg 3.4e-15
.ends bias_core

* bias_startup, extracted by Magic
.subckt bias_startup VDD VSS KICK SENSE SEED DRAIN PD PDB
X0 SEED n VDD VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 VSS PD n VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
.ends bias_startup

* bias_trim, extracted by Magic
.subckt bias_trim VDD VSS VPB VPC TRIM0 TRIM1 TRIM2 TRIM3 ITRIM ICAS
X0 m_1 VPB VDD VDD sky130_fd_pr__pfet_01v8 ad=2.7637 pd=19.64 as=2.7637 ps=19.64 w=9.53 l=2
X1 m_1 VPB m_2 VDD sky130_fd_pr__pfet_01v8 ad=2.7637 pd=19.64 as=2.7637 ps=19.64 w=9.53 l=2
X2 m_3 VPB m_2 VDD sky130_fd_pr__pfet_01v8 ad=2.7637 pd=19.64 as=2.7637 ps=19.64 w=9.53 l=2
X3 ITRIM VPC m_3 VDD sky130_fd_pr__pfet_01v8 ad=2.7637 pd=19.64 as=2.7637 ps=19.64 w=9.53 l=1
X4 m3 VPB VDD VDD sky130_fd_pr__pfet_01v8 ad=2.7637 pd=19.64 as=2.7637 ps=19.64 w=9.53 l=2
X5 ITRIM g3 m3 VDD sky130_fd_pr__pfet_01v8 ad=2.7637 pd=19.64 as=2.7637 ps=19.64 w=9.53 l=1
X6 g3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
X7 VPC TRIM3 g3 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=1
Cw0 m_1 VDD 1.1e-16
Cw1 VPB m_2 2.2e-16
.ends bias_trim

* bias_distribution, extracted by Magic
.subckt bias_distribution VDD VSS ITRIM ICAS PD RANGE IOUT0 IOUT1 IOUT2 IOUT3
X0 ITRIM ITRIM VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=41.16 as=5.8 ps=41.16 w=20 l=8
X1 mid0 ITRIM VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=41.16 as=5.8 ps=41.16 w=20 l=8
X2 mid0 ICAS IOUT0 VSS sky130_fd_pr__nfet_01v8 ad=5.8 pd=41.16 as=5.8 ps=41.16 w=20 l=1
X3 ICAS ICAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.58 as=0.435 ps=3.58 w=1.5 l=14.6
X4 ICAS PD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=8
Cw0 IOUT0 mid0 8.1e-16
.ends bias_distribution
