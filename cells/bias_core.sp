* ---------------------------------------------------------------
* bias_core.sp   threshold-referenced self-biased current core
* ---------------------------------------------------------------

.subckt bias_core VDD VSS VPB VPC X Y D PD PDB

* reference pair
* M2 sits in an isolated p-well tied to X. With its body on VSS its
* threshold rises by about 0.1 V at 0.62 V of source bias, and the
* cascode into Y kept only 39 mV above Vdsat at ss, -20 C, 1.62 V.
xm1     Y     X     VSS   VSS   sky130_fd_pr__nfet_01v8      w=80  l=2  nf=8  ad=11.6  as=11.6  pd=92.6  ps=92.6  $ wide, a few kT/q above Vth at 10 uA
xm2     D     Y     X     X     sky130_fd_pr__nfet_01v8_lvt  w=40  l=1  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3  $ lvt, wide and body on X keep Y low for the pfet leg at 1.62 V

* R = Vgs1 / 10 uA, eight segments for a common-centroid row
xr1     X     R1    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9  $ 7.2 kohm each, 57.5 kohm in all
xr2     R1    R2    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xr3     R2    R3    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xr4     R3    R4    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xr5     R4    R5    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xr6     R5    R6    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xr7     R6    R7    VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9
xr8     R7    VSS   VSS         sky130_fd_pr__res_high_po    w=1.41  l=28.9

* pfet legs into Y and D
xpy     AY    VPB   VDD   VDD   sky130_fd_pr__pfet_01v8      w=40  l=2  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3  $ unit mirror device, 10 uA
xcy     Y     VPC   AY    VDD   sky130_fd_pr__pfet_01v8      w=40  l=0.8  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3  $ unit cascode, 0.8 um so the mirror keeps 0.1 V at ff_hot
xpd     AD    VPB   VDD   VDD   sky130_fd_pr__pfet_01v8      w=40  l=2  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3  $ unit mirror device, 10 uA
xcd     D     VPC   AD    VDD   sky130_fd_pr__pfet_01v8      w=40  l=0.8  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3  $ unit cascode

* row-end dummies
* The pfet rows end in a dummy finger on each side, its gate on VDD and its
* inner strip shared with the leg's end finger, so each is an off device
* on AY or AD and is listed here for LVS.
xdpy    AY    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8      w=20  l=2  nf=2  ad=2.9   as=5.8   pd=20.6  ps=41.2  $ upper mirror row, Y D D Y
xdpd    AD    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8      w=20  l=2  nf=2  ad=2.9   as=5.8   pd=20.6  ps=41.2  $ lower mirror row, D Y Y D
xdcy    AY    VDD   VDD   VDD   sky130_fd_pr__pfet_01v8      w=20  l=0.8  nf=2  ad=2.9   as=5.8   pd=20.6  ps=41.2  $ cascode row, Y Y D D D D Y Y

* level shift from D to the mirror gates
* The follower sits in an isolated p-well tied to its source. With its body
* on VSS it passes only 0.8 of the supply ripple on D to VPB, which gave
* 73 %/V at 1 MHz in the mirror legs.
xmf     VDD   D     VPB   VPB   sky130_fd_pr__nfet_01v8_lvt  w=10  l=1  nf=1  ad=2.9   as=2.9   pd=25.8  ps=25.8  $ wide for gm, VPB pole above the D loop crossover
xrb     VPB   VPC   VSS         sky130_fd_pr__res_high_po    w=0.69  l=94.8  $ 45 kohm, VPC 0.22 V below VPB at 5 uA, MS and the mirror each 0.1 V above Vdsat
xms     VPC   X     VSS   VSS   sky130_fd_pr__nfet_01v8      w=40  l=2  nf=4  ad=5.8   as=5.8   pd=46.3  ps=46.3  $ half of M1, 5 uA that tracks I

* loop compensation
xcy1    Y     VSS               sky130_fd_pr__cap_mim_m3_1   w=70  l=70      $ 9.8 pF, main loop crossover near 2 MHz
xcd1    D     DZ                sky130_fd_pr__cap_mim_m3_1   w=60  l=60      $ 7.2 pF, dominant pole of the D loop
xrz     DZ    VDD   VSS         sky130_fd_pr__res_high_po    w=1.41  l=30    $ 7.4 kohm zero, D loop margin 80 deg

* power-down
* The X pull-down sits on the reference node, so it is long and narrow: off,
* it leaks picoamps into R at ff, 85 C.
xpx     X     PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=1   l=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ M1 and MS off
xpb     VPB   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8      w=1   l=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror gates and every trim leg off
xpc     VPC   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8      w=1   l=1  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cascode gates off, against no pull-down

.ends bias_core
