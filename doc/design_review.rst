==========================
dapple-bias design review
==========================

1 Review of the plan
====================

The plan was reviewed before any design work by reading and hand
calculation. The table below keeps each failing case that was found, its
severity, the fix, and the run that now covers it. The figures come from the
first sign-off run named in section 3, on schematic netlists, unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Run and figure
   * - Core M2 branch has no headroom at 1.62 V in the classic core
     - critical
     - An nfet follower lifts M2's drain D above VPB. Its body sits in an
       isolated p-well on its source (design notes, section 6).
     - supply bench, codes 0, 8 and 15: least working supply 1.36 V at tt and
       1.50 V at ss_cold_rlow, V(D) - V(X) 0.61 V at tt and 0.32 V at
       ss_cold_rlow. startup bench, 1 ms ramp, -20 C: settled before VDD
       reached 1.62 V at every corner.
   * - Start-up kick blocked by the cascodes
     - critical
     - KICK pulls VPC and, through Rb, VPB. Two more start-up devices lift Y
       and pull D down (section 2, and design notes, section 12).
     - startup bench, 1 ms ramp at tt and ss_cold, -20 C: X ends at 0.596 V
       and 0.607 V. trim bench: V(X) printed at every code from an
       operating point, 0.53 to 0.58 V over the corners at 27 C.
   * - Gate-line filter too slow for start-up
     - critical
     - R_f = 50 kohm and C_f = 10 pF (0.50 us nominal), cascode line 2 pF,
       reference gate outside the filter (design notes, section 8).
     - startup bench, 1 us ramp: 6.11 and 6.38 us at ff_hot_rhigh, 5.64 and
       5.83 us at ss_cold (-20 and 85 C). V(VNB) and V(VNC) printed.
   * - Start-up figure's time reference undefined
     - major
     - t0 from the source ramp, final value over whole ripple periods,
       figure max(0, t_settle - t0).
     - startup bench at every corner, both ramps. tests/test_measure_settle.py:
       known waveforms from above and below, settled before t0, with ripple,
       and garbled inputs that must fail.
   * - SENSE had no rising core node
     - major
     - The core exports X, which drives the release nfet.
     - startup bench, every corner and both ramps: injector current after
       release at most 11 pA at ff_hot_rhigh, 85 C (0.1% of I is 10 nA). It
       is read through ammeters at the start-up's ports and averaged over
       five ripple periods, so it holds junction leakage and what remains of
       the ripple's displacement current.
   * - Trim steering switches starved by body effect
     - major
     - Each switched leg is turned on and off at its cascode gate.
     - supply bench at ss_cold_rlow: change 0.03% or less at codes 8 and 15.
       trim bench at ss_cold_rlow: steps of 0.36 to 0.40 uA (3% of 12.4 uA)
       over all 16 codes.
   * - VCO load parks IOUT below 0.4 V
     - major
     - The VCO input diode is a pfet_01v8_lvt of 16/8.
     - vco bench at ss_cold_rlow: V(IOUTk) 0.58 V at 12.4 uA.
   * - Output-device noise allocation too small
     - minor
     - Output devices of 20/8 (160 um2).
     - noise bench: 4.5 pA/rtHz at tt, 5.1 pA/rtHz at most. A .noise run
       with per-device terms at tt showed thermal noise from every poly
       resistor (filter resistor 2.7 pA/rtHz, each core segment 0.19
       pA/rtHz).
   * - Two numbers in the plan slightly off
     - minor
     - Corrected in the plan. Neither failed a row.
     - None needed.

2 Second review of the plan
===========================

A second reading of the plan found two more cases. Each was run at the
corner that would show it.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Run and figure
   * - The stability row never tested the follower loop (D, follower, VPB,
       pfet leg into D). It held, with 20 to 38 degrees at tt and 4 MHz
       crossover.
     - critical
     - Follower current 5 uA and width 10 um, 7.2 pF on D to VDD through a
       7.4 kohm zero resistor (design notes, section 5).
     - loop bench breaks both loops and prints both margins: follower loop
       76 degrees at tt and 67.6 degrees at worst (ff_hot), main loop 74
       degrees at tt.
   * - The start-up could not turn the mirror on, because the follower held
       VPB up. It held: without a seed into Y the macro stayed at zero
       current at ss_cold for both ramps and both temperatures.
     - critical
     - bias_startup drives Y from VDD through an nfet gated by N (port
       SEED), keeps the KICK pull-down, and pulls D down (port DRAIN).
     - startup bench at every corner, both ramps and both temperatures:
       6.38 us at most. The case itself was run once with the seed device
       removed from a copy of the cells (signoff sim, ss_cold): X stayed
       below 0.2 mV.

3 Runs
======

The figures of sections 1 and 2 come from the first sign-off run,
``signoff run signoff/dapple_bias.toml -j 8`` of 2026-12-25, on schematic
netlists with estimated wire loads, all five corners and mismatch with 30
fixed seeds, before the saturation margins were mended (section 4) and before
the core was drawn. That run ended SIGNOFF OPEN, with every row met except
model_agreement, which had no model then and stood in the pending list.

The macro with the mended sizes and the drawn core and start-up was run by
``signoff run signoff/dapple_bias.toml -j 4`` and ``signoff run
signoff/bias_core.toml -j 4`` of 2026-12-25 on commit b45d36b. The first
ended SIGNOFF OPEN with every row met except model_agreement, the second
SIGNOFF PASS. With the error model, its own row and the circuit faults
added, ``signoff run signoff/dapple_bias.toml -j 2`` on commit fbe1e65 ended
SIGNOFF PASS. The figures are in the datasheet, section 4.

The crossings of the specification's ranges that the corners leave out were
run once, outside CI, on the cells, layout and benches of commit b45d36b,
with the core and start-up extracted from their layout, by ``make crossings
JOBS=7`` (benches/crossings.toml) for every bench but pushing. A sampled row
runs at the first crossing alone in that command, so the mismatch row was
run again at all six crossings by ``signoff sim benches/crossings.toml
mismatch`` with ``--corner`` naming them, 30 fixed seeds at each. The
crossings were ff at 85 C with 1.62 V (res low and res high), ss at -20 C
with 1.98 V (res high and res low), and tt at 1.8 V with low and with high
passives. Every row held. The vco figure is taken at 27 C, as in the
function_corners row. The quiescent row is specified at the typical corner
alone, so its crossing figures are given for information. The pushing bench,
a stretch row, was not run at the crossings.

The table below gives the worst figure of each row over the crossings.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 44

   * - Row
     - Limit
     - Worst
     - Crossing
   * - iout_trimmed
     - 9.5 to 10.5 uA
     - 10.17 uA
     - ss, -20 C, 1.98 V, res low (lowest 9.90 uA)
   * - supply_change
     - at most 2 %
     - 0.017 %
     - ff, 85 C, 1.62 V, res low, code 8
   * - supply_sensitivity
     - at most 10 %/V
     - 4.28 %/V
     - ff, 85 C, 1.62 V, res high
   * - startup
     - at most 10 us
     - 6.40 us
     - ff, 85 C, 1.62 V, res high, 1 us ramp
   * - compliance
     - at most 2 %
     - 0.118 %
     - ff, 85 C, 1.62 V, res low
   * - core_stability
     - at least 45 deg
     - 68.0 deg
     - ff, 85 C, 1.62 V, res low
   * - noise
     - at most 10 pA/rtHz
     - 5.17 pA/rtHz
     - ss, -20 C, 1.98 V, res low
   * - mismatch
     - sigma at most 1.5 %
     - 0.45 %
     - ss, -20 C, 1.98 V, res high, 30 samples
   * - quiescent
     - at most 60 uA
     - 53.3 uA
     - ss, -20 C, 1.98 V, res low, code 15
   * - function_corners
     - 7.85 to 13.8 uA
     - 8.37 uA
     - ff, 27 C, 1.62 V, res high (highest 12.42 uA at ss, 27 C, 1.98 V,
       res low)

4 Review of the first transistor-level macro
============================================

The first transistor-level macro was reviewed with decks of the review's
own, run with ``signoff sim`` at the corners and crossings. Its saturation
margin case changed the sizes of the core. The trapezoidal ringing case
changed how the benches integrate. The last two cases asked for figures in
the datasheet, not for a change to the design. Each was run once, outside
CI, from benches/datasheet.toml, a configuration that includes the locked
corners and declares rows without limits. Both ran with the core and
start-up simulated from their drawn layout (``make layout`` first), and with
the trim DAC and distribution from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Run and figure
   * - Saturation margin below the plan's 0.1 V at ss_cold_rlow: 39 mV on
       the cascode into Y, 69 to 72 mV on the pfet mirror devices
     - major
     - M2 of 40/1 in an isolated p-well tied to X, which lowers V(Y) from
       1.289 to 1.160 V at ss_cold_rlow. Rb of 47 kohm, 0.22 V from VPB to
       VPC (design notes, section 13).
     - ``make margins`` on the schematic, codes 0, 8 and 15, least
       Vds - Vdsat of core, trim DAC and distribution: 106, 108 and 152 mV
       at ss_cold_rlow, 104, 105 and 107 mV at ff_hot_rhigh. supply bench
       at tt and ss_cold_rlow: least working supply 1.36 and 1.50 V, held
       to 1.52 V by the project's row supply_headroom. These are
       ``signoff sim`` runs on the changed schematic cells, before the core
       was drawn.
   * - Trapezoidal integration rings falsely on a stepped output: an ideal
       source stepping IOUT0 with 1 ns edges made the current alternate by
       about 1.8% between time points.
     - minor
     - Every transient bench with a fast edge on an ideal source uses gear.
       The benches of the sign-off have none (their supply ramps are 1 us
       or 1 ms and the VCO edges are made inside the rings), so each was
       checked once with gear, and its deck says so.
     - ``signoff sim signoff/dapple_bias.toml BENCH --corner tt`` with
       method=gear against the default, on the schematic cells before the
       core was drawn: startup 4.846 against 4.858 us, quiescent 39.635
       against 39.636 uA, vco 32.636 against 32.638 MHz, pushing 0.0104
       against 0.0103. The code-step deck below, which has 1 ns edges,
       runs with gear.
   * - A trim code change disturbs the core through VPC: the switch gates'
       charge lands on a core node, and the outputs fall before they move
       to the new current.
     - minor
     - None in the design, since the trim word is static by the
       specification. The datasheet gives the disturbance and its settling
       time (datasheet, section 4.1).
     - ``signoff sim benches/datasheet.toml code_step --corner tt,ff_hot
       -j 2``, benches/code_step.sp, every bit toggling through 1 kohm with
       1 ns edges, outputs at 0.9 V, gear integration. Code 0 to 15: dip
       6.64% and settled within 1% in 3.02 us at tt, 4.25% and 2.60 us at
       ff_hot. Code 8 to 7: dip below the final current 6.55% and 0.70 us
       at tt, 5.32% and 0.63 us at ff_hot (9.4% and 7.9% below the
       starting current). X dips 4.4 to 5.1%. No ringing.
   * - 1 MHz is not the worst ripple frequency: the sensitivity peaks near
       the main loop's crossover.
     - minor
     - None needed for the row, which is bounded at 1 MHz. The datasheet
       gives the sensitivity against frequency with its peak (datasheet,
       section 4.2).
     - ``signoff sim benches/datasheet.toml psrr_sweep -j 2``,
       benches/psrr_sweep.sp, 1 kHz to 300 MHz at 40 points a decade,
       codes 8 and 15, all five corners. Highest peak 4.88 %/V at 1.78 MHz
       (ff_hot, code 15). Peaks of 3.84 to 4.88 %/V between 1.19 and
       2.99 MHz at every corner, against 2.39 to 4.37 %/V at 1 MHz. At
       ss_cold_rlow, code 15, the peak is 4.43 %/V at 2.67 MHz. Every value
       of the sweep stays below 5 %/V.

5 Review of the plan for the drawn core
=======================================

The plan for the drawn core and the model was read against the sign-off
manual and source before the core was drawn. The table gives the five cases
found, three on the drawn core and two on the error model.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Run and figure
   * - Benches named devices inside cells that are now extracted: the
       start-up bench read the release current from a device of the
       start-up, and the loop bench found M2's source in one terminal
       position, while Magic writes drain and source in either order.
     - critical
     - The start-up bench wires the four cells itself, with 0 V ammeters
       in the kick, seed and drain lines. The loop break takes M2 and the
       follower by gate net and either channel terminal, counts the fingers
       that it moved, and stops when any finger is left. pytest cases hold
       a schematic netlist, a Magic netlist and one that must be refused.
     - The run of section 3 on the extracted core: the loop bench broke
       4 fingers of M2 and 1 of the follower at every corner, and the
       release current stayed at 16 pA at most against 10 nA. No bench
       reads a device vector, which a test of every deck checks.
   * - The core_startup deck lacked the undrawn cells, so a configuration
       that lists only the core and start-up could not simulate the top.
     - critical
     - Every deck includes all four leaf files and the top. signoff drops
       a deck's own copy of a listed cell.
     - core_startup in ``signoff run signoff/bias_core.toml``, run of
       section 3: met at every corner, 6.43 us at worst (ff_hot_rhigh,
       1 us ramp, 85 C).
   * - A schematic fault in a drawn cell is never simulated, because the
       sign-off simulates the drawn cell's extraction.
     - major
     - The circuit fault goes into bias_distribution, which stays
       schematic: output 3's bottom mirror device drawn at l=7 instead of
       l=8. The layout fault goes into the layout script: one finger of
       the pfet mirror into Y drawn on the leg into D.
     - ``signoff run signoff/dapple_bias.toml --only faults -j 2`` on commit
       8005025: iout_trimmed failed at all five corners, output 3 at
       11.0 uA at ss_cold_rlow. The faults item of ``signoff run
       signoff/bias_core.toml`` on commit b45d36b: LVS failed on the
       faulted layout.
   * - The model's agreement cannot catch a slip that the model measures: a
       block's slip moves the model, which takes that block's parameter from
       its run, and the transistors together.
     - major
     - A row of the project's own judges a figure of the model itself, its
       trimmed output current after its own code search (9.5 to 10.5 uA at
       27 C, every corner). The model fault is aimed at it: the trim DAC's
       fixed leg drawn with two of its three fingers.
     - ``signoff run signoff/dapple_bias.toml -j 2`` on commit fbe1e65: the
       fault was caught by model_trimmed at 8.04 uA (ff_hot_rhigh), and a
       ``signoff sim`` of the model bench on a patched copy gave
       model_agreement 0.08% there. Clean, model_trimmed held 9.90 to
       10.17 uA.
   * - Two parameters checked against themselves, and the resistor line
       without the loop factor: lambda and s from the macro's own sweeps,
       compared where both terms vanish.
     - major
     - lambda comes from the distribution alone with one output swept from
       0.4 V to VDD, and s from the core, trim DAC and distribution each run
       at 1.62 and 1.98 V. The agreement is judged at outputs of 0.4 V,
       0.9 V and VDD and supplies of 1.62 and 1.98 V. The threshold and
       resistor lines of the budget carry 1/(1 - 1/(gm1 R)).
     - model bench at every corner on the extracted core (run on commit
       fbe1e65): model_agreement at most 0.107% (ff_hot). ``make budget``
       on commit 17e7dc1: resistor line +16.33% at ss_cold_rlow (loop factor
       1.0885) against 15% without it, and the model's supply and compliance
       lines beside the macro's supply and compliance benches, within
       0.1 percentage point. lambda and s are 0.03 to 0.05 %/V, so a wrong
       sign of either would move model_agreement by about 0.2% at most,
       below its 2%. The signs are held by the pytest cases of the model's
       equations instead.

6 Review of the drawn core, the model and the documents
=======================================================

The landed macro with its drawn core and start-up, the model and the
documents were run again and read by three reviewers who had no part in
them. None found a serious fault in the circuit. The table gives the seven
findings, what was done, and the run that covers each. Two of them belong
to the top cell, and stay open in signoff/pending until it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Run and figure
   * - Supply sensitivity rests on a cancellation at X. Extra capacitance
       from VDD to X of 0, 140, 280 and 560 fF gave 3.24, 2.98, 4.86 and
       10.19 %/V at ff_hot, code 15, so VDD wiring over X, M2's p-well or R
       in the top cell could break the row. The p-well junctions are not
       extracted.
     - major
     - Open, with the top cell: VDD routing kept off the core or crossing it
       above a VSS shield, an obstruction in the LEF, and one psrr run with
       the estimated well junctions added at the bench.
     - Not run yet. The top-cell row macro_sensitivity stands in
       signoff/pending (macro_top). The psrr row now judges codes 0, 8 and
       15 on the extracted core and start-up, 4.89 %/V at worst
       (ff_hot_rhigh, code 15), in the run of section 8.
   * - Supply sensitivity judged at code 8 and the corner's supply only,
       while the worst is at code 15.
     - minor
     - The psrr bench runs codes 0, 8 and 15 at every corner. The 1.62 V
       ff crossing stays in the crossings run.
     - Run of section 8: supply_sensitivity 2.94 to 3.30 %/V at tt and
       4.23, 4.42 and 4.89 %/V at ff_hot_rhigh for codes 0, 8 and 15.
   * - Mirror rows keep one leg on the diffusion edge and on the outside,
       and the cascode row is 4 um off the mirror's centroid.
     - minor
     - The mirror is drawn in two rows, [Y D D Y] over [D Y Y D], each row
       ending in a dummy finger on its own diffusion, and the cascode row
       (Y Y D D D D Y Y) is centred over the mirror. The dummies share a
       leg's drain strip, so the schematic lists them (design notes,
       section 21).
     - Run of section 9: LVS of bias_core matches, core_startup 5.83 us at
       worst, and the mismatch row 0.40% at tt. The mismatch figure moves
       with the number of drawn devices, not with the pattern (design
       notes, section 22).
   * - Core and start-up take 11,080 um2 with 2,100 um2 empty under the
       plates.
     - minor
     - Open, with the top cell, which places the start-up's devices under
       CY.
     - Not run yet. bias_core is 9,733 um2 and bias_startup 1,430 um2 in
       the run of section 8 (the start-up grew by 84 um2 for its power-down
       devices).
   * - Skipped checks and the temperature limit of the trim were not
       written down, and several figures named no run.
     - major
     - The datasheet states the checks that were not run and why, the trim
       temperature and the drift, and the run and commit of every figure.
       Magic's antenna check runs once outside CI (``make antenna``).
     - Datasheet sections 1, 8 and 9, read against the run of section 8.
       ``make antenna`` on commit 4a1f19f: 0 antenna violations on
       bias_core and on bias_startup.
   * - The model bench's worst picks had no known-answer test.
     - minor
     - Both picks are measurement code (measure/worst.py) with known
       answers, unequal values in both orders and garbled inputs.
     - tests/test_measure_worst.py in pytest.
   * - Outputs sink 5 to 6 uA with VDD held at 1.0 to 1.2 V, below the
       supply range.
     - minor
     - A datasheet note. PD held high through a brown-out keeps the outputs
       off.
     - Datasheet section 6.2, from a brown-out run at 1.0 and 1.2 V with PD
       low and high. pd_output, 0.14 nA at worst with PD high in the run of
       section 8.

7 Review of the plan for power-down, the second range and the drawn macro
=========================================================================

The plan for the two modes and for drawing the whole macro was read by one
reviewer who had no part in it, working by hand calculation. No serious
fault was found in power-down. The table gives the four findings. Two of
them are mended in the circuit now, and two belong to the drawing of the
trim DAC and the distribution, which are now drawn.

.. list-table::
   :header-rows: 1
   :widths: 22 8 30 40

   * - Failing case
     - Severity
     - Fix
     - Run and figure
   * - The RANGE transmission gate is off at ss_cold, where VNC sits at
       1.03 to 1.09 V, so the second cascode gates charge through nanoamps
       for tens of microseconds.
     - serious
     - The gate's p-half is a pfet_01v8_lvt (1/0.5), and every RANGE-high
       bench prints V(VNC) less each second cascode gate.
     - Run of section 8: pd_wake at most 7.11 us and range_startup at most
       5.31 us at every corner and temperature. The gate difference stays
       under 0.01 mV at the end of every wake, start-up and VCO run with
       RANGE high, against 10 mV.
   * - The locked function and start-up rows cannot hold 20 uA outputs,
       and a 16/8 VCO diode would park IOUT below 0.5 V at 24.8 uA.
     - serious
     - The locked rows stay at RANGE low. The project adds
       range_function_typical, range_function_corners and range_startup,
       and the RANGE-high VCO load has twice the input widths.
     - Run of section 8: 20.09 uA at tt, 16.75 to 24.83 uA over the
       corners, IOUT at 0.574 V at ss_cold_rlow with 24.8 uA.
   * - A 76% fixed leg cannot be made of whole 24% units.
     - major
     - Every leg is built of one 9.53/2 unit under a 9.53/1 cascode, and the
       fixed leg is three units in parallel with a six-unit stack, its odd
       unit at the array's centre.
     - Run of section 9: iout_trimmed 9.88 to 10.11 uA and trim_iout on the
       drawn DAC 9.91 to 10.08 uA. The transfer is monotonic at every
       corner, 10.006 uA at code 8 at tt, and the model's records give a
       worst DNL of 0.25 LSB over -20 to 85 C.
   * - C_f cannot cover the distribution array once it shrinks, and the
       second pairs add gate capacitance to VNB.
     - major
     - R_f is set from the whole VNB capacitance now: 10 pF of C_f and
       about 7 to 8 pF of eight bottom gates (0.89 pF each in saturation,
       1.12 pF in triode) with 30 kohm, a time constant near 0.55 us.
       Drawn, C_f covers the whole array at 13.2 pF, its edges outside
       every row, and R_f is 25.5 kohm for a time constant near 0.56 us
       (design notes, section 25).
     - Run of section 9: distribution_mismatch 0.38%, range_ratio 2.000,
       startup 6.01 us and pd_wake 7.58 us at worst, supply_sensitivity
       5.12 %/V at worst.

8 Runs of the power-down and second range
=========================================

The figures of sections 6 and 7 come from ``signoff run
signoff/dapple_bias.toml -j 6`` and ``signoff run signoff/bias_core.toml
-j 3`` of 2026-12-25 on commit 064e56b, with the core and start-up extracted
from their layout and the trim DAC and distribution simulated from their
schematics. Both ended SIGNOFF PASS. The gate capacitances of section 7 come
from an operating point of the schematic at tt, read once while sizing R_f.

The crossings of the specification's ranges were run again once, outside
CI, on commit 201f4f3 by ``make crossings JOBS=2``, with the powerdown, wake
and range benches added, and the mismatch row again at all six crossings by
``signoff sim benches/crossings.toml mismatch``. Every row held. The worst
figure of each row is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 14 44

   * - Row
     - Limit
     - Worst
     - Crossing
   * - iout_trimmed
     - 9.5 to 10.5 uA
     - 10.17 uA
     - ss, -20 C, 1.98 V, res low (lowest 9.90 uA)
   * - supply_change
     - at most 2 %
     - 0.017 %
     - ff, 85 C, 1.62 V, res low, code 8
   * - supply_sensitivity
     - at most 10 %/V
     - 5.27 %/V
     - ff, 85 C, 1.62 V, res high, code 15
   * - startup
     - at most 10 us
     - 5.51 us
     - ff, 85 C, 1.62 V, res high, 1 us ramp
   * - compliance
     - at most 2 %
     - 0.118 %
     - ff, 85 C, 1.62 V, res low
   * - core_stability
     - at least 45 deg
     - 67.8 deg
     - ff, 85 C, 1.62 V, res low
   * - noise
     - at most 10 pA/rtHz
     - 4.84 pA/rtHz
     - ss, -20 C, 1.98 V, res low
   * - mismatch
     - sigma at most 1.5 %
     - 0.41 %
     - ss, -20 C, 1.98 V, res high, 30 samples
   * - quiescent
     - at most 60 uA
     - 53.2 uA
     - ss, -20 C, 1.98 V, res low, code 15
   * - function_corners
     - 7.85 to 13.8 uA
     - 8.37 uA
     - ff, 27 C, 1.62 V, res high (highest 12.42 uA at ss, res low)
   * - pd_supply
     - at most 20 nA
     - 1.02 nA
     - ss, -20 C, 1.98 V, res high
   * - pd_output
     - at most 1 nA
     - 0.14 nA
     - tt, res high
   * - pd_wake
     - at most 10 us
     - 7.13 us
     - ff, 85 C, 1.62 V, res high, RANGE low
   * - range_ratio
     - 1.96 to 2.04
     - 2.000
     - every crossing
   * - range_compliance
     - at most 2 %
     - 0.118 %
     - ff, 85 C, 1.62 V, res low

9 Runs of the drawn blocks
==========================

The trim DAC and the distribution are drawn, the core's mirror is redrawn,
and every bench now simulates the extraction of all four leaf blocks. The
figures of findings 21, 28 and 29 in sections 6 and 7 come from ``make
signoff JOBS=6`` of 2026-12-25 on commit d3ce199, which ran the
configurations bias_core, bias_trim, bias_distribution and dapple_bias in
signoff/, and all four ended SIGNOFF PASS. The trim DAC's DNL comes from ``make
records`` on the same commit (the dapple-bias model records, section 2).

10 Review of the four drawn leaves
==================================

The landed macro with all four leaf blocks drawn was run again, and its
GDS, extraction and documents read, by three reviewers who had no part in
it. None found a serious fault in the circuit. The table gives the eleven
findings, and a twelfth (49) from the datasheet's own runs repeated later.
Those that belong to later work are marked open, with the part that will
answer them.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 28 39

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - 30
     - The gap between CY and CD runs across M2 and the follower. CD's
       bottom plate DZ carries the supply ripple, and the extraction gave
       X to DZ 5.07 fF and Y to DZ 9.76 fF.
     - major
     - R, M2, the follower, the X pull-down and M1 stand under CY. The
       cascode row's fingers lie under a met2 shield on VSS, and the X and
       Y spines end under CY (design notes, section 29).
     - Run of section 12: X to DZ under 0.002 fF and Y to DZ 0.26 fF,
       supply_sensitivity at most 5.29 %/V at codes 0, 8 and 15 and every
       corner.
   * - 31
     - Output 3's route runs over VNC (11.6 fF against 1.6 fF for the
       other outputs), so the outputs part above 100 MHz.
     - major
     - Each output leaves the array on its own track between VSS tracks,
       clear of ICAS, VNB and the MID nets (design notes, section 35). The
       project row supply_sensitivity_band judges all four outputs over
       10 kHz to 100 MHz at codes 0, 8 and 15 on the leaves. Its run on the
       extracted top comes with the top cell (signoff/pending).
     - Run of section 12: every output couples 1.22 to 1.27 fF to ICAS.
       Run of section 13: supply_sensitivity_band at most 5.43 %/V (ff_hot,
       code 15), with the four outputs within 0.01 %/V of each other.
   * - 32
     - Datasheet figures made on older netlists.
     - serious
     - Open. The datasheet runs are to be regenerated on the final
       netlists with the release.
     - Not run yet. Datasheet, section 9, names the sections whose runs
       predate the drawn blocks.
   * - 33
     - No check sees a broken matching pattern.
     - major
     - The centroid test reads the built GDS and holds each matched leg's
       centroid on its reference's.
     - Run of section 12: 48 checks within 5 nm. A planted swap of one Y
       and one D mirror finger, which LVS matches, moves the leg into D by
       3.4 um in x and 7.1 um in y and fails the test.
   * - 34
     - The settling measure cannot see a dead output.
     - major
     - An output under 3 uA (6 uA with RANGE high) at the end of its run is
       dead, and is given the span of its run after t0, at least 20 us, so
       its row fails. Each deck writes its range beside t0 (design notes,
       section 45).
     - Known-answer tests of the measure in pytest. Run of section 13: the
       planted kick fault leaves every output dead and core_startup reads
       50 to 232 us, so the fault is caught.
   * - 35
     - Saturation margin under 0.1 V at ff_hot.
     - minor
     - The pfet cascodes of the core and the trim DAC are 0.8 um long and
       Rb is 94.8 um, and ``make margins`` reads the extracted blocks at all
       five corners (design notes, section 44).
     - Run of section 13: at least 108.9 mV in the core, 115.9 mV in the
       trim DAC and 106.2 mV in the distribution.
   * - 36
     - Printed bounds that no row judges (gate_gap_mv, release_na).
     - minor
     - The project rows range_gate_gap (start-up bench),
       range_gate_gap_wake (wake bench) and startup_release judge them,
       since a row names one figure.
     - Run of section 13: gate gap at most 0.0012 mV after start-up and
       0.0014 mV after wake, release current at most 0.013 nA.
   * - 37
     - The model's block runs are a second bench system.
     - major
     - Open, for the model's block decks.
     - Not run yet.
   * - 38
     - The second range sits 24.5 um off the reference's centroid, and the
       trim legs differ by 25.3 um in y.
     - minor
     - The second range's rows stand one above and one below the first
       range's (design notes, section 34). The trim's y offsets are stated
       in the datasheet, section 7.
     - Run of section 12: every output of both ranges within 5 nm of the
       reference in x and y. Trim legs at 12.66 um above or below the
       array's centre, 0.005 LSB at most for a switched leg at 0.5% per
       100 um.
   * - 39
     - "The extracted core is the pessimistic case" rests on one point.
     - minor
     - Open, with the top cell's psrr run with the junction estimates.
     - Not run yet.
   * - 40
     - Single cuts, a fault that is a redesign, and wording.
     - minor
     - Supply ties and output paths carry two cuts for each via. The
       short output bottom fault is one value in the schematic and one in
       the layout (design notes, section 38). The README and the
       datasheet, section 7, are corrected. The start-up under CY belongs
       to the top cell and is open.
     - Run of section 12: DRC and LVS clean on every drawn cell, and every
       fault caught.
   * - 49
     - Datasheet sections 4.1 and 4.2 quoted runs made before the trim DAC
       and the distribution were drawn.
     - minor
     - Both runs repeated on the committed netlists.
     - code_step and psrr_sweep of ``make datasheet-runs`` on commit
       251a590: up to 10.25 %/V at 300 MHz.

11 Review of the repair plan
============================

The repair plan was read by one reviewer who had no part in it, working by
reading, hand calculation and the GDS. The table gives its eight findings.

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 28 39

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - 41
     - A function-band floor on settling rejects working outputs at 85 C.
     - serious
     - The floor is 3 uA (6 uA with RANGE high), from the range that each
       deck writes into its table.
     - Run of section 13: the least working output at the end of a
       start-up or wake run is 7.33 uA (14.65 uA with RANGE high), at
       ff_hot_rhigh and 85 C, and every start-up and wake row is met.
   * - 42
     - A sensitivity row to 300 MHz cannot be met by any layout.
     - serious
     - The band row ends at 100 MHz. It is judged on the leaves, and its
       run on the extracted top comes with the top cell (signoff/pending).
     - Run of section 13: at most 5.43 %/V on the leaves.
   * - 43
     - Clearing the CY and CD gap off M2 takes the start-up's window.
     - major
     - CY, CD, M2 and the window were planned together, with CY and CD
       unchanged (design notes, section 32).
     - Run of section 12: a free window of 61.2 by 26.3 um (1,614 um2)
       under CY. A trial assembly of the core and the start-up, without
       top-level routes, took 9,773 um2 and was clean in KLayout's deck and
       Magic's full DRC. The top cell is open.
   * - 44
     - range_gate_gap is read as a unit error by the sign-off.
     - major
     - The start-up and wake benches declare gate_gap_mv as printed, and
       print it as a magnitude.
     - Run of section 13: both rows met at every corner.
   * - 45
     - Splitting the layout script breaks every layout fault patch.
     - major
     - The split came first, and every patch was rewritten against the
       file of its cell (design notes, section 38).
     - Run of section 12: the five faults of the four configurations
       caught.
   * - 46
     - startup_release named the supply current, which the pull-up sets by
       design.
     - major
     - The row reads release_na, the current in the kick, seed and drain
       lines over the last five ripple periods of the start-up run.
     - Run of section 13: at most 0.013 nA at every corner, both ramps,
       -20 and 85 C.
   * - 47
     - A centroid test on build/gds runs before the GDS exists.
     - minor
     - The test builds the clean and the patched GDS into a temporary
       folder.
     - pytest on a clean clone, in CI.
   * - 48
     - The model refactor had no fixed baseline.
     - minor
     - Open, for the model's block decks.
     - Not run yet.

12 Runs of the repaired leaves
==============================

The figures of sections 10 and 11 come from ``make signoff JOBS=5`` of
2026-12-25 on commit 110a18a, which ran signoff/bias_core.toml,
signoff/bias_trim.toml, signoff/bias_distribution.toml and
signoff/dapple_bias.toml, and all four ended SIGNOFF PASS. The couplings
come from the extracted netlists of that run, and the centroids from ``make
centroids`` on the same commit. The couplings before the repair come from
``signoff run signoff/bias_core.toml --only lvs,pex`` and the same for
bias_distribution on commit 3f0ed5f, and the trial assembly of the core and
the start-up from a scratch script on commit e17a848, which was not kept.
The centroid test ran with the rest of pytest in ``bash .ci/run`` on a clean
clone of commit 0fcdb51, which passed with 310 tests and all four
configurations at SIGNOFF PASS.

13 Runs of the start-up, wake and ripple rows
=============================================

The figures of sections 10 and 11 marked for this section come from ``make
signoff JOBS=8`` of 2026-12-26 on commit 5b1a6ab, which ran
signoff/bias_core.toml (with the kick fault), signoff/bias_trim.toml,
signoff/bias_distribution.toml and signoff/dapple_bias.toml, and all four
ended SIGNOFF PASS. The margins come from ``make margins JOBS=8`` on commit 5b1a6ab.
Findings 32, 37, 39 and 48, and the top cell's part of findings 31, 40, 42
and 43, stay open for the model's block decks, the top cell and the
datasheet of the release.
