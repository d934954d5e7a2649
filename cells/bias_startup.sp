* ---------------------------------------------------------------
* bias_startup.sp   start-up and release for the core
* ---------------------------------------------------------------

.subckt bias_startup VDD VSS KICK SENSE SEED DRAIN PD PDB

* weak pull-up on N
xcn     VDD   N                 sky130_fd_pr__cap_mim_m3_1  w=10  l=10       $ 0.2 pF, lifts N during a fast ramp, before the pfets conduct
xpl1    N     VSS    PL    VDD   sky130_fd_pr__pfet_01v8  w=0.55  l=20   nf=1  ad=0.16  as=0.16  pd=1.7   ps=1.7   $ two long devices, about 0.3 uA
xpl2    PL    VSS    PU    VDD   sky130_fd_pr__pfet_01v8  w=0.55  l=20   nf=1  ad=0.16  as=0.16  pd=1.7   ps=1.7   $ the 0.42 um bin fails its model check at ss
xcut    PU    PD     VDD   VDD   sky130_fd_pr__pfet_01v8  w=1     l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cuts the pull-up in power-down, a few mV drop at 0.3 uA

* release once X rises
xnr     N     SENSE  VSS   VSS   sky130_fd_pr__nfet_01v8  w=10    l=0.5  nf=2  ad=1.45  as=1.45  pd=12.9  ps=12.9  $ sinks far more than the pull-up at X = 0.45 V

* kick the cascode gates, seed Y and drain D
xnk     KICK  N      VSS   VSS   sky130_fd_pr__nfet_01v8  w=1     l=1    nf=1  ad=0.29  as=0.29  pd=2.6   ps=2.6   $ pulls VPC and, through Rb, VPB low
xns     VDD   N      SEED  VSS   sky130_fd_pr__nfet_01v8  w=1     l=1    nf=1  ad=0.29  as=0.29  pd=2.6   ps=2.6   $ lifts Y so that M2 conducts
xnd     DRAIN N      VSS   VSS   sky130_fd_pr__nfet_01v8  w=1     l=1    nf=1  ad=0.29  as=0.29  pd=2.6   ps=2.6   $ empties the 7.2 pF on D, so the follower lets VPB fall

* power-down
xnpd    N     PD     VSS   VSS   sky130_fd_pr__nfet_01v8  w=1     l=1    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ holds N low, so kick, seed and drain stay off
xinvp   PDB   PD     VDD   VDD   sky130_fd_pr__pfet_01v8  w=1     l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ PDB for the core's pull-ups
xinvn   PDB   PD     VSS   VSS   sky130_fd_pr__nfet_01v8  w=1     l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends bias_startup
