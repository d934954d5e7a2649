* ---------------------------------------------------------------
* bias_distribution.sp   cascoded, filtered 10 uA sink outputs
* ---------------------------------------------------------------

.subckt bias_distribution VDD VSS ITRIM ICAS PD RANGE IOUT0 IOUT1 IOUT2 IOUT3

* reference branch
xref_cascode  ITRIM   ICAS   MIDREF  VSS  sky130_fd_pr__nfet_01v8  w=20  l=1   nf=2  ad=5.8  as=5.8  pd=41.16  ps=41.16  $ copy of output cascode
xref_bottom   MIDREF  ITRIM  VSS     VSS  sky130_fd_pr__nfet_01v8  w=20  l=8   nf=2  ad=5.8  as=5.8  pd=41.16  ps=41.16  $ copy of output bottom

* gate line filter
* The reference device keeps its own gate on ITRIM and only the output gates
* sit behind R_f. Inside the diode loop the filter would act near gm/C_f
* (about 1.2 MHz) instead of at 1/(R_f C_f).
xr_filter     ITRIM   VNB    VSS          sky130_fd_pr__res_high_po    w=0.35    l=24.7    $ 25.5 kohm, tau 0.56 us with C_f and the eight bottom gates
xc_filter     VNB     VSS                 sky130_fd_pr__cap_mim_m3_1   w=67.26   l=97.14   $ 13.1 pF over the whole array, the bottom gates bring VNB to about 22 pF

* cascode gate bias
* ICAS is the cascode gate line (VNC) itself. The diode leaves at least
* 106 mV of drain margin on each bottom device (ff_hot_rhigh, code 15).
xcas_diode    ICAS    ICAS   VSS     VSS  sky130_fd_pr__nfet_01v8  w=1.5  l=14.6  ad=0.435  as=0.435  pd=3.58  ps=3.58  $ about 1.0 V at 2.4 uA, one trim unit
xc_cascode    ICAS    VSS                 sky130_fd_pr__cap_mim_m3_1   w=66.26   l=14.95   $ 2 pF, holds VNC against load steps

* power-down
xpd_bottom    VNB     PD     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ empties C_f in about 0.1 us
xpd_cascode   ICAS    PD     VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small, the ICAS leg is off in power-down

* range select
xrange_p      RANGEB  RANGE  VDD     VDD  sky130_fd_pr__pfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small, RANGE is static
xrange_n      RANGEB  RANGE  VSS     VSS  sky130_fd_pr__nfet_01v8  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58  $ small, RANGE is static

* Each output is two identical pairs. The second pair's cascode gate is
* switched between VNC and VSS, while its bottom gate stays on VNB, so the
* filter sees the same gates in both ranges.

* output 0
xcascode0     IOUT0   ICAS    MID0    VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ low Vdsat for 0.4 V compliance
xbottom0      MID0    VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ 160 um2, gm/I 10.6 for matching and 1/f
xcascode0r    IOUT0   VC0     MID0R   VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ second range, a copy of the pair above
xbottom0r     MID0R   VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ same as the first bottom, matched in its own rows
xpass0n       VC0     RANGE   ICAS    VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ carries no current, only charges the second cascode gates
xpass0p       VC0     RANGEB  ICAS    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ lvt, on at VNC near 1.05 V at ss, -20 C
xoff0         VC0     RANGEB  VSS     VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ second pair off in the low range

* output 1
xcascode1     IOUT1   ICAS    MID1    VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ low Vdsat for 0.4 V compliance
xbottom1      MID1    VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ 160 um2, gm/I 10.6 for matching and 1/f
xcascode1r    IOUT1   VC1     MID1R   VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ second range, a copy of the pair above
xbottom1r     MID1R   VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ same as the first bottom, matched in its own rows
xpass1n       VC1     RANGE   ICAS    VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ carries no current, only charges the second cascode gates
xpass1p       VC1     RANGEB  ICAS    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ lvt, on at VNC near 1.05 V at ss, -20 C
xoff1         VC1     RANGEB  VSS     VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ second pair off in the low range

* output 2
xcascode2     IOUT2   ICAS    MID2    VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ low Vdsat for 0.4 V compliance
xbottom2      MID2    VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ 160 um2, gm/I 10.6 for matching and 1/f
xcascode2r    IOUT2   VC2     MID2R   VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ second range, a copy of the pair above
xbottom2r     MID2R   VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ same as the first bottom, matched in its own rows
xpass2n       VC2     RANGE   ICAS    VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ carries no current, only charges the second cascode gates
xpass2p       VC2     RANGEB  ICAS    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ lvt, on at VNC near 1.05 V at ss, -20 C
xoff2         VC2     RANGEB  VSS     VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ second pair off in the low range

* output 3
xcascode3     IOUT3   ICAS    MID3    VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ low Vdsat for 0.4 V compliance
xbottom3      MID3    VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ 160 um2, gm/I 10.6 for matching and 1/f
xcascode3r    IOUT3   VC3     MID3R   VSS  sky130_fd_pr__nfet_01v8      w=20  l=1    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ second range, a copy of the pair above
xbottom3r     MID3R   VNB     VSS     VSS  sky130_fd_pr__nfet_01v8      w=20  l=8    nf=2  ad=5.8   as=5.8   pd=41.16  ps=41.16  $ same as the first bottom, matched in its own rows
xpass3n       VC3     RANGE   ICAS    VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ carries no current, only charges the second cascode gates
xpass3p       VC3     RANGEB  ICAS    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ lvt, on at VNC near 1.05 V at ss, -20 C
xoff3         VC3     RANGEB  VSS     VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ second pair off in the low range

.ends bias_distribution
