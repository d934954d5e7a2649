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

The whole macro is transistor-level SPICE on the kit. The core and its
start-up are also drawn, by a klayout.db script in layout/ (`make layout`
writes build/gds/), and every bench simulates their netlist as Magic
extracts it from that layout. The trim DAC and the distribution are
simulated from their schematics. A Python error model in model/ takes its
parameters from block simulations at each corner and is held against the
transistors. The datasheet is doc/datasheet.rst, the review of the plan
doc/design_review.rst, the failures met on the way doc/design_notes.rst, the
error budget doc/budget.rst, and the records too long for CI doc/records.rst
and doc/records_model.rst.

## Results

The table gives each row of the specification, and the project's own rows,
at the typical corner and at its worst over the five corners (tt, ss_cold,
ff_hot, ss_cold_rlow and ff_hot_rhigh). Every transistor figure simulates
the core and start-up as extracted from their layout and the trim DAC and
distribution from their schematics, with estimated wire loads. The model
rows judge the error model, whose parameters come from block runs on the
same netlists. The rows of the specification hold PD and RANGE low. The
figures come from `signoff run signoff/dapple_bias.toml -j 6` and `signoff
run signoff/bias_core.toml -j 3` of 2026-12-25 on commit 064e56b, which
both ended SIGNOFF PASS. `bash .ci/run` on a clean clone of commit 525bb21,
whose cells and benches give the same figures, passed in 7 min 53 s on
8 cores with both configurations at SIGNOFF PASS.

| Row | Limit | Typical | Worst | Where |
|---|---|---|---|---|
| iout_trimmed | 9.5 to 10.5 uA | 10.04 | 10.17 | ss_cold_rlow |
| supply_change | at most 2 % | 0.013 | 0.017 | ff_hot, code 8 |
| supply_sensitivity | at most 10 %/V | 3.30 | 4.89 | ff_hot_rhigh, code 15 |
| startup | at most 10 us | 4.47 | 5.62 | ff_hot_rhigh, 1 us ramp, 85 C |
| noise | at most 10 pA/rtHz | 4.28 | 4.83 | ss_cold_rlow |
| mismatch | sigma at most 1.5 % | 0.37 | 0.37 | tt, 30 samples |
| quiescent | at most 60 uA | 39.7 | 39.7 | tt, code 15 |
| function_typical | 9.5 to 10.5 uA | 10.04 | 10.04 | tt |
| function_corners | 7.85 to 13.8 uA | 10.04 | 8.37 | ff_hot_rhigh |
| compliance | at most 2 % | 0.048 | 0.118 | ff_hot |
| core_stability | at least 45 deg | 74.7 | 68.6 | ff_hot, follower loop |
| model_agreement (model) | at most 2 % | 0.033 | 0.106 | ff_hot |
| core_startup (drawn core alone) | at most 10 us | 4.47 | 5.62 | ff_hot_rhigh, 1 us ramp, 85 C |
| supply_headroom (own row) | at most 1.52 V | 1.36 | 1.50 | ss_cold_rlow |
| model_trimmed (own row, model) | 9.5 to 10.5 uA | 10.04 | 10.17 | ss_cold_rlow |
| pd_supply (own row) | at most 20 nA | 0.26 | 0.80 | ss_cold_rlow, code 15, RANGE high |
| pd_output (own row) | at most 1 nA | 0.14 | 0.14 | tt |
| pd_wake (own row) | at most 10 us | 5.52 | 7.11 | ss_cold, 85 C, RANGE low |
| range_ratio (own row) | 1.96 to 2.04 | 2.000 | 2.000 | every corner |
| range_compliance (own row) | at most 2 % | 0.048 | 0.118 | ff_hot |
| range_mismatch (own row) | sigma at most 1.5 % | 0.24 | 0.24 | tt, 30 samples |
| range_function_typical (own row) | 19 to 21 uA | 20.09 | 20.09 | tt |
| range_function_corners (own row) | 15.7 to 27.6 uA | 20.09 | 16.75 | ff_hot_rhigh |
| range_startup (own row) | at most 10 us | 4.13 | 5.31 | ff_hot_rhigh, 1 us ramp, 85 C |
| vco_pushing (stretch) | at most 0.5 | 0.010 | 0.059 | ss_cold_rlow |

Nothing of the specification that is built stands in signoff/pending. The
list holds the blocks not drawn yet: the trim DAC, the distribution and the
top cell with its own row and fault. core_startup belongs to
signoff/bias_core.toml, which simulates only the extracted core and start-up.

## Sign-off

`signoff` is the project's sign-off command, and this project needs it.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending, and SIGNOFF FAIL that an
item failed. The two configurations are run by these two commands:

```
signoff run signoff/bias_core.toml -j 8
signoff run signoff/dapple_bias.toml -j 8
```

The first checks the drawn core and start-up (DRC in KLayout and Magic, LVS,
the start-up row on their extraction and the layout fault). The second
judges every row of the specification on the macro, the power-down and
second-range rows, the model rows and three planted faults (an output
mirror, the trim DAC's fixed leg, and the start-up's pull-up cut gated by
VSS). Both need the layout first (`make layout`).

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

Run the tests, draw the layout and run both sign-off configurations
(signoff/bias_core.toml for the drawn core and start-up, then
signoff/dapple_bias.toml for the macro), as CI does:

```
make test
```

`bash .ci/run` installs what it needs and then runs `make test`. The records
too long for CI are make targets whose results are kept in doc/: `make
budget` (the signed error budget), `make drift` (output current from -20 to
85 C, transistors and model), `make records` (the model's trim linearity and
mismatch sample), `make crossings` (the ranges' crossings that the corners
leave out), `make margins` (saturation margins on the schematic), `make
datasheet-runs` (trim code step, ripple sweep and brown-out), `make modes`
(power-down and range changes while running) and `make antenna` (Magic's
antenna check on the drawn cells).
