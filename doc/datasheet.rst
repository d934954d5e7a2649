=======================
dapple-bias datasheet
=======================

1 Description
=============

dapple-bias is a bias current reference and distribution macro on SKY130
for the ring-oscillator VCOs of a frequency synthesizer. It sinks four 10 uA
currents from one 1.62 to 1.98 V supply, over -20 to 85 C, and holds them
against supply ripple from nearby logic.

The reference is a threshold-referenced self-biased core. A feedback loop
forces the reference current I through a res_high_po resistor R (57.5 kohm)
until I R equals the gate-source voltage of M1, a wide nfet_01v8 running a
few kT/q above threshold, so I is close to Vth/R. A 4-bit trim DAC copies I
from the core's cascoded pfet mirror, scaled by 0.76 + 0.03 code, into four
wide-swing cascoded nfet mirrors. The output gate line is filtered by
50 kohm and 10 pF. A start-up circuit kicks the core out of its zero-current
state and then releases, leaving picoamperes behind.

2 Pins
======

The macro has no enable and no power-down. Its pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - the only supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - TRIM0..TRIM3
     - input
     - VSS or VDD
     - static trim code, TRIM3 the most significant bit
   * - IOUT0..IOUT3
     - output
     - 0.4 V to VDD
     - sink currents, 10 uA after trim

3 Operation
===========

3.1 Core
--------

M1 (80/2) carries the current of the pfet leg into Y. The follower M2, an
nfet_01v8_lvt of 40/1 in an isolated p-well tied to X, sets X = Y - Vgs2 and
drives R, and its drain D takes the current of a second pfet leg. Both pfet
legs are unit legs, a 40/2 mirror device under a 40/1 cascode. Their gates
VPB and VPC are set from D by an nfet follower, which sits in an isolated
p-well tied to its source, and a 47 kohm resistor Rb that carries a copy of
half of M1's current. D therefore sits about 0.55 V above VPB, which leaves
M2 room to run at 1.62 V with the high pfet_01v8 threshold.

The core has two feedback loops. The main loop (Y, M2, X, M1) is
compensated by 9.8 pF on Y and crosses unity near 1.9 MHz. The follower loop
(D, follower, VPB, the pfet leg into D) is compensated by 7.2 pF from D to
VDD in series with 7.4 kohm, and crosses unity near 2.6 MHz.

3.2 Trim DAC
------------

The output current is I_OUT = I (0.76 + 0.03 code), with
code = 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0. Code 8 is nominal, code 0 gives
-24% and code 15 gives +21%. The fixed 76% leg and the 24% leg are single
devices, and the 12, 6 and 3% legs are series stacks of 2, 4 and 8 devices,
because a narrow pfet_01v8 does not scale with width. Each switched leg is
turned on and off at its cascode gate, which goes to VPC through an nfet or
to VDD through a pfet, so no switch carries leg current. An untrimmed 25%
leg (ICAS) biases the output cascodes.

The transfer at the typical corner and 27 C is listed below, from the trim
bench of the run named in section 8.

.. list-table::
   :header-rows: 1

   * - Code
     - 0
     - 4
     - 7
     - 8
     - 9
     - 12
     - 15
   * - IOUT (uA)
     - 7.632
     - 8.835
     - 9.737
     - 10.042
     - 10.342
     - 11.245
     - 12.147

.. image:: plots/trim_transfer.png

3.3 Distribution
----------------

The reference branch is a wide-swing cascode diode: ITRIM enters the drain
of a 20/1 cascode above a 20/8 bottom device whose gate is on ITRIM. The
output bottom devices (20/8, 160 um2 each, for matching and flicker noise)
take their gate from ITRIM through R_f = 50 kohm, with C_f = 10 pF to VSS,
a pole at 320 kHz. The cascode gate line is set by ICAS in a 1.5/14 diode and
carries 2 pF.

3.4 Start-up
------------

A pull-up of two long pfets and a 0.2 pF capacitor from VDD raise node N at
power-up. While N is high, three nfets pull VPC (and through Rb, VPB) low,
lift Y, and pull D low. Once X rises, a 10/0.5 nfet on X pulls N to VSS, and
the three devices are off. The zero-current state is therefore not a DC
solution of the macro.

.. image:: plots/startup.png

4 Electrical characteristics
============================

The rows of the specification are given below with each output held at
0.9 V, at code 8 unless stated. The typical column is the tt corner (1.8 V,
27 C). The worst column is the worst over the five corners, where the
corners are tt, ss_cold (ss, 1.62 V, -20 C, passives high), ff_hot (ff,
1.98 V, 85 C, passives low), ss_cold_rlow and ff_hot_rhigh (passives
crossed). The core and start-up are simulated as extracted from their
layout, with the wiring capacitance that Magic finds, and the trim DAC and
distribution from their schematics. The source column says whether a figure
comes from the transistors with the extracted core or from the error model.

.. list-table::
   :header-rows: 1
   :widths: 30 17 11 11 19 12

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Worst at
     - Source
   * - Output current after trim, 27 C
     - 9.5 to 10.5 uA
     - 10.04
     - 10.17
     - ss_cold_rlow
     - extracted core
   * - Output current at code 8, 27 C, driving a VCO
     - 7.85 to 13.8 uA
     - 10.04
     - 8.37
     - ff_hot_rhigh (12.41 at ss_cold_rlow)
     - extracted core
   * - Output change over 1.62 to 1.98 V, codes 0, 8, 15
     - at most 2 %
     - 0.013
     - 0.017
     - ff_hot
     - extracted core
   * - Supply sensitivity at 1 MHz
     - at most 10 %/V
     - 2.75
     - 3.96
     - ff_hot_rhigh
     - extracted core
   * - Start-up, 1 us and 1 ms ramps, -20 and 85 C
     - at most 10 us
     - 4.94
     - 6.43
     - ff_hot_rhigh, 1 us, 85 C
     - extracted core
   * - Output noise at 100 kHz (.noise estimate)
     - at most 10 pA/rtHz
     - 4.54
     - 5.17
     - ss_cold_rlow
     - extracted core
   * - Output pair mismatch sigma, before trim
     - at most 1.5 %
     - 0.40
     - 0.40
     - tt, 30 seeds
     - extracted core
   * - Quiescent current, codes 0 and 15
     - at most 60 uA
     - 35.2 and 39.7
     - 39.7
     - tt only
     - extracted core
   * - Output change from 0.4 V to VDD
     - at most 2 %
     - 0.048
     - 0.118
     - ff_hot
     - extracted core
   * - Core phase margin, both loops
     - at least 45 deg
     - 74.7 and 77.4
     - 68.8
     - ff_hot, follower loop
     - extracted core
   * - Least working supply, codes 0, 8 and 15 (own row)
     - at most 1.52 V
     - 1.36
     - 1.50
     - ss_cold_rlow
     - extracted core
   * - Model against transistors, worst output
     - at most 2 %
     - 0.032
     - 0.107
     - ff_hot
     - model and extracted core
   * - Model's output current after its own trim search (own row)
     - 9.5 to 10.5 uA
     - 10.04
     - 9.90 and 10.17
     - ss_cold and ss_cold_rlow
     - model
   * - VCO pushing against a divider bias (stretch)
     - at most 0.5
     - 0.010
     - 0.058
     - ss_cold_rlow
     - extracted core

4.1 Trim code change while running
----------------------------------

The trim word is static by the specification. When it is changed while the
macro runs, the charge of the switched cascode gates lands on VPC, a core
node, and the outputs fall before they move to the new current. The figures
below are for the two steps in which every bit toggles, with each pin
driven through 1 kohm with a 1 ns edge and each output held at 0.9 V. The
dip is measured below the lower of the starting and final currents, and the
settling time runs from the trim edge until each output stays within 1% of
its final current. The four outputs move alike. The dip is deepest about
0.1 us after the edge. From 0 to 15 the outputs then rise to their final
current without overshoot. From 8 to 7 they swing back to 2.3% above it at
tt (2.2% at ff_hot) at about 0.45 us, still below the starting current, and
settle without ringing.

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 16 12 12 14

   * - Step
     - Corner
     - Start (uA)
     - Final (uA)
     - Dip (%)
     - Settling (us)
     - Dip of X (%)
   * - 0 to 15
     - tt
     - 7.632
     - 12.147
     - 6.79
     - 2.70
     - 5.12
   * - 0 to 15
     - ff_hot
     - 7.685
     - 12.270
     - 4.27
     - 2.41
     - 4.82
   * - 8 to 7
     - tt
     - 10.042
     - 9.737
     - 6.92
     - 0.75
     - 4.67
   * - 8 to 7
     - ff_hot
     - 10.116
     - 9.839
     - 5.47
     - 0.65
     - 4.40

These figures come from ``make datasheet-runs`` (``signoff sim
benches/datasheet.toml code_step --corner tt,ff_hot -j 2``) of 2026-12-25 on
commit 201f4f3, with PD and RANGE low and the core and start-up simulated
from their drawn layout. They are recorded for this datasheet and are not
rows of the sign-off. The settling from 0 to 15 is 0.2 to 0.3 us shorter than
in the run recorded on commit 253335e (3.02 us at tt, 2.60 us at ff_hot),
before the power-down and second-range devices.

4.2 Supply sensitivity against frequency
----------------------------------------

The specification bounds the supply sensitivity at 1 MHz. Over 1 kHz to
300 MHz it peaks near the crossover of the core's main loop, between 1.2
and 3.0 MHz, and stays below 5.3 %/V at every corner. It falls to a notch
between 40 and 67 MHz and rises again to 2.2 to 4.3 %/V at 300 MHz, the end
of the sweep. The peak of the worst output at each corner is listed below, with
the ripple taken at the VDD pin behind the bench's 5 ohm and 2 nH source
and each output held at 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - Code 8 peak (%/V)
     - at (MHz)
     - at 1 MHz (%/V)
     - Code 15 peak (%/V)
     - at (MHz)
     - at 1 MHz (%/V)
   * - tt
     - 4.38
     - 2.00
     - 3.00
     - 4.66
     - 1.78
     - 3.30
   * - ss_cold
     - 4.34
     - 1.89
     - 3.31
     - 4.51
     - 1.68
     - 3.51
   * - ff_hot
     - 4.83
     - 2.00
     - 3.08
     - 5.21
     - 1.78
     - 3.45
   * - ss_cold_rlow
     - 4.62
     - 2.99
     - 2.53
     - 4.76
     - 2.67
     - 2.56
   * - ff_hot_rhigh
     - 4.66
     - 1.26
     - 4.42
     - 5.04
     - 1.19
     - 4.89

The highest peak is 5.21 %/V at 1.78 MHz, at ff_hot and code 15. The sweep
has 40 points a decade, so a peak frequency is good to about 6%. Every peak
and every 1 MHz figure is higher than in the run recorded on commit 253335e,
before the power-down and second-range devices, where the highest peak was
4.88 %/V and ff_hot_rhigh read 3.96 %/V at 1 MHz and code 8. The curves of
tt and of ff_hot are plotted below.

.. image:: plots/psrr_sweep.png

These figures come from ``make datasheet-runs`` (``signoff sim
benches/datasheet.toml psrr_sweep -j 2``) of 2026-12-25 on commit 201f4f3 at
all five corners, with PD and RANGE low and the core and start-up simulated
from their drawn layout, and the plot from ``doc/plots/make_plots.py
psrr_sweep``. They are recorded for this datasheet and are not rows of the
sign-off.

4.3 Temperature drift
---------------------

The core follows the threshold of M1, so the output current falls as the
temperature rises. The table gives the mean output current at the code that
the trim search chooses at 27 C, from -20 to 85 C at three corners, for the
transistors (extracted core) and for the error model, whose parameters come
from block runs at each temperature. The drift is the current at 85 C less
that at -20 C, over the current at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 20 8 14 14 14 15 15

   * - Corner
     - Code
     - -20 C (uA)
     - 27 C (uA)
     - 85 C (uA)
     - Drift, transistors
     - Drift, model
   * - tt, 1.8 V
     - 8
     - 10.99
     - 10.04
     - 8.85
     - -21.3 % (-2027 ppm/C)
     - -21.3 %
   * - ss_cold, 1.62 V
     - 11
     - 10.80
     - 9.90
     - 8.75
     - -20.7 % (-1971 ppm/C)
     - -20.7 %
   * - ff_hot, 1.98 V
     - 4
     - 11.01
     - 10.08
     - 8.91
     - -20.8 % (-1981 ppm/C)
     - -20.8 %

The model stays within 0.005% of the transistors at every corner and
temperature. A VCO biased by the macro must therefore cover about 21% of
current change over temperature, or the trim must be set at the operating
temperature. The curves are plotted below.

.. image:: plots/drift.png

These figures come from ``make drift`` of 2026-12-25 on commit 201f4f3
(``signoff sim benches/drift.toml drift drift_model --corner
tt,ss_cold,ff_hot -j 2``), with PD and RANGE low, recorded in the dapple-bias
records, section 2.

4.4 Error budget
----------------

The signed error budget carries each cause of error to the trimmed output, in
percent of 10 uA, at 27 C. Before the trim search the resistor spread
dominates (-15.3 to +16.4% with the loop factor of about 1.09), followed by
the threshold of M1 (about 3%) and the mismatch (3 sigma, about 4%). Every
corner stays inside the trim's reach. After the search only the mismatch of
the output devices, the output's channel-length modulation, the supply and
half a trim step remain, as given below against the 5% of the specification.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 15 15

   * - Line, % of 10 uA
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - mismatch, 3 sigma
     - ±0.73
     - ±0.77
     - ±0.69
     - ±0.66
     - ±0.79
   * - channel-length modulation
     - +0.03
     - +0.03
     - +0.04
     - +0.03
     - +0.05
   * - supply
     - +0.01
     - +0.01
     - -0.01
     - +0.01
     - -0.01
   * - trim quantization
     - +0.42
     - -1.02
     - +0.83
     - +1.71
     - -1.02
   * - sum
     - +1.19
     - -1.75
     - +1.54
     - +2.41
     - -1.78
   * - root sum of squares
     - 0.84
     - 1.28
     - 1.08
     - 1.83
     - 1.29

The worst sum, +2.41% at ss_cold_rlow, is within the 5% of the
specification. The model's supply and compliance lines agree with the
macro's own supply and compliance benches, and its pair mismatch sigma at tt
(0.399%) with the mismatch bench (0.367%). The bench read 0.400% before the
power-down and second-range devices were added, whose own mismatch draws
change the fixed-seed samples. These figures come from ``make budget`` of
2026-12-25 on commit 201f4f3, given in full with the method in the
dapple-bias error budget. A model sample of 2,000 mismatch draws at each
corner puts every trimmed output within 9.71 to 10.24 uA, and the trim line
is monotonic at every code and temperature, with DNL and INL below
0.27 LSB. These come from ``make records`` of 2026-12-25 on commit 201f4f3,
in the dapple-bias model records.

5 Loads
=======

Each output holds its current from 0.4 V up to VDD. The bench load is a
five-stage current-starved ring VCO whose input diode is a 16/8
pfet_01v8_lvt. It keeps IOUT at 0.58 V at ss_cold_rlow with 12.4 uA, and at
0.87 V at tt, where the VCO runs at 32.7 MHz. A load that pulls an output
below 0.4 V takes the output cascode out of saturation.

6 Area
======

The core and the start-up are drawn, and their areas below are the bounding
boxes of the drawn cells. The trim DAC and the distribution are not drawn
yet, so their areas are estimates. The distribution is set by its two MIM
capacitors (10 pF and 2 pF) with its devices under them, as in the core. The
trim DAC holds 36 pfet fingers of about 10 um and eight small switches in
two rows beside a spine channel.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Area
     - Contents
   * - bias_core
     - 9733 um2
     - devices, resistors and the two MIM capacitors over them
   * - bias_startup
     - 1347 um2
     - five transistors and a 10 x 10 um MIM capacitor
   * - bias_distribution (estimate)
     - about 7,500 um2
     - 71 x 71 um and 32 x 32 um MIM capacitors over ten nfets and the
       filter resistor
   * - bias_trim (estimate)
     - about 3,500 um2
     - pfet legs in two rows, switches and spines
   * - macro (estimate)
     - about 22,000 um2
     - the four blocks and their wiring

In bias_core the devices stand in bands under the two MIM capacitors (9.8 pF
on Y, 7.2 pF on D), whose area sets the size of the cell. The pfet mirror
devices into Y and D are interdigitated in common centroid (ABBA) with a
dummy at each row end, and their cascodes likewise. M1 and its half copy
MS share one row in the order A B A A B A, between dummies. The eight
segments of R lie in one row with a dummy segment at each end, beside Rb and
Rz. M2 and the follower each sit in a p-well tied to its source, isolated by
deep n-well with an n-well ring on VDD. Tap rings tie the substrate to VSS
and the n-wells to VDD. Every net reaches a vertical met1 spine right of the
devices, where the ports are labelled. The picture below shows bias_core
(left) and bias_startup.

.. image:: plots/layout.png

The picture is drawn from build/gds by ``doc/plots/layout_plot.py``
(``make plots``). The areas come from ``signoff run signoff/bias_core.toml
-j 4`` of 2026-12-25 on commit b45d36b.

7 Verification
==============

Every row of section 4 is a row of ``signoff run signoff/dapple_bias.toml``,
run at all five corners, with 30 fixed mismatch seeds for the pair mismatch.
The error model is one bench of that run: at each corner it takes its
parameters from block simulations of the core, trim DAC and distribution,
then compares itself with the whole macro at codes 8 and its chosen code,
outputs at 0.4 V, 0.9 V and VDD, and supplies of 1.62 and 1.98 V. The drawn
cells are checked by ``signoff run signoff/bias_core.toml``: zero DRC errors
in KLayout's deck and in Magic's full rules, an LVS match of both cells, and
the start-up row on the extracted core and start-up (6.43 us at worst,
ff_hot_rhigh, 1 us ramp, 85 C, against at most 10 us). Nothing of the
specification stands in signoff/pending.

Three planted faults are built, each a patch applied to a copy of the
project, and each must turn a passing item into a failing one. They are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - output mirror length
     - output 3's bottom mirror device at l=7 instead of l=8
     - iout_trimmed, output 3 at 11.0 uA at ss_cold_rlow
   * - trim DAC fixed leg
     - the 76% leg drawn with two of its three fingers, so about 51%
     - model_trimmed, 8.04 uA at ff_hot_rhigh. model_agreement stayed at
       0.08% there in a ``signoff sim`` of the model bench on a patched copy
   * - mirror finger on the other leg
     - the last finger of the pfet mirror into Y drawn on the leg into D
     - LVS of bias_core

8 Revision
==========

This revision adds the error model, the signed error budget and the records
of drift, trim linearity and mismatch. The figures of section 4, the model
rows and the faults come from ``signoff run signoff/dapple_bias.toml -j 2``
of 2026-12-25 on commit fbe1e65, which ended SIGNOFF PASS. The transistor
rows are those of the earlier run on commit b45d36b, whose cells, layout and
benches are the same, and the figures of the drawn cells come from
``signoff run signoff/bias_core.toml -j 4`` on that commit, which ended
SIGNOFF PASS. Sections 4.1 to 4.4 and 6 name their own runs.
