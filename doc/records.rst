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

The macro is simulated as in the sign-off, with all four leaf blocks
extracted from their drawn layout. Each output is held at 0.9 V, PD and RANGE are held low,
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

The error model described in the dapple-bias datasheet, section 8, runs beside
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

These figures come from ``signoff sim benches/drift.toml drift drift_model --corner tt,ss_cold,ff_hot -j 2 --out build/drift`` of 2026-12-25 on commit 142d568 with local changes,
with all four leaf blocks simulated from their drawn layout. The chosen code and the drift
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
     - 10.940
     - 10.006
     - 8.830
     - -21.09
     - -2008
     - -21.08
     - -2008
   * - ss_cold
     - ss
     - 1.62
     - high
     - 12
     - 11.028
     - 10.109
     - 8.942
     - -20.63
     - -1965
     - -20.63
     - -1965
   * - ff_hot
     - ff
     - 1.98
     - low
     - 4
     - 10.962
     - 10.049
     - 8.891
     - -20.62
     - -1964
     - -20.61
     - -1963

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
     - 10.940
     - 0.000
     - 11.028
     - 0.000
     - 10.962
     - 0.000
   * - -5
     - 10.644
     - 0.000
     - 10.737
     - 0.000
     - 10.673
     - 0.000
   * - 10
     - 10.346
     - 0.000
     - 10.444
     - 0.000
     - 10.382
     - 0.000
   * - 25
     - 10.046
     - 0.000
     - 10.148
     - 0.000
     - 10.088
     - 0.000
   * - 27
     - 10.006
     - 0.000
     - 10.109
     - 0.000
     - 10.049
     - 0.000
   * - 40
     - 9.745
     - 0.000
     - 9.850
     - 0.000
     - 9.792
     - 0.000
   * - 55
     - 9.442
     - 0.000
     - 9.550
     - 0.000
     - 9.494
     - 0.000
   * - 70
     - 9.137
     - 0.000
     - 9.247
     - 0.000
     - 9.194
     - 0.000
   * - 85
     - 8.830
     - 0.000
     - 8.942
     - 0.000
     - 8.891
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
     - 10.940
     - 10.940
     - 0.0000
     - 11.028
     - 11.028
     - +0.0004
     - 10.962
     - 10.962
     - -0.0007
   * - -5
     - 10.644
     - 10.643
     - -0.0009
     - 10.737
     - 10.737
     - +0.0003
     - 10.673
     - 10.673
     - -0.0002
   * - 27
     - 10.006
     - 10.006
     - -0.0007
     - 10.109
     - 10.109
     - -0.0003
     - 10.049
     - 10.049
     - -0.0010
   * - 55
     - 9.442
     - 9.442
     - 0.0000
     - 9.550
     - 9.550
     - +0.0002
     - 9.494
     - 9.494
     - +0.0001
   * - 85
     - 8.830
     - 8.830
     - +0.0031
     - 8.942
     - 8.942
     - +0.0009
     - 8.891
     - 8.891
     - +0.0049

The largest difference is +0.0049% at ff_hot, 85 C.

.. image:: plots/drift.png

.. drift record ends

3 Power-down and range changes
==============================

3.1 Method
----------

PD and RANGE are static pins (dapple-bias datasheet, section 2), and the
project's rows hold each of them at one level. The runs here change them
while the supply ramps or the macro runs. The bench is as in the sign-off:
the supply comes through its 5 ohm and 2 nH with 10 mV of ripple at 1 MHz,
each output is held at 0.9 V, and the trim code is 8. Every pin is driven
through 1 kohm. A pin that is high sits at the ideal source's voltage, so it
rises with the supply ramp as a pin driven from logic on the same supply
would, and PD and RANGE change with 1 ns edges. The transients use gear
integration, because the default integration rings falsely after these
edges. The four benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Change
     - Runs
   * - pd_ramp
     - PD high from the start of the supply ramp, released 20 us after its
       end
     - 1 us and 1 ms ramps, -20 and 85 C, both ranges
   * - pd_midramp
     - PD high from the start of the supply ramp, released when the source
       is halfway up
     - 1 us and 1 ms ramps, -20 and 85 C, both ranges
   * - pd_toggle
     - PD asserted from the running state at 20, 60 and 100 us and
       released at 30, 70 and 101 us, after a 1 us ramp
     - -20 and 85 C, both ranges
   * - range_step
     - RANGE toggled at 20 us, after a 1 us ramp, in each direction
     - the corner's own temperature

Each bench runs at the five corners of the specification. A wake runs from
PD falling until each output stays within 1% of its final value, which is
the mean over the last five ripple periods before PD is asserted again or
the run ends. An output whose final current stays below 1 uA has not woken,
and its run fails. The supply and output currents in power-down are the
means over five whole ripple periods that end one period before the
release. After a release halfway up the ramp, the settling is counted from
the source ramp reaching 1.62 V, as in the start-up row. The wakes and that
settling are held against the 10 us of the pd_wake and start-up rows. The
other figures carry no limit.

The run is started by ``make modes``, which writes section 3.2 and its plot.
It simulates every leaf block from its drawn layout, and with
``MODES_NETLIST=schematic`` every block from its schematic netlist. The
results below were made when only the core and start-up were drawn.

3.2 Results
-----------

.. modes record begins, written by doc/plots/make_plots.py modes

These figures come from ``signoff sim benches/modes.toml pd_ramp pd_midramp
pd_toggle range_step -j 2 --out build/modes`` of 2026-12-25 on commit 5388b0b,
with the core and start-up simulated from their drawn layout.

The four outputs of every run wake together (within 0.1 ns), and each table
gives the worst of them. Of the 100 wakes measured, none exceeds the 10 us of
pd_wake. The longest is 7.01 us (ss_cold, 85 C, 1 us ramp, RANGE low, held
through the ramp).

The supply and output currents with PD held high through the supply ramp, and
the wake after its release, are given below. The supply current is the larger
of the two ranges, and the output current the largest of both ramps, both
ranges and the four outputs.

.. list-table::
   :header-rows: 1
   :widths: 12 8 11 11 10 12 12 12 12

   * - Corner
     - Temp (C)
     - Supply, 1 us ramp (nA)
     - Supply, 1 ms ramp (nA)
     - Output (nA)
     - Wake, 1 us, RANGE low (us)
     - Wake, 1 us, RANGE high (us)
     - Wake, 1 ms, RANGE low (us)
     - Wake, 1 ms, RANGE high (us)
   * - tt
     - -20
     - 0.081
     - 0.084
     - 0.0019
     - 5.22
     - 4.94
     - 5.22
     - 4.94
   * - tt
     - 85
     - 0.899
     - 0.847
     - 0.0936
     - 5.51
     - 5.25
     - 5.50
     - 5.24
   * - ss_cold
     - -20
     - 0.071
     - 0.073
     - 0.0018
     - 6.80
     - 6.50
     - 6.80
     - 6.50
   * - ss_cold
     - 85
     - 0.544
     - 0.522
     - 0.0728
     - 7.01
     - 6.61
     - 7.00
     - 6.61
   * - ff_hot
     - -20
     - 0.097
     - 0.098
     - 0.0019
     - 4.12
     - 3.87
     - 4.12
     - 3.87
   * - ff_hot
     - 85
     - 1.566
     - 1.411
     - 0.1215
     - 4.44
     - 4.19
     - 4.42
     - 4.17
   * - ss_cold_rlow
     - -20
     - 0.071
     - 0.073
     - 0.0018
     - 4.98
     - 4.72
     - 4.98
     - 4.72
   * - ss_cold_rlow
     - 85
     - 0.563
     - 0.534
     - 0.0728
     - 5.12
     - 4.82
     - 5.11
     - 4.82
   * - ff_hot_rhigh
     - -20
     - 0.097
     - 0.098
     - 0.0019
     - 5.94
     - 5.62
     - 5.94
     - 5.62
   * - ff_hot_rhigh
     - 85
     - 1.489
     - 1.382
     - 0.1215
     - 6.36
     - 6.01
     - 6.34
     - 5.98

The largest supply current in power-down is 1.566 nA (ff_hot, 85 C, 1 us ramp,
RANGE low).

With PD released halfway up the supply ramp, the settling time counted from
the source ramp reaching 1.62 V is given below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 18 18

   * - Corner
     - Temp (C)
     - Settle, 1 us, RANGE low (us)
     - Settle, 1 us, RANGE high (us)
     - Settle, 1 ms, RANGE low (us)
     - Settle, 1 ms, RANGE high (us)
   * - tt
     - -20
     - 4.53
     - 4.29
     - 0.00
     - 0.00
   * - tt
     - 85
     - 4.81
     - 4.53
     - 0.00
     - 0.00
   * - ss_cold
     - -20
     - 5.29
     - 4.97
     - 0.00
     - 0.00
   * - ss_cold
     - 85
     - 5.73
     - 5.44
     - 0.00
     - 0.00
   * - ff_hot
     - -20
     - 3.74
     - 3.52
     - 0.00
     - 0.00
   * - ff_hot
     - 85
     - 4.03
     - 3.75
     - 0.00
     - 0.00
   * - ss_cold_rlow
     - -20
     - 3.81
     - 3.56
     - 0.00
     - 0.00
   * - ss_cold_rlow
     - 85
     - 4.12
     - 3.84
     - 0.00
     - 0.00
   * - ff_hot_rhigh
     - -20
     - 5.50
     - 5.22
     - 0.00
     - 0.00
   * - ff_hot_rhigh
     - 85
     - 5.80
     - 5.53
     - 0.00
     - 0.00

The longest settling is 5.80 us (ff_hot_rhigh, 85 C, 1 us ramp, RANGE low).
After the 1 ms ramp the outputs have settled before the source reaches 1.62 V
wherever the figure is zero. Every output ends between 7.32 and 27.04 uA, so
no core was left off.

The wakes after power-down entered from the running state are given below, in
the order of the three releases. The third follows a power-down of 1 us.

.. list-table::
   :header-rows: 1
   :widths: 14 8 13 13 13 13 13 13

   * - Corner
     - Temp (C)
     - RANGE low, wake 1 (us)
     - RANGE low, wake 2 (us)
     - RANGE low, wake 3 (us)
     - RANGE high, wake 1 (us)
     - RANGE high, wake 2 (us)
     - RANGE high, wake 3 (us)
   * - tt
     - -20
     - 5.16
     - 5.16
     - 5.13
     - 4.90
     - 4.90
     - 4.87
   * - tt
     - 85
     - 5.40
     - 5.40
     - 5.37
     - 5.15
     - 5.15
     - 5.11
   * - ss_cold
     - -20
     - 6.66
     - 6.66
     - 6.63
     - 6.42
     - 6.42
     - 6.39
   * - ss_cold
     - 85
     - 6.79
     - 6.79
     - 6.73
     - 6.50
     - 6.50
     - 6.46
   * - ff_hot
     - -20
     - 4.06
     - 4.06
     - 4.04
     - 3.82
     - 3.82
     - 3.80
   * - ff_hot
     - 85
     - 4.32
     - 4.32
     - 4.29
     - 4.07
     - 4.07
     - 4.04
   * - ss_cold_rlow
     - -20
     - 4.81
     - 4.81
     - 4.77
     - 4.58
     - 4.58
     - 4.54
   * - ss_cold_rlow
     - 85
     - 4.89
     - 4.89
     - 4.84
     - 4.62
     - 4.62
     - 4.58
   * - ff_hot_rhigh
     - -20
     - 5.88
     - 5.88
     - 5.86
     - 5.59
     - 5.59
     - 5.57
   * - ff_hot_rhigh
     - 85
     - 6.25
     - 6.25
     - 6.22
     - 5.87
     - 5.87
     - 5.82

The response to RANGE changing while running is given below. Start and final
are the means of the four outputs. The disturbance is the largest excursion
beyond both the starting and the final current, over the final current, and is
negative below them. It is set by a surge of a few ns through the switched
cascode gates into the 0.9 V source. Its peak lasts about 2 ns and depends on
the time step, so the next column leaves out the first 20 ns. The settling
time runs from the RANGE edge until each output stays within 1% of its final
current.

.. list-table::
   :header-rows: 1
   :widths: 15 14 11 11 13 13 11

   * - Corner
     - RANGE
     - Start (uA)
     - Final (uA)
     - Disturbance (%)
     - After 20 ns (%)
     - Settle (us)
   * - tt
     - low to high
     - 10.042
     - 20.083
     - +177
     - +17.1
     - 2.17
   * - tt
     - high to low
     - 20.083
     - 10.042
     - +142
     - -18.5
     - 2.23
   * - ss_cold
     - low to high
     - 9.929
     - 19.858
     - +65
     - +16.2
     - 2.40
   * - ss_cold
     - high to low
     - 19.858
     - 9.929
     - +94
     - -17.7
     - 2.41
   * - ff_hot
     - low to high
     - 10.116
     - 20.231
     - +242
     - +17.9
     - 1.99
   * - ff_hot
     - high to low
     - 20.231
     - 10.116
     - +194
     - -19.5
     - 2.04
   * - ss_cold_rlow
     - low to high
     - 13.519
     - 27.038
     - +60
     - +17.8
     - 1.68
   * - ss_cold_rlow
     - high to low
     - 27.038
     - 13.519
     - +46
     - -19.0
     - 1.68
   * - ff_hot_rhigh
     - low to high
     - 7.323
     - 14.647
     - +266
     - +16.1
     - 2.91
   * - ff_hot_rhigh
     - high to low
     - 14.647
     - 7.323
     - +264
     - -18.1
     - 2.86

.. image:: plots/range_step.png

.. modes record ends
