=====================
dapple-bias records
=====================

1 Scope
=======

This document records runs of dapple-bias that are too long for CI. Each is
started by its own make target, never by ``make test``, and each section
names the run that made its figures. The figures are report figures and hold
no limit of the specification. A corner whose run failed stays in its table
with the reason. The error model's own records (trim linearity at every code
and temperature, and a large mismatch sample) are in the dapple-bias model
records, and the signed error budget in the dapple-bias error budget.

2 Output current drift over temperature
=======================================

2.1 Method
----------

The macro is simulated as in the sign-off, with the core and start-up
extracted from their drawn layout and the trim DAC and distribution from
their schematic. Each output is held at 0.9 V, PD and RANGE are held low,
and the supply comes through the benches' usual source impedance. Three
corners are run: tt, ss_cold and ff_hot, each with its own process, supply
and passives.

At each corner the trim search first chooses the code at 27 C, the code
whose mean of the four outputs lies nearest 10 uA, exactly as the sign-off
trim bench does. That code is then held while a DC sweep moves the
temperature from -20 to 85 C in 1 C steps. An operating point taken at the
corner's own temperature must agree with the sweep there within 0.01%, or
the run fails. This shows that the sweep moves the devices and resistors as
the corner's temperature does.

The error model described in dapple-bias architecture, section 7, runs beside
the transistors at each corner and at -20, -5, 27, 55 and 85 C. At each of these
temperatures the model takes every parameter from its own block runs at that
corner and that temperature, so no parameter is carried from another
temperature. Its mean output at the code that the transistors' search chose
at 27 C, with the outputs at 0.9 V and the corner's supply, is set beside the
transistors' mean from the sweep. The difference is the model's current over
the transistors' less one, in percent.

The drift is the mean output current at 85 C less that at -20 C, divided by
the mean at 27 C. Divided again by the 105 C range it gives the drift per
degree in ppm/C. The drift percent of the transistors and that of the model
are each referred to their own mean output current at 27 C at the corner's
chosen code. The spread is the largest less the smallest of the four
outputs at one temperature. The run is started by ``make drift``, which also
writes section 2.2 and its plot from the run's tables.

2.2 Results
-----------

.. drift record begins, written by doc/plots/make_plots.py drift

These figures come from ``signoff sim benches/drift.toml drift drift_model --corner tt,ss_cold,ff_hot -j 2 --out build/drift`` of 2026-12-25 on commit 201f4f3,
with the core and start-up simulated from their drawn layout. The chosen code and the drift
at each corner, of the transistors and of the model, are given below.

.. list-table::
   :header-rows: 1
   :widths: 9 7 7 8 6 9 9 9 8 8 8 8

   * - Corner
     - Process
     - VDD (V)
     - Passives
     - Code
     - IOUT at -20 C (uA)
     - IOUT at 27 C (uA)
     - IOUT at 85 C (uA)
     - Drift (%)
     - Drift (ppm/C)
     - Model drift (%)
     - Model drift (ppm/C)
   * - tt
     - tt
     - 1.80
     - typical
     - 8
     - 10.989
     - 10.042
     - 8.852
     - -21.28
     - -2027
     - -21.28
     - -2027
   * - ss_cold
     - ss
     - 1.62
     - high
     - 11
     - 10.800
     - 9.898
     - 8.752
     - -20.69
     - -1971
     - -20.69
     - -1971
   * - ff_hot
     - ff
     - 1.98
     - low
     - 4
     - 11.009
     - 10.083
     - 8.912
     - -20.80
     - -1981
     - -20.79
     - -1980

At every corner measured the current falls steadily from -20 to 85 C. The four outputs
agree to the last digit given, since the run has no mismatch.

The mean of the four outputs and their spread at each corner's code are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 12 10 12 10

   * - Temperature (C)
     - tt: IOUT (uA)
     - tt: spread (nA)
     - ss_cold: IOUT (uA)
     - ss_cold: spread (nA)
     - ff_hot: IOUT (uA)
     - ff_hot: spread (nA)
   * - -20
     - 10.989
     - 0.000
     - 10.800
     - 0.000
     - 11.009
     - 0.000
   * - -5
     - 10.688
     - 0.000
     - 10.514
     - 0.000
     - 10.715
     - 0.000
   * - 10
     - 10.386
     - 0.000
     - 10.227
     - 0.000
     - 10.420
     - 0.000
   * - 25
     - 10.082
     - 0.000
     - 9.937
     - 0.000
     - 10.122
     - 0.000
   * - 27
     - 10.042
     - 0.000
     - 9.898
     - 0.000
     - 10.083
     - 0.000
   * - 40
     - 9.777
     - 0.000
     - 9.644
     - 0.000
     - 9.823
     - 0.000
   * - 55
     - 9.470
     - 0.000
     - 9.349
     - 0.000
     - 9.521
     - 0.000
   * - 70
     - 9.162
     - 0.000
     - 9.052
     - 0.000
     - 9.217
     - 0.000
   * - 85
     - 8.852
     - 0.000
     - 8.752
     - 0.000
     - 8.912
     - 0.000

The model's mean output at each corner's code is compared with the transistors' below. The
difference is the model's current over the transistors' less one.

.. list-table::
   :header-rows: 1
   :widths: 10 11 10 11 11 10 11 11 10 11

   * - Temperature (C)
     - tt: transistors (uA)
     - tt: model (uA)
     - tt: difference (%)
     - ss_cold: transistors (uA)
     - ss_cold: model (uA)
     - ss_cold: difference (%)
     - ff_hot: transistors (uA)
     - ff_hot: model (uA)
     - ff_hot: difference (%)
   * - -20
     - 10.989
     - 10.989
     - +0.0002
     - 10.800
     - 10.800
     - 0.0000
     - 11.009
     - 11.008
     - -0.0008
   * - -5
     - 10.688
     - 10.688
     - -0.0005
     - 10.514
     - 10.515
     - +0.0003
     - 10.715
     - 10.715
     - -0.0004
   * - 27
     - 10.042
     - 10.042
     - -0.0002
     - 9.898
     - 9.898
     - -0.0001
     - 10.083
     - 10.083
     - -0.0005
   * - 55
     - 9.470
     - 9.470
     - +0.0001
     - 9.349
     - 9.349
     - +0.0003
     - 9.521
     - 9.521
     - +0.0001
   * - 85
     - 8.852
     - 8.852
     - +0.0029
     - 8.752
     - 8.752
     - +0.0010
     - 8.912
     - 8.912
     - +0.0049

The largest difference is +0.0049% at ff_hot, 85 C.

.. image:: plots/drift.png

.. drift record ends
