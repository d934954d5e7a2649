* ---------------------------------------------------------------
* vco_ring.sp   five-stage current-starved ring VCO load
* ---------------------------------------------------------------
.subckt vco_ring VDD VSS IBIAS OUT load=1

* input diode and nfet bias leg
Xdiode    IBIAS  IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w={16*load}  l=8  ad={4.64*load}  as={4.64*load}  pd={32*load+0.58}  ps={32*load+0.58}   $ IBIAS 0.52 V at ss_cold_rlow 14 uA, 1.23 V at ff_hot_rhigh 7.6 uA, load=2 for the 20 uA range
Xpleg     nbias  IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w={16*load}  l=8  ad={4.64*load}  as={4.64*load}  pd={32*load+0.58}  ps={32*load+0.58}   $ 1:1 copy of the diode
Xndiode   nbias  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w={8*load}   l=2  ad={2.32*load}  as={2.32*load}  pd={16*load+0.58}  ps={16*load+0.58}   $ 0.69 V at 10 uA, so the feet need little headroom

* stage 1
Xptop1    top1   IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w={16*load}  l=8  ad={4.64*load}  as={4.64*load}  pd={32*load+0.58}  ps={32*load+0.58}   $ 1:1 with the diode
Xpinv1    ring2  ring1  top1   VDD  sky130_fd_pr__pfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58    $ gate area sets the load, 33 MHz at 10 uA
Xninv1    ring2  ring1  foot1  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnfoot1   foot1  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w={8*load}   l=2  ad={2.32*load}  as={2.32*load}  pd={16*load+0.58}  ps={16*load+0.58}   $ 1:1 with the nfet diode

* stage 2
Xptop2    top2   IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w={16*load}  l=8  ad={4.64*load}  as={4.64*load}  pd={32*load+0.58}  ps={32*load+0.58}
Xpinv2    ring3  ring2  top2   VDD  sky130_fd_pr__pfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
Xninv2    ring3  ring2  foot2  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnfoot2   foot2  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w={8*load}   l=2  ad={2.32*load}  as={2.32*load}  pd={16*load+0.58}  ps={16*load+0.58}

* stage 3
Xptop3    top3   IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w={16*load}  l=8  ad={4.64*load}  as={4.64*load}  pd={32*load+0.58}  ps={32*load+0.58}
Xpinv3    ring4  ring3  top3   VDD  sky130_fd_pr__pfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
Xninv3    ring4  ring3  foot3  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnfoot3   foot3  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w={8*load}   l=2  ad={2.32*load}  as={2.32*load}  pd={16*load+0.58}  ps={16*load+0.58}

* stage 4
Xptop4    top4   IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w={16*load}  l=8  ad={4.64*load}  as={4.64*load}  pd={32*load+0.58}  ps={32*load+0.58}
Xpinv4    ring5  ring4  top4   VDD  sky130_fd_pr__pfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
Xninv4    ring5  ring4  foot4  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnfoot4   foot4  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w={8*load}   l=2  ad={2.32*load}  as={2.32*load}  pd={16*load+0.58}  ps={16*load+0.58}

* stage 5
Xptop5    top5   IBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w={16*load}  l=8  ad={4.64*load}  as={4.64*load}  pd={32*load+0.58}  ps={32*load+0.58}
Xpinv5    ring1  ring5  top5   VDD  sky130_fd_pr__pfet_01v8     w=4    l=1     ad=1.16  as=1.16  pd=8.58   ps=8.58
Xninv5    ring1  ring5  foot5  VSS  sky130_fd_pr__nfet_01v8     w=2    l=1     ad=0.58  as=0.58  pd=4.58   ps=4.58
Xnfoot5   foot5  nbias  VSS    VSS  sky130_fd_pr__nfet_01v8     w={8*load}   l=2  ad={2.32*load}  as={2.32*load}  pd={16*load+0.58}  ps={16*load+0.58}

* output buffer
Xpbuf     OUT    ring1  VDD    VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ small, so ring1 is loaded lightly
Xnbuf     OUT    ring1  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58

* wire capacitance
cw_VDD    VDD    VSS    20f
cw_IBIAS  IBIAS  VSS    12f
cw_OUT    OUT    VSS    2f
cw_nbias  nbias  VSS    12f
cw_ring1  ring1  VSS    3f
cw_ring2  ring2  VSS    2f
cw_ring3  ring3  VSS    2f
cw_ring4  ring4  VSS    2f
cw_ring5  ring5  VSS    2f
cw_top1   top1   VSS    2f
cw_top2   top2   VSS    2f
cw_top3   top3   VSS    2f
cw_top4   top4   VSS    2f
cw_top5   top5   VSS    2f
cw_foot1  foot1  VSS    2f
cw_foot2  foot2  VSS    2f
cw_foot3  foot3  VSS    2f
cw_foot4  foot4  VSS    2f
cw_foot5  foot5  VSS    2f
.ends vco_ring
