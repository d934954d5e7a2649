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
simulated from their schematics. The datasheet is doc/datasheet.rst, the
review of the plan doc/design_review.rst, and the failures met on the way
doc/design_notes.rst.

## Results

The table gives each row of the specification at the typical corner and its
worst value over the five corners (tt, ss_cold, ff_hot, ss_cold_rlow and
ff_hot_rhigh). The netlist column says where the core of each row comes
from. Every figure is from the run `signoff run signoff/dapple_bias.toml -j 4`
of 2026-12-25, on the cells, layout and benches of commit b45d36b, which
ended SIGNOFF OPEN, except core_startup, which is from `signoff run
signoff/bias_core.toml -j 4` on the same commit, which ended SIGNOFF PASS.

| Row | Limit | Typical | Worst | Where | Netlist |
|---|---|---|---|---|---|
| iout_trimmed | 9.5 to 10.5 uA | 10.04 | 10.17 | ss_cold_rlow | extracted core |
| supply_change | at most 2 % | 0.013 | 0.017 | ff_hot, code 8 | extracted core |
| supply_sensitivity | at most 10 %/V | 2.75 | 3.96 | ff_hot_rhigh | extracted core |
| startup | at most 10 us | 4.94 | 6.43 | ff_hot_rhigh, 1 us ramp, 85 C | extracted core |
| noise | at most 10 pA/rtHz | 4.54 | 5.17 | ss_cold_rlow | extracted core |
| mismatch | sigma at most 1.5 % | 0.40 | 0.40 | tt, 30 samples | extracted core |
| quiescent | at most 60 uA | 39.7 | 39.7 | tt, code 15 | extracted core |
| function_typical | 9.5 to 10.5 uA | 10.04 | 10.04 | tt | extracted core |
| function_corners | 7.85 to 13.8 uA | 10.04 | 8.37 | ff_hot_rhigh | extracted core |
| compliance | at most 2 % | 0.048 | 0.118 | ff_hot | extracted core |
| core_stability | at least 45 deg | 74.7 | 68.8 | ff_hot, follower loop | extracted core |
| core_startup | at most 10 us | 4.94 | 6.43 | ff_hot_rhigh, 1 us ramp, 85 C | extracted core and start-up alone |
| supply_headroom (own row) | at most 1.52 V | 1.36 | 1.50 | ss_cold_rlow | extracted core |
| model_agreement | at most 2 % | not built | | pending | |
| vco_pushing (stretch) | at most 0.5 | 0.010 | 0.058 | ss_cold_rlow | extracted core |

In each row marked extracted core, bias_core and bias_startup come from
their layout and bias_trim and bias_distribution from their schematics, so
signoff labels the row "met on the schematic". The model row stays open in
signoff/pending, with the error budget and the model fault.

## Use

These tools must be on the machine: ngspice (45), Magic, Netgen, KLayout
and its Python module (taken from `PYTHON_EXE` where that is set), the SKY130
kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list.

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

`bash .ci/run` installs what it needs and then runs `make test`.
