# dapple-bias

dapple-bias is a bias current reference and distribution macro on SKY130 for
the ring-oscillator VCOs of a frequency synthesizer. It sinks four trimmed
10 uA currents from one 1.62 to 1.98 V supply over -20 to 85 C. A
threshold-referenced self-biased core forces its current I through a
res_high_po resistor R until I R equals the gate-source voltage of a wide
nfet_01v8, so I stays close to Vth/R whatever the supply does. A 4-bit trim
DAC scales the current by 0.76 + 0.03 code, and four cascoded nfet mirrors
deliver it behind an RC filter on their gate line.

```
 VDD ─────┬───────────────┬──────────────────┬───────────────────┐
      ┌───┴────┐  VPB,VPC ┌┴──────────┐ ITRIM ┌┴─────────────────┐
      │  core  ├─────────►│ trim DAC  ├──────►│ distribution     ├──► IOUT0..IOUT3
      └─┬─┬─┬──┘          │ + bias leg├──────►│ 4 cascoded sinks │
  VPC,X,│ │ │ Y,D         └┬──────────┘ ICAS  │ RC gate filter   │
      ┌─┴─┴─┴──┐       TRIM0..TRIM3           └──────────────────┘
      │startup │
      └────────┘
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
ff_hot, ss_cold_rlow and ff_hot_rhigh). The extracted columns simulate the
core and start-up as extracted from their layout, and the schematic column
simulates every block from its schematic, without wire estimates. The model
rows judge the error model, whose parameters come from block runs on the
same netlists. The extracted columns come from the CI run (`bash .ci/run`, which runs
`signoff run` on both configurations with -j 8) of 2026-12-25 on commit
c4e73ed, whose two configurations ended SIGNOFF PASS. The schematic column
comes from `signoff sim signoff/dapple_bias.toml` with every bench,
`--schematic -j 8`, on the same commit.

| Row | Limit | Typical, extracted | Worst, extracted | Worst, schematic | Where (extracted) |
|---|---|---|---|---|---|
| iout_trimmed | 9.5 to 10.5 uA | 10.04 | 10.17 | 10.14 | ss_cold_rlow |
| supply_change | at most 2 % | 0.013 | 0.017 | 0.018 | ff_hot, code 8 |
| supply_sensitivity | at most 10 %/V | 2.75 | 3.96 | 2.75 | ff_hot_rhigh |
| startup | at most 10 us | 4.94 | 6.43 | 6.40 | ff_hot_rhigh, 1 us ramp, 85 C |
| noise | at most 10 pA/rtHz | 4.54 | 5.17 | 5.16 | ss_cold_rlow |
| mismatch | sigma at most 1.5 % | 0.40 | 0.40 | 0.36 | tt, 30 samples |
| quiescent | at most 60 uA | 39.7 | 39.7 | 39.7 | tt, code 15 |
| function_typical | 9.5 to 10.5 uA | 10.04 | 10.04 | 10.04 | tt |
| function_corners | 7.85 to 13.8 uA | 10.04 | 8.37 | 8.40 | ff_hot_rhigh |
| compliance | at most 2 % | 0.048 | 0.118 | 0.119 | ff_hot |
| core_stability | at least 45 deg | 74.7 | 68.8 | 68.4 | ff_hot, follower loop |
| model_agreement (model) | at most 2 % | 0.032 | 0.106 | 0.107 | ff_hot |
| core_startup (drawn core alone) | at most 10 us | 4.94 | 6.43 | not run | ff_hot_rhigh, 1 us ramp, 85 C |
| supply_headroom (own row) | at most 1.52 V | 1.36 | 1.50 | 1.50 | ss_cold_rlow |
| model_trimmed (own row, model) | 9.5 to 10.5 uA | 10.04 | 10.17 | 10.14 | ss_cold_rlow |
| vco_pushing (stretch) | at most 0.5 | 0.010 | 0.058 | 0.058 | ss_cold_rlow |

Nothing of the specification stands in signoff/pending. The two netlists
differ only in the wiring capacitance that Magic extracts from the drawn core
and start-up. It moves supply_sensitivity most, from 2.75 to 3.96 %/V at
ff_hot_rhigh. core_startup belongs to signoff/bias_core.toml, which
simulates only the extracted core and start-up, so it has no schematic
figure here.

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
judges every row of the specification on the macro, the model rows and the
two circuit faults. Both need the layout first (`make layout`).

## Use

These tools must be on the machine: ngspice (45), Magic, Netgen, KLayout
and its Python module (taken from `PYTHON_EXE` where that is set), the SKY130
kit under `PDK_ROOT`, and `signoff`.

Set up, draw the layout and run every bench at the typical corner, which
prints the table of rows:

```
make setup typical
```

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
leave out) and `make margins` (saturation margins on the schematic).
