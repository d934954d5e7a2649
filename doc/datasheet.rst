=======================
dapple-bias datasheet
=======================

1 Description
=============

dapple-bias is a bias current reference and distribution macro on SKY130
for the ring-oscillator VCOs of a frequency synthesizer. It sinks four 10 uA
currents, or four 20 uA currents with RANGE high, from one 1.62 to 1.98 V
supply, and holds them against supply ripple from nearby logic. With PD high
it is powered down and draws only leakage.

The trim code is chosen at 27 C, where it holds every output within 5% of
10 uA at every corner. Over -20 to 85 C the output then follows the
threshold of M1 and falls by about 21% (section 4.3), so a load must cover
that drift, or the code must be chosen at the operating temperature.

The reference is a threshold-referenced self-biased core. A feedback loop
forces the reference current I through a res_high_po resistor R (57.5 kohm)
until I R equals the gate-source voltage of M1, a wide nfet_01v8 running a
few kT/q above threshold, so I is close to Vth/R. A 4-bit trim DAC copies I
from the core's cascoded pfet mirror, scaled by 0.76 + 0.03 code, into four
wide-swing cascoded nfet mirrors. The output gate line is filtered by
25.5 kohm, 13.1 pF and the gates of the output devices. A start-up circuit
kicks the core out of its zero-current state and then releases, leaving
picoamperes behind.

2 Pins
======

The pins of the macro are listed below. PD, RANGE and TRIM0..TRIM3 are
static CMOS inputs without any pull, so each must be driven to VSS or VDD.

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
   * - PD
     - input
     - VSS or VDD
     - power-down when high
   * - RANGE
     - input
     - VSS or VDD
     - 10 uA outputs when low, 20 uA when high, static
   * - TRIM0..TRIM3
     - input
     - VSS or VDD
     - static trim code, TRIM3 the most significant bit
   * - IOUT0..IOUT3
     - output
     - 0.4 V to VDD
     - sink currents, 10 uA (20 uA with RANGE high) after trim

The output current is I_OUT = I (0.76 + 0.03 code) (1 + RANGE), with
code = 8 TRIM3 + 4 TRIM2 + 2 TRIM1 + TRIM0. The code chosen at 27 C holds in
both ranges.

3 Operation
===========

3.1 Core
--------

M1 (80/2) carries the current of the pfet leg into Y. The follower M2, an
nfet_01v8_lvt of 40/1 in an isolated p-well tied to X, sets X = Y - Vgs2 and
drives R, and its drain D takes the current of a second pfet leg. Both pfet
legs are unit legs, a 40/2 mirror device under a 40/0.8 cascode. Their gates
VPB and VPC are set from D by an nfet follower, which sits in an isolated
p-well tied to its source, and a 45 kohm resistor Rb that carries a copy of
half of M1's current. D therefore sits about 0.55 V above VPB, which leaves
M2 room to run at 1.62 V with the high pfet_01v8 threshold.

The core has two feedback loops. The main loop (Y, M2, X, M1) is
compensated by 9.8 pF on Y and crosses unity at 1.93 MHz at tt (1.10 to
3.27 MHz over the corners). The follower loop (D, follower, VPB, the pfet
leg into D) is compensated by 7.2 pF from D to VDD in series with 7.4 kohm,
and crosses unity at 2.47 MHz at tt (1.54 to 3.68 MHz). These crossovers
come from the loop bench of the run named in section 9.

3.2 Trim DAC
------------

The trim DAC sets ITRIM = I (0.76 + 0.03 code). Code 8 is nominal, code 0
gives -24% and code 15 gives +21%. Every leg is built of one unit, a
9.53/2 pfet mirror device under a 9.53/0.8 cascode, which carries 24% of the
core current. The 24% leg is one unit, and the 12, 6 and 3% legs are series
stacks of 2, 4 and 8 units, because a narrow pfet_01v8 does not scale with
width. The fixed 76% leg is three units in parallel with a stack of six
(72% and 4%). Each switched leg is turned on and off at its cascode gate,
which goes to VPC through an nfet or to VDD through a pfet, so no switch
carries leg current. One more unit, untrimmed (ICAS, 24%), biases the
output cascodes.

The transfer at the typical corner and 27 C is listed below, from the trim
bench of the run named in section 9.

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
     - 7.606
     - 8.793
     - 9.698
     - 10.007
     - 10.312
     - 11.194
     - 12.099

.. image:: plots/trim_transfer.png

3.3 Distribution
----------------

The reference branch is a wide-swing cascode diode: ITRIM enters the drain
of a 20/1 cascode above a 20/8 bottom device whose gate is on ITRIM. The
output bottom devices (20/8, 160 um2 each, for matching and flicker noise)
take their gate line VNB from ITRIM through R_f = 25.5 kohm, with C_f =
13.1 pF to VSS. The eight bottom gates on VNB add about 8 pF, so the
filter's time constant is near 0.56 us, a pole near 280 kHz. The cascode
gate line VNC is set by ICAS in a 1.5/14.6 diode and carries 2 pF.

3.4 Start-up
------------

A pull-up of two long pfets, in series with a 1/1 pfet that PD turns off,
and a 0.2 pF capacitor from VDD raise node N at power-up. While N is high,
three nfets pull VPC (and through Rb, VPB) low, lift Y, and pull D low. Once
X rises, a 10/0.5 nfet on X pulls N to VSS, and the three devices are off.
The zero-current state is therefore not a DC solution of the macro.

.. image:: plots/startup.png

3.5 Power-down
--------------

With PD high every current path from VDD is cut by a device that is fully
off, so the supply current is the leakage of off devices. The inverter that
makes PDB sits in the start-up. The state of each block is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - With PD high
   * - bias_core
     - X is pulled to VSS (1/1 nfet), so M1 and its half copy are off. VPB
       and VPC are pulled to VDD (1/1 pfets on PDB), so both pfet legs and
       every trim leg are off.
   * - bias_startup
     - the pull-up is cut by its series pfet and N is held at VSS, so the
       kick, seed and drain devices are off
   * - bias_trim
     - nothing added, every leg is off with VPB and VPC at VDD
   * - bias_distribution
     - VNB and VNC are pulled to VSS (1/0.5 nfets), so both devices of every
       output pair are off

Leaving power-down is a start-up with the supply already up. N charges
through the pull-up, the start-up kicks the core, and the outputs settle
through the gate-line filter from 0 V. The switches do not load the running
core, because each is off with its gate at its own source.

3.6 Second range
----------------

Beside each output pair sits a second, identical pair (20/8 bottom, 20/1
cascode). Its bottom gate is on VNB in both ranges, so the filter sees the
same gates in both, and its cascode gate is switched. With RANGE high it
goes to VNC through a transmission gate whose p-half is a pfet_01v8_lvt,
because VNC sits near 1.05 V at ss, -20 C, where a pfet_01v8 half would not
conduct. With RANGE low it goes to VSS through an nfet, and the second pair
carries nothing. Each device carries 10 uA in both ranges, so the
compliance, the saturation margins and the supply rejection of the second
range are those of the first. The reference branch, the trim DAC and the
quiescent current do not change with RANGE.

4 Electrical characteristics
============================

The rows of the specification are given below with each output held at
0.9 V, at code 8 with PD and RANGE low unless stated. The typical column is
the tt corner (1.8 V, 27 C). The worst column is the worst over the five
corners, where the corners are tt, ss_cold (ss, 1.62 V, -20 C, passives
high), ff_hot (ff, 1.98 V, 85 C, passives low), ss_cold_rlow and
ff_hot_rhigh (passives crossed). All four leaf blocks are simulated as
extracted from their layout, with the wiring capacitance that Magic finds.
The source column says whether a figure comes from the transistors or from
the error model. The last three rows belong to the configurations of the
drawn blocks, which simulate one block as extracted and the others from
their schematics. Every figure comes from the run named in section 9.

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
     - 10.01
     - 9.88
     - ff_hot_rhigh (highest 10.11 at ss_cold)
     - extracted
   * - Output current at code 8, 27 C, driving a VCO
     - 7.85 to 13.8 uA
     - 10.01
     - 8.37
     - ff_hot_rhigh (12.34 at ss_cold_rlow)
     - extracted
   * - Output change over 1.62 to 1.98 V, codes 0, 8, 15
     - at most 2 %
     - 0.014
     - 0.019
     - ff_hot, code 8
     - extracted
   * - Supply sensitivity at 1 MHz, codes 0, 8, 15
     - at most 10 %/V
     - 3.77 to 3.98
     - 5.27
     - ff_hot_rhigh, code 15
     - extracted
   * - Supply sensitivity, 10 kHz to 100 MHz, codes 0, 8, 15 (own row)
     - at most 10 %/V
     - 4.74 to 5.03
     - 5.43
     - ff_hot, code 15
     - extracted
   * - Start-up, 1 us and 1 ms ramps, -20 and 85 C
     - at most 10 us
     - 4.82
     - 6.01
     - ff_hot_rhigh, 1 us, 85 C
     - extracted
   * - Start-up lines' current after release, -20 and 85 C (own row)
     - at most 10 nA
     - 0.004 to 0.013
     - 0.013
     - tt, 1 us, 85 C
     - extracted
   * - Output noise at 100 kHz (.noise estimate)
     - at most 10 pA/rtHz
     - 4.13
     - 4.68
     - ss_cold_rlow
     - extracted
   * - Output pair mismatch sigma, before trim
     - at most 1.5 %
     - 0.35
     - 0.35
     - tt, 30 seeds
     - extracted
   * - Quiescent current, codes 0 and 15
     - at most 60 uA
     - 35.1 and 39.6
     - 39.6
     - tt only
     - extracted
   * - Output change from 0.4 V to VDD
     - at most 2 %
     - 0.048
     - 0.117
     - ff_hot
     - extracted
   * - Core phase margin, main and follower loops
     - at least 45 deg
     - 75.8 and 74.3
     - 66.2
     - ff_hot, follower loop
     - extracted
   * - Least working supply, codes 0, 8 and 15 (own row)
     - at most 1.52 V
     - 1.34
     - 1.48
     - ss_cold_rlow
     - extracted
   * - Model against transistors, worst output, both ranges
     - at most 2 %
     - 0.031
     - 0.105
     - ff_hot
     - model and extracted
   * - Model's output current after its own trim search (own row)
     - 9.5 to 10.5 uA
     - 10.01
     - 9.88 and 10.11
     - ff_hot_rhigh and ss_cold
     - model
   * - VCO pushing against a divider bias (stretch)
     - at most 0.5
     - 0.010
     - 0.059
     - ss_cold_rlow
     - extracted
   * - Trim DAC drawn alone, output after trim, 27 C
     - 9.5 to 10.5 uA
     - 10.01
     - 9.91
     - ff_hot_rhigh
     - extracted trim DAC
   * - Distribution drawn alone, pair mismatch sigma
     - at most 1.5 %
     - 0.34
     - 0.34
     - tt, 30 seeds
     - extracted distribution
   * - Core and start-up drawn alone, start-up
     - at most 10 us
     - 4.63
     - 5.79
     - ff_hot_rhigh, 1 us, 85 C
     - extracted core and start-up

4.1 Trim code change while running
----------------------------------

The trim word is static by the specification. When it is changed while the
macro runs, the charge of the switched cascode gates lands on VPC, a core
node, and the outputs fall before they move to the new current. The figures
below are for the two steps in which every bit toggles, with each pin driven
through 1 kohm with a 1 ns edge and each output held at 0.9 V. The four
outputs move alike, and their start and final currents agree to the digits
given. The dip is measured below the lower of the starting and final
currents, and the settling time runs from the trim edge until each output
stays within 1% of its final current; both are the worst of the four
outputs. The dip of the core node X is measured in the same way. From 8 to
7 the outputs first rise, for about 2 ns after the edge, by at most 0.21%
above the starting current, and then fall. The dip is deepest 0.06 to 0.13
us after the edge. From 0 to 15 the outputs then rise to their final current
without overshoot. From 8 to 7 they swing back to 2.7% above it at tt (2.6%
at ff_hot) 0.43 to 0.44 us after the edge, still below the starting current,
and settle without ringing.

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
     - 7.606
     - 12.099
     - 4.34
     - 2.84
     - 4.08
   * - 0 to 15
     - ff_hot
     - 7.680
     - 12.241
     - 2.59
     - 2.54
     - 3.80
   * - 8 to 7
     - tt
     - 10.007
     - 9.698
     - 5.06
     - 0.93
     - 4.14
   * - 8 to 7
     - ff_hot
     - 10.101
     - 9.820
     - 3.97
     - 0.75
     - 3.87

These figures come from ``signoff sim benches/datasheet.toml code_step
--corner tt,ff_hot -j 2 --out build/code_step`` (a line of ``make
datasheet-runs``, after ``make layout``) of 2026-12-26 on commit 251a590,
whose netlists are those of the run named in section 9, with PD and RANGE
low and all four leaf blocks simulated from their drawn layout. The start
and final currents, the dips and the settling times are the figures that the
run printed, and so is the rise after the edge. Its duration and the times
of the dip and of the swing back were read from the same run's output
tables. They are recorded for this datasheet and are not rows of the
sign-off.

4.2 Supply sensitivity against frequency
----------------------------------------

The specification bounds the supply sensitivity at 1 MHz, and the
project's row supply_sensitivity_band bounds it over 10 kHz to 100 MHz at
codes 0, 8 and 15 (section 4). No row bounds it above 100 MHz. The table
below gives the sensitivity over 1 kHz to 300 MHz at codes 8 and 15, with
the ripple taken at the VDD pin behind the bench's 5 ohm and 2 nH source,
each output held at 0.9 V and the trim pins static. Each figure is the
worst of the four outputs at that frequency.

The sensitivity has a first peak near the crossover of the core's main
loop, of 4.75 to 5.43 %/V between 1.13 and 2.67 MHz, and falls to a notch
of 0.57 to 0.81 %/V between 26.7 and 47.5 MHz. Above the notch it rises
with frequency to the end of the sweep, and at every corner and both codes
the sweep peaks at its last point, 300 MHz, at 5.75 to 10.25 %/V. There
IOUT3 is the worst output at every corner and code, and the worst figure
is 10.25 %/V at ff_hot_rhigh and code 8. The sweep ends at 300 MHz and
gives no figure above it.

.. list-table::
   :header-rows: 1
   :widths: 20 10 17 17 16 20

   * - Corner
     - Code
     - At 1 MHz (%/V)
     - First peak (%/V)
     - at (MHz)
     - At 300 MHz (%/V)
   * - tt
     - 8
     - 3.77
     - 4.75
     - 1.78
     - 7.84
   * - tt
     - 15
     - 3.98
     - 5.03
     - 1.68
     - 7.23
   * - ss_cold
     - 8
     - 4.05
     - 4.76
     - 1.68
     - 7.89
   * - ss_cold
     - 15
     - 4.26
     - 5.00
     - 1.59
     - 7.35
   * - ff_hot
     - 8
     - 3.85
     - 5.08
     - 1.78
     - 8.04
   * - ff_hot
     - 15
     - 4.08
     - 5.43
     - 1.68
     - 7.32
   * - ss_cold_rlow
     - 8
     - 3.43
     - 5.00
     - 2.67
     - 6.31
   * - ss_cold_rlow
     - 15
     - 3.50
     - 5.23
     - 2.52
     - 5.75
   * - ff_hot_rhigh
     - 8
     - 4.88
     - 4.96
     - 1.13
     - 10.25
   * - ff_hot_rhigh
     - 15
     - 5.27
     - 5.33
     - 1.13
     - 9.44

The sweep has 40 points a decade, so a peak or notch frequency is good to
about 6%. The curves of tt and of ff_hot_rhigh, the corner of the worst
figure, are plotted below, with a dot at the largest point of each.

.. image:: plots/psrr_sweep.png

These figures come from ``signoff sim benches/datasheet.toml psrr_sweep -j 2
--out build/psrr_sweep`` (a line of ``make datasheet-runs``, after ``make
layout``) of 2026-12-26 on commit 251a590, whose netlists are those of the
run named in section 9, at all five corners, with PD and RANGE low and all
four leaf blocks simulated from their drawn layout, and the plot from
``doc/plots/make_plots.py psrr_sweep --note "commit 251a590"``. The
sensitivities in the table are those that the run printed: at 1 MHz, the
largest over 10 kHz to 100 MHz (the first peak) and the largest over the
whole sweep (at 300 MHz). The frequency of the first peak and the notch were
read from the same run's output tables. They are recorded for this datasheet
and are not rows of the sign-off.

4.3 Temperature drift
---------------------

The core follows the threshold of M1, so the output current falls as the
temperature rises. The table gives the mean output current at the code that
the trim search chooses at 27 C, from -20 to 85 C at three corners, for the
transistors (four extracted blocks) and for the error model, whose parameters come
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
     - 10.94
     - 10.01
     - 8.83
     - -21.1 % (-2008 ppm/C)
     - -21.1 %
   * - ss_cold, 1.62 V
     - 12
     - 11.03
     - 10.11
     - 8.94
     - -20.6 % (-1965 ppm/C)
     - -20.6 %
   * - ff_hot, 1.98 V
     - 4
     - 10.96
     - 10.05
     - 8.89
     - -20.6 % (-1964 ppm/C)
     - -20.6 %

The model stays within 0.005% of the transistors at every corner and
temperature. A VCO biased by the macro must therefore cover about 21% of
current change over temperature, or the trim must be set at the operating
temperature. The curves are plotted below.

.. image:: plots/drift.png

These figures come from ``make drift`` of 2026-12-25 on commit 142d568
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
     - +0.06
     - +1.09
     - +0.49
     - +1.03
     - -1.21
   * - sum
     - +0.83
     - +1.89
     - +1.20
     - +1.73
     - -1.97
   * - root sum of squares
     - 0.74
     - 1.33
     - 0.85
     - 1.22
     - 1.45

The worst sum, -1.97% at ff_hot_rhigh, is within the 5% of the
specification. The model's supply and compliance lines agree with the
macro's own supply and compliance benches, and its pair mismatch sigma at tt
(0.399%) with the mismatch bench (0.400%). These figures come from ``make
budget`` of 2026-12-25 on commit d3ce199, with all four leaf blocks
extracted, and are given in full with the method in the dapple-bias error
budget. A model sample of 2,000 mismatch draws at each corner puts every
trimmed output within 9.70 to 10.24 uA, and the trim line is monotonic at
every code and temperature, with DNL below 0.26 LSB and INL below 0.47 LSB.
These come from ``make records`` of 2026-12-25 on commit d3ce199, in the
dapple-bias model records.

5 Power-down and second range
=============================

The two modes are judged by the project's own rows below, at every corner
unless stated, with all four leaf blocks extracted, in the run named in
section 9. The
specification's rows of section 4 are held with PD and RANGE low. The
power-down rows enter power-down from the running state and average over
whole ripple periods from 38 to 48 us after PD rises, because the ripple
drives displacement current through the macro's capacitance to VDD. The
supply figure is good to about 0.5 nA (design notes, section 19). The wake
starts from PD held high through the supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 36 15 13 11 25

   * - Parameter
     - Limit
     - Typical
     - Worst
     - Worst at
   * - Supply current with PD high, code 15, RANGE high (pd_supply)
     - at most 20 nA
     - 0.75
     - 1.00
     - ss_cold_rlow
   * - Current into each output with PD high (pd_output)
     - at most 1 nA
     - 0.17
     - 0.18
     - ff_hot_rhigh
   * - Wake from PD falling, -20 and 85 C, both ranges (pd_wake)
     - at most 10 us
     - 5.33 to 6.05
     - 7.63
     - ss_cold, 85 C, RANGE low
   * - Output with RANGE high over RANGE low (range_ratio)
     - 1.96 to 2.04
     - 2.000
     - 2.000
     - every corner
   * - Output change from 0.4 V to VDD, RANGE high (range_compliance)
     - at most 2 %
     - 0.048
     - 0.117
     - ff_hot
   * - Output pair mismatch sigma, RANGE high (range_mismatch)
     - at most 1.5 %
     - 0.33
     - 0.33
     - tt, 30 seeds
   * - Output at code 8, RANGE high, driving a VCO (range_function_typical)
     - 19 to 21 uA
     - 20.02
     - 20.02
     - tt only
   * - The same at every corner, 27 C (range_function_corners)
     - 15.7 to 27.6 uA
     - 20.02
     - 16.74
     - ff_hot_rhigh (24.68 at ss_cold_rlow)
   * - Start-up with RANGE high, both ramps, -20 and 85 C (range_startup)
     - at most 10 us
     - 4.57
     - 5.74
     - ff_hot_rhigh, 1 us, 85 C
   * - Each second cascode gate against VNC at the end of every start-up
       and wake, RANGE high (range_gate_gap)
     - at most 10 mV
     - 0.0008
     - 0.0014
     - ss_cold, 85 C, wake

The range ratio is 2.000 within the printed digits on the extracted
distribution too, because each second pair is drawn as a copy of the first
pair, in the same point-symmetric pattern and under the same plate. Their
mismatch is held by range_mismatch instead. The gate gap is printed as a
magnitude, and the VCO runs with RANGE high, which print it without a row,
give at most 0.007 mV. The RANGE-high VCO load has
input devices of twice the width (32/8), which keep IOUT at 0.576 V at
ss_cold_rlow with 24.7 uA.

The output noise at 100 kHz with RANGE high is 8.00 pA/rtHz at tt and
9.05 pA/rtHz at worst (ss_cold_rlow), for twice the current, from
``signoff sim signoff/dapple_bias.toml noise --at range=1 -j 4`` of
2026-12-25 on commit 4a1f19f with the core and start-up extracted. The
specification's noise row holds the 10 uA range.

5.1 Mode changes while running
------------------------------

PD and RANGE are static pins, but each was changed while the macro ran or
while its supply ramped, once, at the five corners. Every wake, from PD held
through either supply ramp, from PD released halfway up the ramp, and from
PD toggled three times while running, settled within 7.01 us (ss_cold, 85 C,
1 us ramp, RANGE low), inside the 10 us of pd_wake. A power-down of only
1 us wakes as fast as a long one.

When RANGE changes while the macro runs, the switched cascode gates push a
surge of about 2 ns into the output, which an ideal 0.9 V source takes as a
spike of 46 to 266% of the final current. After the first 20 ns the outputs
overshoot the new current by 16 to 18% when RANGE rises and fall 18 to 20%
below it when RANGE falls. They settle within 1% in 1.68 to 2.91 us, the
longest at ff_hot_rhigh. The four outputs move alike.

These figures come from ``make modes`` (``signoff sim benches/modes.toml
pd_ramp pd_midramp pd_toggle range_step -j 2``) of 2026-12-25 on commit
5388b0b, with the core and start-up simulated from their drawn layout, and
are given in full in the dapple-bias records, section 3. They are not rows of
the sign-off.

.. image:: plots/range_step.png

6 Application
=============

6.1 Loads
---------

Each output holds its current from 0.4 V up to VDD. The bench load is a
five-stage current-starved ring VCO whose input diode is a 16/8
pfet_01v8_lvt. It keeps IOUT at 0.58 V at ss_cold_rlow with 12.4 uA, and at
0.87 V at tt, where the VCO runs at 32.7 MHz, in the vco bench of the run
named in section 9. A load that pulls an output below 0.4 V takes the output
cascode out of saturation.

6.2 Supply below its range and brown-out
----------------------------------------

Below 1.62 V the macro is not specified. With the supply held at 1.0 or
1.2 V the core may be off while the start-up stays engaged, and the outputs
then sink a current set by the start-up rather than by R. The table below
gives the mean of each output with PD low and with PD high. A system that
must keep its VCOs off during a brown-out holds PD high until the supply is
back within its range.

.. list-table::
   :header-rows: 1
   :widths: 22 13 22 22 21

   * - Corner
     - VDD held
     - Output, PD low (uA)
     - Output, PD high (uA)
     - V(X), PD low (V)
   * - tt
     - 1.0 V
     - 1.08
     - below 0.0001
     - 0.008
   * - tt
     - 1.2 V
     - 15.42
     - below 0.0001
     - 0.114
   * - ff_hot
     - 1.0 V
     - 5.21
     - 0.0001
     - 0.051
   * - ff_hot
     - 1.2 V
     - 10.10
     - 0.0001
     - 0.497
   * - ss_cold_rlow
     - 1.0 V
     - 0.005
     - below 0.0001
     - 0.000
   * - ss_cold_rlow
     - 1.2 V
     - 6.10
     - below 0.0001
     - 0.038

At ff_hot and 1.2 V the core runs, and the outputs are near their value in
range. These figures come from ``signoff sim benches/datasheet.toml brownout
--corner ff_hot,ss_cold_rlow,tt -j 4`` of 2026-12-25, on the cells of commit
4a1f19f with the core and start-up extracted, and are not rows of the
sign-off.

7 Area
======

All four leaf blocks are drawn by a short klayout.db script in layout/, one
file a cell beside a file of drawing parts (``make layout``). The areas
below are the bounding boxes of the drawn cells. The top cell, which places
the four blocks with their wiring, is not drawn yet, so the macro's area is
an estimate.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Area
     - Contents
   * - bias_core
     - 9733 um2
     - 11 transistors and their dummies, 10 resistor segments and the two
       MIM capacitors over them, with a free window under CY for the
       start-up's devices
   * - bias_startup
     - 3063 um2
     - 10 transistors and a 10 x 10 um MIM capacitor, which stands 31.7 um
       above the devices so that it lands beside CD once the devices are
       placed in the core's window; the cell is mostly empty
   * - bias_trim
     - 4783 um2
     - 50 unit pfets, a dummy unit and end dummies, and 8 switches
   * - bias_distribution
     - 10376 um2
     - 36 output and reference fingers of 10 um with their dummies, each on
       an island of its own, 16 switches, the VNC diode, the filter
       resistor, and C_f (13.1 pF) and the VNC capacitor (2 pF) over them
   * - macro (estimate)
     - about 27,000 um2
     - the four blocks, the start-up inside the core, and their wiring

In bias_core the devices stand in bands under the two MIM capacitors (9.8 pF
from Y to VSS, 7.2 pF from D to DZ), whose area sets the size of the cell.
CD's bottom plate DZ reaches VDD through Rz and carries the supply ripple,
so every device and wire on X and Y stands under CY, whose bottom plate is
VSS: R, M2, the follower, the X pull-down and the M1 row. The pfet cascode
row lies on CY's top edge, its tracks under CY and its fingers under a met2
shield on VSS, and the pfet mirror rows, Rb and Rz stand under CD. The X
and Y spines end under CY. The extraction gives under 0.002 fF from X to DZ
and 0.26 fF from Y to DZ. A window of 61.2 by 26.3 um under CY is kept free
for the start-up's devices, which the top cell will place there, and a
trial assembly of the two cells without top-level routes takes 9,773 um2.

The pfet mirror lies in two rows, [Y D D Y] over [D Y Y D], so linear,
quadratic and cross gradients cancel and each leg has two fingers at a
diffusion edge. Each row ends in a dummy finger that shares the row's
diffusion, and the cascode row, in the order Y Y D D D D Y Y, is centred
over the mirror. M1 and its half copy MS share one row in the order
A B A A B A, with dummies on the row's diffusion. The eight segments of R
lie in one row with a dummy segment at each end. M2 and the follower each
sit in a p-well tied to its source, isolated by deep n-well with an n-well
ring on VDD. The power-down pull-ups of VPB and VPC sit in the mirror's
n-well.

The trim DAC is one array of unit devices in two bands, each a row of 13
mirror devices (9.53/2) under a row of their cascodes (9.53/0.8). Every leg
is split in halves mirrored about the centre column, which holds the 24%
unit in one band and the odd fixed unit in the other. The order of the
lower band is 0 0 0 0 1 1 3 1 1 0 0 0 0 and of the upper band
A S S S 2 F F F 2 S S S D, where the digits are the switched legs, F a fixed
unit, S a unit of the fixed leg's stack, A the ICAS unit and D a dummy unit.
Every row ends in a dummy, and the switches stand below the array. Every leg
centres on the array's centre column in x. In y each leg lies wholly in one
band, 12.66 um above or below the array's centre: legs 0, 1 and 3 below,
leg 2, the fixed leg and the ICAS unit above. A linear gradient of 0.5% per
100 um across the bands then moves a switched leg by at most 0.005 LSB
(leg 3), and the fixed leg by 0.016 LSB, which shifts every code alike and
is taken up by the trim.

In bias_distribution the 20 um bottom (L = 8 um) and cascode (L = 1 um)
devices are two 10 um fingers each, every finger on an island of its own
with its cascode above it. The first range's two rows are point-symmetric
about the reference, [D O0 O1 R O2 O3 D] over [D O3 O2 R O1 O0 D], and the
second range's pairs take the same pattern, with a dummy in the
reference's place, in one row above and one row below them, so both ranges
centre on the reference branch in x and y. Each output leaves the array on
its own track between two VSS tracks to an outlet on the left, while ICAS,
VNB and the MID nets leave to the right, and every output couples 1.22 to
1.27 fF to the cascode gate line ICAS. C_f covers the whole array, its edges
outside every row, so every finger sees the same metal above it. The
switches, the RANGE inverter, the VNC diode and R_f stand in one row below
the array, under the VNC capacitor.

Supply ties and output paths carry two cuts for each via. Tap rings tie the
substrate to VSS and the n-wells to VDD, and only VSS taps the substrate.
Every net reaches a vertical met1 spine, where the ports are labelled. The
centroid test of section 8 holds every matched leg on its reference's. The
picture below shows, from left to right, bias_core, bias_distribution,
bias_startup and bias_trim.

.. image:: plots/layout.png

The picture is drawn from build/gds by ``doc/plots/layout_plot.py``
(``make plots``). The areas come from the run named in section 9, the
couplings from its extracted netlists, and the centroids and the trim's y
offsets from ``make centroids`` on the same commit.

8 Verification
==============

Every row of sections 4 and 5 is a row of ``signoff run
signoff/dapple_bias.toml``, run at all five corners with all four leaf blocks
extracted, with 30 fixed mismatch seeds for the two pair-mismatch rows. The
error model is one bench of that run: at each corner it takes its parameters
from block simulations of the core, trim DAC and distribution, then compares
itself with the whole macro at code 8 and its chosen code, outputs at 0.4 V,
0.9 V and VDD, supplies of 1.62 and 1.98 V, and with RANGE high at 0.9 V and
the corner's supply. Each drawn block has its own configuration, which
checks it with zero DRC errors in KLayout's deck and in Magic's full rules,
an LVS match, and one row on its extraction inside the macro, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 32 38 30

   * - Configuration
     - Row
     - Worst figure
   * - signoff/bias_core.toml (core and start-up)
     - core_startup, start-up at every corner, both ramps, -20 and 85 C
     - 5.79 us at ff_hot_rhigh, 1 us ramp, 85 C (at most 10 us)
   * - signoff/bias_trim.toml
     - trim_iout, each output after the trim search at 27 C
     - 9.91 uA at ff_hot_rhigh (9.5 to 10.5 uA)
   * - signoff/bias_distribution.toml
     - distribution_mismatch, sigma of (I0 - I3) over their mean, 30 seeds
     - 0.34% at tt (at most 1.5%)

Some checks were not run, and some parts are not yet in their final form.
They are listed below with the reason.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Status
   * - Antenna rules
     - Not part of the sign-off's DRC. Magic's antenna check was run once
       outside CI by ``make antenna`` on the layout of commit 110a18a and
       found 0 violations on each of the four drawn cells.
   * - Metal and poly density
     - Not run. The drawn cells are blocks of a macro that is not yet
       assembled, and density belongs to the finished tile.
   * - Wiring resistance
     - Not extracted. The extraction carries capacitance only, because the
       VSS wiring carries about 120 uA at most (40 uA of the blocks and four
       20 uA outputs), so a few ohms of wire drop well under a millivolt.
   * - P-well junctions of M2 and the follower
     - Not extracted, since Magic extracts no well junctions. On the
       schematic, estimates of 140 fF (X to VDD) and 110 fF (VPB to VDD)
       lowered the supply sensitivity (design notes, section 17), but a
       sweep of the capacitance from VDD to X was not monotonic (design
       review, section 6), so the extracted core is not known to be the
       worse case. A run with the junctions added at the bench comes with
       the top cell.
   * - Saturation margins
     - Not a row of the sign-off. ``make margins`` on the extracted blocks
       at the five corners and codes 0, 8 and 15 gives at least 0.109 V in
       the core (MS at ss_cold_rlow), 0.116 V in the trim DAC (the ICAS
       unit at ff_hot) and 0.106 V in the distribution (the reference's
       bottom device at ff_hot_rhigh, code 15), on the commit of the run
       named in section 9.
   * - Top cell and wiring between the blocks
     - Not drawn yet. The blocks are joined in the netlist of dapple_bias,
       without the capacitance of the routes between them.
   * - VDD routing over the core
     - Not checked until the top cell is drawn. Capacitance from VDD to X
       moves the supply sensitivity (design review, section 6).

Seven planted faults are built, each a patch applied to a copy of the
project, and each must turn a passing item into a failing one. Six are
faults of the sign-off, and the seventh is applied by the centroid test,
because LVS cannot see it. A fault in
a drawn block patches its layout too, because the macro simulates the
block's extraction. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Fault
     - Slip
     - Caught by
   * - output mirror length
     - output 3's first-range bottom device at l=7 instead of l=8, one
       value in the schematic and one in the layout
     - iout_trimmed, output 3 at 10.97 uA at ss_cold_rlow
   * - trim DAC fixed leg
     - the fixed leg with two of its three parallel units, in the schematic
       and the layout, so about 52%
     - model_trimmed, 8.13 uA at ff_hot_rhigh, while model_agreement stays
       at 0.039% there
   * - pull-up cut on VSS
     - the start-up's series cut pfet gated by VSS instead of PD, in the
       schematic and the layout, so the pull-up fights the N pull-down in
       power-down
     - pd_supply, 182 to 511 nA over the corners against 20 nA
   * - start-up kick disabled
     - the gates of the start-up's kick, seed and drain devices on VSS
       instead of N, in the schematic and the layout, so the core never
       leaves its zero-current state
     - core_startup of bias_core, every output dead at every corner; each
       is given the 50 to 232 us that its run covers after the ramp
   * - mirror finger on the other leg
     - the drain strip of the last finger of the upper pfet mirror row
       drawn on the leg into D, with its end dummy
     - LVS of bias_core
   * - output gates on the reference bar
     - output 1's bottom fingers drawn on the reference's ITRIM gate bar
     - LVS of bias_distribution
   * - mirror fingers swapped
     - one Y and one D finger of the core's pfet mirror drawn on the other
       leg, each with its end dummy, so the rows read D Y Y Y over D D D Y
       and LVS still matches
     - the centroid test, which finds the leg into D 3.4 um left of and
       7.1 um above the leg into Y

The caught figures come from the faults check of the runs named in section
9. The fixed-leg fault's model_agreement comes from ``signoff sim
signoff/dapple_bias.toml model --corner ff_hot_rhigh`` on a copy of commit
142d568 with the patch applied and the layout rebuilt, and shows why the
model's own trimmed current is judged as a row.

9 Revision
==========

This revision gives every device of the core, the trim DAC and the
distribution at least 0.1 V above its saturation voltage at all five
corners on the extracted blocks, through pfet cascodes of 0.8 um in the
core and the trim DAC and a 45 kohm Rb. It also adds the project rows
supply_sensitivity_band, range_gate_gap and startup_release, and a settling
measure that fails a dead output, with a planted fault that disables the
start-up. The figures of sections 3.1, 3.2, 4, 5, 7 and 8 come from ``make
signoff JOBS=8`` of 2026-12-26 on commit 5b1a6ab, which ran ``signoff run``
on signoff/bias_core.toml, signoff/bias_trim.toml,
signoff/bias_distribution.toml and signoff/dapple_bias.toml, and all four
ended SIGNOFF PASS. The margins of section 8 come from ``make margins
JOBS=8`` on the same commit. Sections 4.1 and 4.2 name their own runs,
made on the same netlists. Sections 4.3, 4.4, 5.1 and 6.2, the noise with
RANGE high in section 5, and the fixed-leg fault's model_agreement in
section 8 name their own runs, made on earlier netlists and not repeated
for this revision. Those of sections 5.1 and 6.2 and of the noise with
RANGE high were made before the trim DAC and the distribution were drawn,
and those of sections 4.3 and 4.4 and of the fixed-leg fault before the
cascodes were shortened.
