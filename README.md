# dapple-bias

dapple-bias is a bias current reference and distribution macro on SKY130 for
the ring-oscillator VCOs of a frequency synthesizer. It sinks four 10 uA
currents, or four 20 uA currents with RANGE high, from one 1.62 to 1.98 V
supply, and with PD high it is powered down and draws only leakage. The trim
code is chosen at 27 C, and the output then drifts by about -21% from -20 to
85 C. A threshold-referenced self-biased core forces its current I through a
res_high_po resistor R until I R equals the gate-source voltage of a wide
nfet_01v8, so I stays close to Vth/R whatever the supply does. A 4-bit trim
DAC scales the current by 0.76 + 0.03 code, and four cascoded nfet mirrors
deliver it behind an RC filter on their gate line. RANGE switches a second,
identical pair in beside each output pair.

```
 VDD ─────┬───────────────┬──────────────────┬───────────────────┐
      ┌───┴────┐  VPB,VPC ┌┴──────────┐ ITRIM ┌┴─────────────────┐
      │  core  ├─────────►│ trim DAC  ├──────►│ distribution     ├──► IOUT0..IOUT3
      └─┬─┬─┬──┘          │ + bias leg├──────►│ 4 + 4 cascoded   │
  VPC,X,│ │ │ Y,D,PDB     └┬──────────┘ ICAS  │ sinks, RC filter │
      ┌─┴─┴─┴──┐       TRIM0..TRIM3           └──┬────────┬──────┘
      │startup │                                 PD      RANGE
      └───┬────┘
          PD
```

The whole macro is transistor-level SPICE on the kit. Its four leaf blocks
(core, start-up, trim DAC and distribution) are also drawn by a short
klayout.db script in layout/, one file a cell beside one file of drawing
parts (`make layout` writes build/gds/), and every
bench simulates their netlists as Magic extracts them from that layout. The
top cell that places the four blocks is not drawn yet. A Python error model
in model/ takes its parameters from block simulations at each corner and is
held against the transistors. The datasheet is doc/datasheet.rst, the
review of the plan doc/design_review.rst, the failures met on the way
doc/design_notes.rst, the error budget doc/budget.rst, and the records too
long for CI doc/records.rst and doc/records_model.rst.

## Results

The table gives each row of the specification, and the project's own rows,
at the typical corner and at its worst over the five corners (tt, ss_cold,
ff_hot, ss_cold_rlow and ff_hot_rhigh). The rows of the specification hold
PD and RANGE low. The last column names the netlist that each figure
simulates. "Extracted" means all four leaf blocks as Magic extracts them
from their layout, with their wiring capacitance. The model rows judge the
error model, whose parameters come from block runs on the same extracted
netlists. The three rows of one drawn block come from that block's own
configuration, which simulates the block as extracted and the other blocks
from their schematics. The figures come from `make signoff JOBS=8` of
2026-12-26 on commit 5b1a6ab, in which all four configurations ended
SIGNOFF PASS.

| Row | Limit | Typical | Worst | Where | Netlist |
|---|---|---|---|---|---|
| iout_trimmed | 9.5 to 10.5 uA | 10.01 | 9.88 | ff_hot_rhigh | extracted |
| supply_change | at most 2 % | 0.014 | 0.019 | ff_hot, code 8 | extracted |
| supply_sensitivity | at most 10 %/V | 3.98 | 5.27 | ff_hot_rhigh | extracted |
| startup | at most 10 us | 4.82 | 6.01 | ff_hot_rhigh, 1 us ramp, 85 C | extracted |
| noise | at most 10 pA/rtHz | 4.13 | 4.68 | ss_cold_rlow | extracted |
| mismatch | sigma at most 1.5 % | 0.35 | 0.35 | tt, 30 samples | extracted |
| quiescent | at most 60 uA | 39.6 | 39.6 | tt, code 15 | extracted |
| function_typical | 9.5 to 10.5 uA | 10.01 | 10.01 | tt | extracted |
| function_corners | 7.85 to 13.8 uA | 10.01 | 8.37 | ff_hot_rhigh | extracted |
| compliance | at most 2 % | 0.048 | 0.117 | ff_hot | extracted |
| core_stability | at least 45 deg | 74.3 | 66.2 | ff_hot, follower loop | extracted |
| model_agreement (model) | at most 2 % | 0.031 | 0.105 | ff_hot | model and extracted |
| core_startup (drawn core) | at most 10 us | 4.63 | 5.79 | ff_hot_rhigh, 1 us ramp, 85 C | extracted core and start-up |
| trim_iout (drawn trim DAC) | 9.5 to 10.5 uA | 10.01 | 9.91 | ff_hot_rhigh | extracted trim DAC |
| distribution_mismatch (drawn distribution) | sigma at most 1.5 % | 0.34 | 0.34 | tt, 30 samples | extracted distribution |
| supply_headroom (own row) | at most 1.52 V | 1.34 | 1.48 | ss_cold_rlow, codes 0, 8 and 15 | extracted |
| model_trimmed (own row, model) | 9.5 to 10.5 uA | 10.01 | 9.88 | ff_hot_rhigh | model on extracted block runs |
| pd_supply (own row) | at most 20 nA | 0.75 | 1.00 | ss_cold_rlow, code 15, RANGE high | extracted |
| pd_output (own row) | at most 1 nA | 0.17 | 0.18 | ff_hot_rhigh | extracted |
| pd_wake (own row) | at most 10 us | 6.05 | 7.63 | ss_cold, 85 C, RANGE low | extracted |
| range_ratio (own row) | 1.96 to 2.04 | 2.000 | 2.000 | every corner | extracted |
| range_compliance (own row) | at most 2 % | 0.048 | 0.117 | ff_hot | extracted |
| range_mismatch (own row) | sigma at most 1.5 % | 0.33 | 0.33 | tt, 30 samples | extracted |
| range_function_typical (own row) | 19 to 21 uA | 20.02 | 20.02 | tt | extracted |
| range_function_corners (own row) | 15.7 to 27.6 uA | 20.02 | 16.74 | ff_hot_rhigh | extracted |
| range_startup (own row) | at most 10 us | 4.57 | 5.74 | ff_hot_rhigh, 1 us ramp, 85 C | extracted |
| supply_sensitivity_band (own row) | at most 10 %/V | 5.03 | 5.43 | ff_hot, code 15 | extracted |
| range_gate_gap (own row, start-up) | at most 10 mV | 0.0005 | 0.0012 | ss_cold, 1 ms ramp, 85 C | extracted |
| range_gate_gap_wake (own row) | at most 10 mV | 0.0008 | 0.0014 | ss_cold, 85 C | extracted |
| startup_release (own row) | at most 10 nA | 0.013 | 0.013 | tt, 1 us ramp, 85 C | extracted |
| vco_pushing (stretch) | at most 0.5 | 0.010 | 0.059 | ss_cold_rlow | extracted |

Nothing of the specification that is built stands in signoff/pending. The
list holds the top cell, with its own rows and fault, which is not drawn
yet.

## Sign-off

`signoff` is the project's sign-off command, and this project needs it.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending, and SIGNOFF FAIL that an
item failed. The four configurations are run by these commands:

```
signoff run signoff/bias_core.toml -j 8
signoff run signoff/bias_trim.toml -j 8
signoff run signoff/bias_distribution.toml -j 8
signoff run signoff/dapple_bias.toml -j 8
```

The first three check one drawn block each: DRC in KLayout and Magic, LVS,
and the block's own row on its extraction inside the macro.
bias_core.toml holds the start-up too. bias_core.toml and
bias_distribution.toml each plant a layout fault that LVS must catch (a
core mirror finger on the other leg, an output's bottom gates on the
reference's gate bar), and bias_core.toml also plants the start-up's kick,
seed and drain gated by VSS, which core_startup must catch. bias_trim.toml
plants none, because the trim DAC's
fault is planted in dapple_bias.toml, where the model must see it.
The last judges every row of the specification on the macro with all four
blocks extracted, the power-down and second-range rows, the model rows and
three planted faults (an output mirror, the trim DAC's fixed leg, and the
start-up's pull-up cut gated by VSS), each patched into both the schematic
and the layout. All four need the layout first (`make layout`).

## Use

These tools must be on the machine: ngspice (45), Magic, Netgen, KLayout
and its Python module (taken from `PYTHON_EXE` where that is set), the SKY130
kit under `PDK_ROOT`, and `signoff`.

Set up, draw the layout and run every bench at the typical corner. Each
bench's name is printed as it starts and its rows as it ends:

```
make setup typical
```

The benches run one after another, each with JOBS parallel simulations
(JOBS defaults to the number of cores, `make typical JOBS=4` sets it). On an
8-core machine with JOBS=8 the whole run took 7 min 30 s on commit
d979238, most of it in the 1 ms start-up ramps.

LVS cannot see two matched fingers swapped, so the tests build the GDS
into a temporary folder and hold the centroid of every matched leg on its
reference's: the core's mirror legs and cascodes, M1 with MS, each trim leg
in x, and each output of both ranges in x and y against the reference
branch. A planted patch that swaps one Y and one D finger of the core
mirror, which LVS still matches, must fail that test. `make centroids`
prints the table of centroids and the trim legs' y offsets.

Run the tests, draw the layout and run the four sign-off configurations,
as CI does:

```
make test
```

`bash .ci/run` installs what it needs and then runs `make test`. On a clean
clone of commit db05037, whose cells and benches are those of the results
table, it passed in 13 min 55 s on 8 cores, with 340 tests passed and all
four configurations at SIGNOFF PASS, with the same figures. The records
too long for CI are make targets whose results are kept in doc/: `make
budget` (the signed error budget), `make drift` (output current from -20 to
85 C, transistors and model), `make records` (the model's trim linearity and
mismatch sample), `make crossings` (the ranges' crossings that the corners
leave out), `make margins` (saturation margins of the extracted blocks at the five
corners), `make
datasheet-runs` (trim code step, ripple sweep and brown-out), `make modes`
(power-down and range changes while running) and `make antenna` (Magic's
antenna check on the drawn cells).
