==========================
dapple-bias error budget
==========================

1 Method
========

The budget carries each cause of output-current error to the output, in
percent of 10 uA and with its sign, at each of the five corners at 27 C, where
the specification holds the trimmed output to 10 uA within 5%. It is printed by
``make budget`` (model/budget.py) from the error model's parameters at the
corner and set beside the macro's own supply, compliance and mismatch benches,
from which the model takes none of its parameters.

Inside the core loop a change of threshold or resistance is raised by the loop
factor 1/(1 - 1/(gm1 R)), about 1.09 here. The lines are:

.. list-table::
   :header-rows: 1
   :widths: 26 38 36

   * - Line
     - Equation
     - Source
   * - nfet threshold
     - (dVth/Vgs1)/(1 - 1/(gm1 R))
     - dVth is BSIM4's threshold of M1 at its operating point at the corner
       less that at tt, both at 27 C, read in a short operating-point run on
       the schematic (benches/budget.toml)
   * - res_high_po
     - -(dR/R)/(1 - 1/(gm1 R))
     - the kit's documented spread, +14% at res high and -15% at res low
   * - remainder
     - model's untrimmed change from tt less the two lines above
     - mobility and oxide terms of Vgs1, second-order terms, and the corner
       shifts of the DAC and the output mirrors
   * - mirror mismatch
     - 3 sigma, sigma = (gm/I) A/sqrt(W L)
     - the kit's Pelgrom constants (nfet_01v8 3.36 mV um, pfet_01v8 5.86 mV
       um), gm/I from the same run as dVth
   * - channel-length modulation
     - lambda (V_OUT - 0.9 V)
     - V_OUT at the end of 0.4 V to VDD farther from 0.9 V
   * - supply
     - s (VDD - VDD_c)
     - VDD at the end of 1.62 to 1.98 V farther from the corner's supply
   * - trim quantization
     - mean output after the model's code search, against 10 uA
     - at most half the step beside the chosen code

Vgs1, R, gm1 R, lambda, s and the code transfer come from the model's block
runs at the corner. The device areas are those of the cell netlists, at
which every block is drawn (M1 80/2, pfet mirror 40/2, trim units 9.53/2,
output bottom devices 20/8).

Before the trim, the mismatch line holds the core (M1 and its pfet pair), the
DAC's code-8 legs against the core's leg into D, the distribution's reference
device and one output device. The search sets the mean of the four outputs to
10 uA, so after it only the output device remains, as one output against the
mean of four (sigma times sqrt(3/4)). The sum adds the mismatch line in the
direction of the signed sum of the other lines.

The untrimmed output at code 8 must lie within the trim's reach, 9.5/1.21 to
10.5/0.76 uA (-21.5% to +38.2% of 10 uA), and the trimmed output within the
specification's 5%.

2 Budget at each corner
=======================

The corners run at 27 C with their own process, supply and resistor corner,
with PD and RANGE low. Every figure of sections 2 to 4 comes from the run
named in section 5. The model's parameters at each corner are these.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - VDD, V
     - 1.80
     - 1.62
     - 1.98
     - 1.62
     - 1.98
   * - I, uA
     - 10.038
     - 9.060
     - 11.484
     - 12.395
     - 8.382
   * - Vgs1, V
     - 0.5568
     - 0.5675
     - 0.5477
     - 0.5820
     - 0.5333
   * - R, kohm
     - 55.47
     - 62.64
     - 47.69
     - 46.95
     - 63.62
   * - gm1 R
     - 12.02
     - 12.33
     - 11.70
     - 12.29
     - 11.69
   * - loop factor
     - 1.0908
     - 1.0882
     - 1.0935
     - 1.0885
     - 1.0935
   * - lambda, %/V
     - +0.0336
     - +0.0357
     - +0.0332
     - +0.0354
     - +0.0448
   * - s, %/V
     - +0.0332
     - +0.0291
     - +0.0333
     - +0.0311
     - +0.0310
   * - dVth of M1, mV
     - 0
     - +14.7
     - -14.7
     - +14.7
     - -14.7
   * - chosen code
     - 8
     - 12
     - 4
     - 2
     - 14

The untrimmed output at code 8 is budgeted below, in percent of 10 uA.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Before trim, %
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - typical untrimmed output
     - +0.06
     - +0.06
     - +0.06
     - +0.06
     - +0.06
   * - nfet threshold
     - +0.00
     - +2.82
     - -2.94
     - +2.75
     - -3.02
   * - res_high_po
     - 0.00
     - -15.24
     - +16.40
     - +16.33
     - -15.31
   * - remainder
     - +0.00
     - +2.67
     - +0.91
     - +4.21
     - +1.95
   * - mirror mismatch, 3 sigma
     - ±3.81
     - ±3.91
     - ±3.66
     - ±3.55
     - ±4.02
   * - sum
     - +3.87
     - -13.58
     - +18.11
     - +26.90
     - -20.34
   * - root sum of squares
     - 3.81
     - 16.20
     - 17.09
     - 17.45
     - 16.23
   * - within -21.5 to +38.2
     - pass
     - pass
     - pass
     - pass
     - pass

The trimmed output is budgeted below, in percent of 10 uA, with the output
moved over 0.4 V to VDD and the supply over 1.62 to 1.98 V after the trim.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - After trim, %
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - mirror mismatch, 3 sigma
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
   * - half step
     - 1.54
     - 1.39
     - 1.72
     - 1.84
     - 1.30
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
   * - within +/-5
     - pass
     - pass
     - pass
     - pass
     - pass

At tt the 3-sigma mismatch line is 3.81% before the trim and 0.73% after
it. Most of it before the trim comes from the trim DAC's legs against the
core's unit leg, which is common to the four outputs and is removed by the
search.

3 Model against transistors
===========================

The benches give magnitudes, the largest change of any output over the sweep,
so the model's lines are compared in size. Their signs are held by the model
bench's agreement at 0.4 V, 0.9 V and VDD and at both supplies. Supply and
compliance must agree within 0.1 percentage point, a fiftieth of the trimmed
limit, or 25% of the transistor figure where that is larger. The pair
mismatch is the sigma of 30 fixed-seed samples, whose own 95% interval is
about +/-26%, so it must agree within 30%. The mismatch row samples the
typical corner alone. The figures are these.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Model / transistors, %
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_rlow
     - ff_hot_rhigh
   * - supply change, code 8
     - 0.0119 / 0.0107
     - 0.0105 / 0.0101
     - 0.0120 / 0.0116
     - 0.0112 / 0.0110
     - 0.0112 / 0.0108
   * - compliance change
     - 0.0303 / 0.0477
     - 0.0257 / 0.0415
     - 0.0359 / 0.0626
     - 0.0255 / 0.1084
     - 0.0483 / 0.0577
   * - pair mismatch sigma
     - 0.399 / 0.400
     -
     -
     -
     -
   * - verdict
     - pass
     - pass
     - pass
     - pass
     - pass

4 Observations
==============

Every line of the run is within its limit and every comparison within its
tolerance. Two points remain worth knowing.

The model's compliance line reads a quarter of the transistors' change at
ss_cold_rlow (0.026% against 0.108%). The model's lambda is a straight-line
slope through 0.9 V, and the output at the corner with the largest current
droops near 0.4 V, which a straight line does not follow. The difference is
0.083 percentage point, inside the tolerance.

The remainder before the trim reaches +4.2% at ss_cold_rlow, so the two
linear lines explain the untrimmed current only to within that. The documented
-15% of res_high_po gives +16.3% of current to first order, while
1/(1 - 0.15) is +17.6% before the loop factor, and M1's overdrive moves with
mobility at the slow corner.

5 Run
=====

The figures above are from ``make budget`` of 2026-12-25 on commit d3ce199,
the macro with all four leaf blocks drawn. It runs ``signoff sim
signoff/dapple_bias.toml model supply compliance mismatch --at temp=27 -j 2``
and ``signoff sim benches/budget.toml budget_devices --schematic --at temp=27
-j 2`` at all five corners, then ``python3 -m model.budget build/budget
build/budget_devices``. The first four benches simulate the four blocks as
extracted from their layout, and budget_devices reads device sizes and
operating points from the schematics. Against the previous run, on commit
201f4f3 with the trim DAC and distribution from their schematics, the
typical untrimmed output fell from +0.42% to +0.06% (the trim unit is
sized for 10.006 uA at code 8), the supply coefficient s fell from 0.036 to
0.030 %/V, and the transistors' pair sigma went from 0.367% to 0.400%.
