* ---------------------------------------------------------------
* bias_trim.sp   4-bit trim current DAC
* ---------------------------------------------------------------

.subckt bias_trim VDD VSS VPB VPC TRIM0 TRIM1 TRIM2 TRIM3 ITRIM ICAS

* Every leg is built of one unit, a mirror device on VPB under a cascode of
* the same width. Each unit is its own instance, so that it draws its own
* mismatch. A unit carries 24 % of the core current and a stack of n units
* 24/n %. Code 8 holds 4 + 1/6 units against the core's 40 um device at
* 10 uA, about 9.6 um a unit. 9.6 um gave 10.074 uA at code 8 at tt, so the
* unit is 9.53 um wide, which gives 10.006 uA. The cascodes are 0.8 um
* long, as in the core, so that the mirror units keep 0.1 V above Vdsat at
* ff_hot.

* fixed leg
* Three single units give 72 %, so a stack of six adds the last 4 %.
XMF1    MF1    VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit
XCF1    ITRIM  VPC   MF1   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XMF2    MF2    VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit
XCF2    ITRIM  VPC   MF2   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XMF3    MF3    VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit
XCF3    ITRIM  VPC   MF3   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XMFS_1  MFS_1  VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of six
XMFS_2  MFS_2  VPB   MFS_1 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of six
XMFS_3  MFS_3  VPB   MFS_2 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of six
XMFS_4  MFS_4  VPB   MFS_3 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of six
XMFS_5  MFS_5  VPB   MFS_4 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of six
XMFS_6  MFS_6  VPB   MFS_5 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of six
XCFS_1  CFS_1  VPC   MFS_6 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XCFS_2  CFS_2  VPC   CFS_1 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XCFS_3  CFS_3  VPC   CFS_2 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XCFS_4  CFS_4  VPC   CFS_3 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XCFS_5  CFS_5  VPC   CFS_4 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XCFS_6  ITRIM  VPC   CFS_5 VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode

* cascode bias
XMA     MA     VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit
XCA     ICAS   VPC   MA    VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode

* 24 % leg
XM3     M3     VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit
XC3     ITRIM  G3    M3    VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode

* 12 % leg
XM2_1   M2_1   VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of two
XM2_2   M2_2   VPB   M2_1  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of two
XC2_1   C2_1   G2    M2_2  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC2_2   ITRIM  G2    C2_1  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode

* 6 % leg
XM1_1   M1_1   VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of four
XM1_2   M1_2   VPB   M1_1  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of four
XM1_3   M1_3   VPB   M1_2  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of four
XM1_4   M1_4   VPB   M1_3  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of four
XC1_1   C1_1   G1    M1_4  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC1_2   C1_2   G1    C1_1  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC1_3   C1_3   G1    C1_2  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC1_4   ITRIM  G1    C1_3  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode

* 3 % leg
XM0_1   M0_1   VPB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XM0_2   M0_2   VPB   M0_1  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XM0_3   M0_3   VPB   M0_2  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XM0_4   M0_4   VPB   M0_3  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XM0_5   M0_5   VPB   M0_4  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XM0_6   M0_6   VPB   M0_5  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XM0_7   M0_7   VPB   M0_6  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XM0_8   M0_8   VPB   M0_7  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=2    nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit, stack of eight
XC0_1   C0_1   G0    M0_8  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC0_2   C0_2   G0    C0_1  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC0_3   C0_3   G0    C0_2  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC0_4   C0_4   G0    C0_3  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC0_5   C0_5   G0    C0_4  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC0_6   C0_6   G0    C0_5  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC0_7   C0_7   G0    C0_6  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode
XC0_8   ITRIM  G0    C0_7  VDD  sky130_fd_pr__pfet_01v8  w=9.53   l=0.8  nf=1  ad=2.764  as=2.764  pd=19.64  ps=19.64   $ unit cascode

* cascode gate switches
XN0     G0     TRIM0 VPC   VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long, to keep leakage off VPC
XP0     G0     TRIM0 VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ long, its leakage also reaches VPC
XN1     G1     TRIM1 VPC   VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XP1     G1     TRIM1 VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XN2     G2     TRIM2 VPC   VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XP2     G2     TRIM2 VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XN3     G3     TRIM3 VPC   VSS  sky130_fd_pr__nfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XP3     G3     TRIM3 VDD   VDD  sky130_fd_pr__pfet_01v8  w=0.42   l=1    nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends
