============================
dapple-bias design notes
============================

Each entry is a failure met while building the transistor-level
macro, with its cause and its fix. The figures of a failure come from
development runs made while designing (plain ngspice decks and
``signoff sim``, on the cells of that moment, at the corner named), which are
not kept in the project. The figures after a fix come from the sign-off run
named in the datasheet, section 9.

1 Core ports left floating
==========================

The first core netlist named its ports KICK and SENSE but drew M1, M2 and R
on internal nets X and Y, so the start-up saw neither node. The core sat at
X = 0.17 V with the start-up holding VPC low. The core now exports X and Y
as ports, and the top level wires the start-up's SENSE to X, KICK to VPC and
SEED to Y.

2 Start-up never released
=========================

With a 4/1 release nfet against one 0.42/20 pfet, node N stayed at 0.8 V at
tt after start-up. KICK then kept pulling VPC and moved the output by 0.3%
over the supply range. The release nfet is now 10/0.5 and the pull-up is two
0.55/20 pfets in series (about 0.3 uA), so N ends below 25 mV at every
corner.

3 Model check fails for a 0.42 um pfet at ss
============================================

A pfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at the ss corner
(negative Pclm in its bin). The long pull-up uses W = 0.55 um.

4 Main loop had 2 degrees of margin
===================================

With 0.8 pF on Y the main loop crossed unity at 8.5 MHz with 2 degrees of
phase margin at tt (M1's gm of about 250 uS on a small node, with the pole
of X near 20 MHz). Y now carries 9.8 pF of MIM, which puts the crossover
near 2 MHz with 74 degrees.

5 Follower loop had 20 to 38 degrees of margin
==============================================

D, the level-shift follower, VPB and the pfet leg into D form a second loop
of about 90 dB DC gain. With a 2.5 uA follower the pole at VPB (pfet gates
of the core and the trim DAC) sat near 4 MHz, and capacitance on D alone
never gave more than 50 degrees. The follower sink is now half of M1 (5 uA)
and the follower 10 um wide, and D carries 7.2 pF to VDD through a 7.4 kohm
zero resistor. The loop bench breaks this loop as well as the main one.

With this loop broken, the rest of the core is unstable on its own (a
positive path from X through the follower sink, VPC and the cascodes back
into D), so its return ratio starts near -180 degrees and rises towards
-90 degrees. The closed loop is stable, with one counter-clockwise
encirclement of -1. The margin routine accepts exactly that shape and refuses
a return ratio that starts at -180 degrees and falls, which is a latch.

6 Follower body effect spoilt supply rejection
==============================================

With its body on VSS the follower passes only about 0.8 of the ripple on D
to VPB. The mirror legs then moved 73 %/V at 1 MHz at tt and 83 %/V at
85 C. The follower now sits in an isolated p-well tied to its source, which
gives 8 %/V in the legs and 2.6 %/V at the outputs at tt. The layout must
place it on a deep n-well tied to VDD.

7 Deep n-well diode stalled the transient
=========================================

The kit's pw2nd_05v5 diode, drawn from the follower's p-well to VDD, drove
the time step of a 30 us start-up transient below 1 ps (it has almost no
series resistance). Its reverse-bias capacitance, about 110 fF for 120 um2,
stands in the core's parasitic group instead.

8 Gate-line filter inside the reference loop
============================================

The first distribution took the reference device's own gate from the
filtered line. The filter then sat inside the diode loop and its pole moved
to about gm/C_f (1.2 MHz) instead of 1/(R_f C_f). The reference device now
has its gate on ITRIM, and only the output gates sit behind R_f.

9 Narrow trim legs do not scale
===============================

A pfet_01v8 below 2 um width carries 1.5 to 3.7 times the current per um of
a 10 um finger, so the 3% leg cannot be cut to width. The 12, 6 and 3% legs
are series stacks of 2, 4 and 8 devices of about 10 um each.

10 Trim pins at 0 V in DC analyses
==================================

The trim drive used a PWL source, whose value at time zero (0 V) is what an
operating point sees, so every code read as code 0. The drive now gives each
source its DC level as well.

11 No start-up without a seed into Y
====================================

With only the KICK pull-down on VPC, the macro stayed at zero current at the
ss_cold corner for both supply ramps and both temperatures (X below 0.2 mV
after 1 ms). D charges to VDD ahead of Y, and the follower then holds VPB
high enough to switch the mirror off. The start-up now also lifts Y through
an nfet gated by N, which turns M2 on and pulls D down.

12 Slow start-up from a fast ramp
=================================

With a 1 us ramp at ss_cold the outputs settled 8.2 us after VDD reached
1.62 V. The long pull-up only lifts N once VDD exceeds the pfet threshold,
so the start-up acted 0.5 us after the ramp, and M2 alone then took 1.5 us
to empty the 7.2 pF on D while the follower held VPB up. A 0.2 pF capacitor
from VDD to N now lifts N during the ramp, and a third start-up nfet (port
DRAIN) pulls D down with KICK and SEED. The worst figure fell to about 6.4 us.

13 Saturation margin below 0.1 V at ss_cold_rlow
================================================

At ss_cold_rlow (1.62 V, -20 C, code 8) the cascode into Y kept 39 mV of
Vds above Vdsat, and every pfet mirror device of the core and the trim DAC
69 to 72 mV, against the 0.1 V that the plan asks of every device. At
ff_hot_rhigh the mirror devices kept 70 to 72 mV. V(Y) = V(X) + Vgs2 stood
at 1.289 V, because M2's source sits on X (0.62 V) with its body on VSS,
and the body effect raised its threshold. Rb dropped only 0.19 V from VPB to
VPC, and that drop is nearly all the Vds a mirror device gets.

M2 is now 40/1 in four fingers, in an isolated p-well tied to X, which puts
V(Y) at 1.160 V at ss_cold_rlow. Width alone was not enough: at 160/1 with
its body on VSS, V(Y) was 1.206 V and the two devices of the leg into Y
together still fell 8 mV short. Rb is now 47 kohm (0.22 V), which moves Vds
from every cascode to its mirror device. The cost falls on the follower sink
MS, whose drain is VPC. Wider pfet mirror devices would have lowered their
Vdsat, but every trim leg would then have had to widen to keep its ratio.
M2's p-well needs a second deep n-well in the drawn core (section 16).

The table gives the least Vds - Vdsat of each block over codes 0, 8 and 15,
with the device that sets it, from ``make margins`` on the schematic before
and after the change.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Block
     - ss_cold_rlow, before
     - ss_cold_rlow, after
     - ff_hot_rhigh, before
     - ff_hot_rhigh, after
   * - Core
     - 39 mV (cascode into Y)
     - 106 mV (MS)
     - 70 mV (mirror into D)
     - 104 mV (mirror into D)
   * - Trim DAC
     - 71 mV (cascode-bias mirror)
     - 108 mV (cascode-bias mirror)
     - 71 mV (cascode-bias mirror)
     - 105 mV (cascode-bias mirror)
   * - Distribution
     - 152 mV (reference bottom)
     - 152 mV (reference bottom)
     - 107 mV (reference bottom)
     - 107 mV (reference bottom)

The least working supply stays at 1.50 V at ss_cold_rlow and 1.36 V at tt
(``signoff sim signoff/dapple_bias.toml supply --corner tt,ss_cold_rlow``).
Below 1.62 V, VPC falls with the supply and MS leaves saturation first. The
project's own row supply_headroom holds this figure to 1.52 V at every
corner.

14 Implants and lvtn of neighbouring islands too close
=====================================================

The first drawing of the start-up placed its nfet islands 0.6 um apart, so
their nsdm layers were 0.35 um apart against the 0.38 um of rule nsdm.1, and
the lvtn layers of M2's islands broke lvtn.2 in the same way. Islands of one
row are now 0.7 um apart, and lvtn reaches half that gap on each side, so the
lvtn of a row merges into one shape.

15 Metal 3 islands under the minimum area
=========================================

The via stacks from the met4 top plates down to met2 left a 0.37 um square of
met3, 0.14 um2 against the 0.24 um2 of rule m3.6 (KLayout and Magic). Every
met3 pad of a via stack is now 0.5 um square.

16 Supply shorts in the first extraction of the core
====================================================

Magic's first extraction of bias_core joined VDD, VSS, VPB and X into one
net. Two faults of placement caused it. The spine channel was placed right
of the last band drawn (the pfet rows), but the M1 row is wider, so two
spines ran over its right dummy. The deep n-well block of the follower
reached 2.6 um below its own p-well ring, into the p-tap ring of the M1 row,
so the VDD n-tap ring touched the VSS ring. The channel now starts right of
every tap ring, and the band with the deep n-well keeps 3 um more from the
band below.

When M2 moved into its own p-well on X (section 13), it got a second deep
n-well, 6.3 um from the follower's (rule dnwell.2), rather than a second
p-well inside the follower's deep n-well.

17 Well capacitance is not in the extraction
============================================

Magic extracts wiring capacitance only, so the p-well to deep n-well
junctions of M2 and the follower (estimated at 140 fF from X to VDD and 110 fF
from VPB to VDD on the schematic) are absent from the extracted core. The
estimates were ideal capacitors, which LVS refuses, so they left the
schematic with the wire estimates. The junction from VPB to VDD helps the
pfet mirror follow the supply, so the extracted core is the pessimistic case
for supply sensitivity. At tt the psrr bench gave 1.64 %/V on the schematic
with the estimates, 2.01 %/V on the schematic without them, and 2.75 %/V on
the drawn core, whose wiring adds 35 fF from VDD to X (``signoff sim
signoff/dapple_bias.toml psrr --corner tt``, with ``--schematic`` for the
first two). All three are well inside the 10 %/V of the specification.

18 Model bench fell into the zero-current state
===============================================

Run on the schematic cells at every corner, the model bench stopped at
ss_cold and at ss_cold_rlow with the core's block run in its zero-current
state (V(X) below 0.3 V), while on the drawn core it had run at every corner.
Its closed-loop core decks held the core alone, started from node sets, and
the noise deck mixed a rounded V(X) of 0.55 V with the solved values of the
other nodes. The core's own start-up is now wired to it in every closed-loop
block deck, as in the macro, which leaves only the running state, and the
noise deck starts from every node of the closed loop's solution. The bench
then ran at all five corners on both netlists (``signoff sim
signoff/dapple_bias.toml model`` with and without ``--schematic``), with
model_agreement at most 0.107% on either.

19 Output leakage still falling after power-down
================================================

The first powerdown bench averaged the output currents from 18 to 28 us after
PD rose and read 0.31 nA at tt and at ff_hot alike, a figure that did not
follow the corner and fell with time (2.7 nA over the first 8 us at ff_hot,
on the schematic). As VNB and VNC fall, their gate capacitance pulls the
inner nodes of the output pairs about 20 mV below VSS, and the cascodes
sink current until the junctions bring those nodes back. The bench now
averages from 38 to 48 us after PD, where the tail is 0.14 nA at every
corner, against the 1 nA of pd_output. The supply figure in the same window
is 0.27 to 0.80 nA and moves by about 0.25 nA between trapezoidal and gear
integration, because the 10 mV ripple drives some 60 nA peak per pF of
capacitance to VDD, so it is good to about 0.5 nA against 20 nA.

20 Supply sensitivity rose with the lower filter resistor
=========================================================

The second output pairs put eight bottom gates on VNB, about 7 to 8 pF
beside the 10 pF of C_f. Kept at 50 kohm, R_f would have set a time constant
near 0.9 us, and the gate line settles to 1% of current in about 6.6 time
constants, so the start-up and wake rows would have lost most of their
margin at ff_hot_rhigh. R_f is now 30 kohm, about 0.55 us. The filter then
passes more ripple at 1 MHz. The psrr bench, with the core and start-up
extracted, reads 2.94 to 3.30 %/V at tt and 4.23 to 4.89 %/V at
ff_hot_rhigh over codes 0, 8 and 15, against 2.08 to 2.32 and 3.02 to
3.48 %/V with R_f at 50 kohm (``signoff sim signoff/dapple_bias.toml psrr
--corner tt,ff_hot_rhigh`` on commit 6b87a89 and on a copy with the resistor
at its old length). Every figure
stays far inside 10 %/V, and the start-up keeps 5.62 us at worst.

21 Row-end dummies of the core mirror are real devices
======================================================

The first drawing of the pfet mirror in two rows ([Y D D Y] over
[D Y Y D]) put its end dummies on the row's own diffusion, and LVS found nine
pfet groups in the layout against six in the schematic. A row ends on a
leg's drain strip (AY or AD), so a dummy finger with its gate on VDD shares
that strip and is an off pfet between the leg and VDD, not a shorted device
that LVS drops. The schematic now lists the three dummy pairs (xdpy, xdpd
and xdcy), which add only picoamps of leakage and some junction
capacitance.

22 The mismatch figure moves with the device count
==================================================

After the core was redrawn, the mismatch row at tt went from 0.37% to
0.28%, although the pair (I0 - I3) is set by the distribution alone and the
core's error is common to every output. The 30 fixed seeds draw the devices
in netlist order, so any device added to an extracted cell shifts every draw
after it. One inert shorted dummy added to the old core moved the figure
from 0.366% to 0.489%. A change of about 0.1 percentage point in a 30-sample
sigma is sampling spread and is not read as a change of the matching.

23 Distribution fingers not joined in parallel
==============================================

The first extraction of the drawn distribution held 48 nfets against 30 in
the schematic. Each 20 um device has one 10 um finger in each of its two
point-symmetric rows, and each row's bottom and cascode pair had a MID node
of its own. The MID nodes of the two rows of each range are now joined by
link spines on the left of the array.

24 Folded filter resistor came out 9% high
==========================================

R_f drawn as four 7.5 um segments of res_high_po extracted to 33.7 kohm
against 30.8 kohm for the schematic's single 30 um device, because the
kit's model gives each segment its own end resistance of about 0.96 kohm.
R_f is drawn in one piece. A lone 0.35 um resistor also needed its rpm
widened to 1.28 um (rpm.1a).

25 C_f covered three of the four bands
======================================

The first drawn distribution sized C_f at 10 pF and laid it over the upper
three bands of the array, its edges on their tap rings, so the lower row of
the second-range pairs stood outside the plate. Every device then had one
finger under the plate and one outside in the second range but both under
it in the first, a systematic difference between the two ranges. C_f now
covers the whole array, 66.8 by 98.6 um and about 13.2 pF, and R_f is
shortened to 25.5 kohm (l = 24.7 um), so that the time constant with the
eight bottom gates stays near 0.56 us. At ff_hot_rhigh with the drawn
distribution, the start-up rose from 5.70 to 6.04 us, and the output noise
at tt fell to 4.15 pA/rtHz with the smaller resistor.

26 One-unit ICAS leg took the bottom devices' margin
====================================================

With the trim DAC on one unit device, the ICAS leg fell from 25% (a 10 um
device) to 24% (one 9.53 um unit). VNC fell by about 8.5 mV and the
least drain margin of the output bottom devices went to 0.098 V at
ff_hot_rhigh, code 15, under the 0.1 V of the margins record. The diode
that sets VNC is now 1.5/14.6 instead of 1.5/14, the same current density
as before, and the margin is 0.106 V.

27 Trim array too far from its well taps
========================================

The first drawn trim array failed Magic's LU.3 in 36 places, because the
pfet units of a 50 um wide array were more than 15 um from the n-well ring,
their only well tap. An n-tap strip now runs under each band's VDD rail,
contacted to the rail and joined to the ring. Its first drawing ran 0.7 um
past the ring and broke four rules at the right edge, and it now ends on
the ring.

28 Trim unit width
==================

The unit width estimated from the core's 40 um device, 40 / (4 + 1/6) =
9.6 um, gave 10.074 uA at code 8 at tt. The unit is 9.53 um, which gives
10.006 uA. A stack of n units does not carry exactly 1/n of a unit, and
differs from it by up to 3.8% of its own step, so the worst DNL of the
transistor transfer is 0.13 LSB at ss_cold_rlow (the step from code 7
to 8), against under 0.05 LSB expected in the plan.

29 CY and CD met across M2 and the follower
===========================================

The 1.6 um gap between CY, whose met3 bottom plate is VSS, and CD, whose
bottom plate DZ reaches VDD through Rz, crossed M2's fingers and the
follower's gate. The X and Y spines, the X pull-down and the pfet cascode
row with Y's drain strips lay under CD as well. The extraction of commit
3f0ed5f gave 5.06 fF from X to DZ and 9.76 fF from Y to DZ. R, M2, the
follower, the X pull-down and the M1 row now stand under CY. The cascode
row lies on CY's top edge with its tracks under CY and its fingers under a
met2 shield on VSS, and Rb and Rz moved under CD. Each spine ends at its own
runs, so X and Y stop under CY. CY, CD and the cell's 9,733 um2 are
unchanged. The extraction of commit e17a848 gives under 0.002 fF from X to
DZ and 0.26 fF from Y to DZ, from the edge of CY's top plate facing DZ
across the gap. X to D fell from 5.73 to 4.33 fF and Y to D from 8.61 to
5.96 fF, while X to VDD went from 32.46 to 32.20 fF and Y to VDD from 2.26
to 2.36 fF. The couplings come from ``signoff run signoff/bias_core.toml
--only lvs,pex`` on both commits.

The supply sensitivity at 1 MHz rose from 3.82, 3.94 and 5.12 %/V to 4.02,
4.15 and 5.26 %/V at tt, ff_hot and ff_hot_rhigh (``signoff sim
signoff/dapple_bias.toml psrr`` on both commits). The old couplings were
put back into the new extraction one group at a time: the two DZ couplings
alone raise the figure at tt by 0.04 %/V, and all the moved couplings
together lower it by 0.13 %/V, so the rise comes from the rewired gate
lines of VPB and VPC and not from the shield.

30 Wide met2 shield too close to the via pads
=============================================

The first met2 shield over the cascode row kept 0.14 um from the VDD via
pads below it and failed m2.3ab in KLayout and met2.3b in Magic, because
met2 wider than 3 um needs 0.28 um. The shield keeps 0.3 um.

31 Plate tab drawn over another net's run
=========================================

LVS of the rearranged core found VPC shorted to DZ. With the spines now to
the right of CD's tab, the free-track search was given its span in reverse
order and saw no overlap, so DZ's tab run was drawn on VPC's run. The span
is sorted before the search.

32 Start-up MIM under CY once placed in the core
================================================

The start-up's devices are to stand in the free window under CY when the
top cell places them (61.2 by 26.3 um, 1,614 um2, from x 0.9 to 62.1 and
y 39.5 to 65.8 um in the core). At its old place beside the devices the
start-up's MIM would then have fallen on CY. It now sits 31.7 um above the
devices, so that with the start-up cell at (1.0, 42.0) in the core it lands
beside CD's lower right corner. A first placement kept 1.36 um from CD's
capm, which KLayout passes at 1.2 um but which left 0.02 um over Magic's
1.34 um, so the MIM moved 0.2 um further out. Placed so, the core and the
start-up take 73.98 by 132.10 um (9,773 um2), and a trial assembly of the
two cells with no top-level routes was clean in KLayout's deck and Magic's
full DRC. The start-up's own cell now spans 3,063 um2, mostly empty, because
of the MIM's new place. The window and the area were read from the GDS of
commit e17a848, and the trial assembly was a scratch script on that commit,
run through KLayout's deck and Magic's DRC and not kept.

33 Supply sweep settled off by more than its figure
===================================================

After the core was rearranged, supply_change read 0.280% at ss_cold and
code 15 against 0.008% before. One point of the DC sweep (1.82 V) settled
0.5 mV off on VPB, inside ngspice's default relative tolerance of 1e-3,
and the new device order of the extraction took the solver down another
path. The supply bench now runs at a relative tolerance of 1e-5, where a
scratch copy of the deck gave 0.0020% at that corner and code on both
commits 3f0ed5f and e17a848. ``signoff sim signoff/dapple_bias.toml supply
--corner ss_cold,tt`` on commit a957597 gives at most 0.011% over both
corners and the three codes.

34 Second range off the reference's centroid
============================================

The second-range rows stood below both first-range rows, so their bottoms
centred 48.9 um and their cascodes 49.7 um below the reference branch, and
each output's centroid with RANGE high lay 24.5 um from the reference's.
Every bottom finger now stands on an island of its own with its cascode
over its MID strip, and the second range's two rows sit one above and one
below the first range's, each row B the row A turned about the reference
finger. ``make centroids`` on commit 110a18a puts every output of both
ranges, bottoms and cascodes, on the reference branch within 1 nm in x and
y. The cell grew from 9,386 to 10,376 um2 for the single-finger islands
and the output tracks.

35 Output 3 routed over VNC
===========================

Output 3's track crossed the cascode gate line, so the extraction of
commit 3f0ed5f gave IOUT3 11.61 fF to ICAS against 1.57 to 1.68 fF for the
other outputs, and neighbouring outputs 17.1 to 18.8 fF to each other.
Each output now leaves the array on its own track across the cascode row,
between two VSS tracks, to an outlet on the left between VSS lines, while
ICAS, VNB and the MID nets leave to the right. The extraction of commit
110a18a gives each output 1.22 to 1.27 fF to ICAS, 0.38 to 0.42 fF to
VNB, 0.22 to 0.23 fF to ITRIM and 0.50 to 0.52 fF to each other output
(``signoff run signoff/bias_distribution.toml --only lvs,pex``). The
ripple sweep at code 8 (``signoff sim benches/datasheet.toml psrr_sweep``
on commits 3f0ed5f and cb41965, both with the core as it was before its
repair) gave the four outputs 9.11, 6.67, 9.10 and 16.71 %/V at 300 MHz
at tt before and 6.77, 6.67, 7.24 and 7.92 %/V after, and the worst
output at 100 MHz fell from 7.02 to 3.39 %/V over the corners.

36 Second cascode gate beside RANGEB
====================================

In the first redrawn distribution, output 3's second cascode gate VC3 ran
beside the RANGEB spine for the height of the cell and coupled 10.3 fF to
it. With RANGE low, RANGEB follows VDD and carries the supply ripple. The
range selects' spines now lie beside PD, which is held low, and VC3 sees
0.8 fF of RANGEB (``signoff run signoff/bias_distribution.toml --only
lvs,pex`` on the commits before and after, 8174f2f and cb41965). Output 3
then fell from 8.49 to 7.92 %/V at 300 MHz at tt (``signoff sim
benches/datasheet.toml psrr_sweep --corner tt`` on the same commits). A trial with ICAS beside RANGEB raised every output by about 1 %/V
there, so ICAS is kept away from every net that carries the ripple.

37 C_f carried over the outlets slowed the start-up
===================================================

The first redrawn C_f ran on over the output outlets and the MID links and
grew to 15.6 pF. With R_f shortened to hold the time constant, the
start-up still settled 0.5 us later, 6.52 against 6.01 us at ff_hot_rhigh
and 85 C, and pd_wake read 8.11 against 7.58 us (``signoff run
signoff/dapple_bias.toml`` on commit e044535). C_f covers the array alone again at 13.1 pF
(67.26 by 97.14 um) with R_f at l = 24.7 um, and its plates are carried on
over the outlets and links as met3 and met4 without capm.

38 Layout faults that no longer applied
=======================================

The layout was split into one file a cell beside a file of drawing parts,
and every planted layout fault was a patch of the single script. Each patch
was rewritten against the file of its cell before any cell was changed, and
again after each change of that file, and every fault was caught as before.
The short output bottom fault had added a function and re-islanded output
3. With every bottom finger on an island of its own it is now one value in
the island table and one in the schematic.

39 Centroid extraction joined nets through the plates
=====================================================

The first extraction of the core for the centroid measurement joined Y to
VSS and D to DZ, because it took every via3 as a contact from met3 to
met4, including those inside capm that join a MIM's top plate to its met4.
It also joined each resistor's two heads through the poly under POLYRES.
The measurement now joins met3 to met4 only through via3 outside capm and
cuts the resistor bodies out of the conducting poly, and it extracts X, Y,
D, DZ and VSS as separate nets.

40 Two-cut via pads against close tracks
========================================

The first two-cut vias stood one cut above the other on every spine. In
bias_trim and bias_startup a few met2 runs lie only 0.55 to 0.61 um from
the next, where the 0.64 um tall pad came within 0.13 um of its
neighbour (m2.2 in KLayout, met2.2 in Magic, at (55.9, 50.0) in bias_trim
and (51.35, 17.97) in bias_startup, ``signoff run
signoff/bias_trim.toml --only drc,lvs`` and the same for bias_core on the
split layout). Where the spines stand 0.8 um apart the pair now lies
across the spine, and the trim's VDD rail takes its pair along the rail.
In the redrawn distribution a VSS strap moved 1.0 um above the diffusion
put its pair 0.06 um from the C_f plate tab's via (met2.2 at (81.72,
21.1)), and the strap went back to mid-row.

41 Filter resistor head on the power-down strip
===============================================

While C_f was larger, R_f was shortened to 22.2 um, which put its VNB head
0.095 um from the power-down nfet's VNB strip, and the two vias on the VNB
track overlapped (via.1a_b in KLayout at (32.27, 5.2)). R_f is back at
24.7 um with C_f at 13.1 pF.

42 MID nets coupled unequally to ICAS
=====================================

In the first redrawn distribution the MID tracks ran along the bottom of
each bottom row, 3 um above the band below's ICAS run, so MID0 coupled
2.07 fF to ICAS against 1.25 fF for the others, and MIDREF's track among
the outputs' MID tracks gave MID2 8.17 fF to MIDREF. The MID tracks now run
above the VSS strap with MIDREF a lane apart, and every island has one
strip orientation. The extraction of commit 373b9e6 gives 1.18 to 1.25 fF
from each MID net to ICAS and at most 1.84 fF to MIDREF.

43 A distribution trial that failed LVS
=======================================

One intermediate arrangement, with C_f's edge just outside the array and
the MID links outside C_f, failed LVS. Its cause was not found, and the
arrangement was dropped for the one with the plates carried on over the
outlets and links, which matches.

44 Saturation margin at ff_hot and on the extracted core
========================================================

``make margins`` ran only ss_cold_rlow and ff_hot_rhigh on the schematic.
At ff_hot the schematic gave 95.4 mV for the core's mirror device into D
and 96.5 mV for the trim DAC's ICAS unit. The margins now come from the
extracted blocks at all five corners, read by their nets from ngspice's
device table. Before any cell changed (commit 3abc02d, with the cells of
f681d9a) they gave 100.5 mV for the mirror at ff_hot, 101.7 mV for the ICAS
unit, and 98.1 mV for MS at ss_cold_rlow. The extracted Rb, four 25 um
segments with their heads, drops 232.9 mV against 225.4 mV on the
schematic, so VPC sits 7.7 mV lower.

Every pfet mirror device runs at a Vds of |Vgs| of the mirror, less |Vgs|
of its cascode, plus the drop across Rb, about 0.23 V at every corner,
while its Vdsat grows to 0.133 V at ff_hot. The drop across Rb moves
margin between the mirror (short at ff_hot) and MS, whose drain is VPC
(short at ss_cold_rlow), so Rb alone cannot serve both. The pfet cascodes
of the core and of every trim unit are now 0.8 um long instead of 1 um.
Their lower |Vgs| gives each mirror device about 22 mV more at every corner,
taken from the cascodes, whose least margin is 0.124 V (the core's cascode
into Y at ss_cold_rlow). Rb is 94.8 um (four 23.7 um segments) instead of
100 um, which gives MS 11 mV back. The unit width did not change, and code
8 still gives 10.007 uA at tt (``make signoff JOBS=8`` on commit 5b1a6ab).
The shorter cascodes changed the context lines of the trim DAC's fixed-leg
fault patch, which then no longer applied, and moved two mirror fault
patches by a line. All three were regenerated against the changed files
before that run, which caught every fault.

The table gives the least Vds - Vdsat of each block over codes 0, 8 and 15
and the five corners, with the device that sets it, from ``make margins``
before (commit 3abc02d) and after (commit 5b1a6ab) the change.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Before
     - After
   * - bias_core
     - 98.1 mV, MS at ss_cold_rlow (mirror into D 100.5 mV at ff_hot)
     - 108.9 mV, MS at ss_cold_rlow (mirror into D 114.2 mV at ff_hot)
   * - bias_trim
     - 101.7 mV, ICAS unit at ff_hot
     - 115.9 mV, ICAS unit at ff_hot
   * - bias_distribution
     - 106.2 mV, reference bottom at ff_hot_rhigh, code 15
     - 106.2 mV, reference bottom at ff_hot_rhigh, code 15

45 A dead core that voided its runs
===================================

The settling measure first failed a dead output by exiting with an error.
With the start-up's kick, seed and drain gated by VSS, every core_startup
run then gave no value, and the sign-off counted that as a run that could
not be judged rather than as a failing row, so the planted fault was not
caught (``signoff run signoff/bias_core.toml -j 3`` on commit cf38635). A
dead output is now given the whole span of its run after t0, a lower bound
of its settle time, and the measure fails if that span is under 20 us,
twice the 10 us limit of every settle row. Under the fault every output
reads 50 to 232 us at every corner, and core_startup fails (``make signoff
JOBS=8`` on commit 5b1a6ab).

46 Supply sweep points left by a transient fallback
===================================================

After the cascodes were shortened, supply_change read 0.23 % at ss_cold
and code 8, against 0.016 % before (``signoff run signoff/dapple_bias.toml
--only spec -j 3`` on commit bd16e08). Two points of the DC sweep, at 1.56 and
1.71 V, had failed their Newton iterations from the point before, and
ngspice went through gmin and source stepping to a transient operating
point, which left the outputs 0.1 and 0.2 % off the curve. The same deck,
run by hand in its run folder without the sign-off's start-up file, gave
0.011 %, and so did the deck with the start-up file and itl2 = 500. The sweep now allows 500 iterations a point (itl2), and every
point converges from the one before: 0.011 % there and 0.019 % at worst
(ff_hot, code 8, commit 5b1a6ab).
