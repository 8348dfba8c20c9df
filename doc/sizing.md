# Sizing the ladder unit

The sizing step chooses the unit of `rung_ladder8` against two errors that pull in opposite directions. Mismatch falls as the unit's gate area grows, while the gate current of the thin-oxide units grows with that area and with the oxide voltage, and flows into the ladder nodes where it upsets the binary division. The step predicts both at every corner of the specification, checks each candidate against the budgets of its design file, and writes the prediction into the sizing report. A study runs a grid of candidates through the prediction, through ngspice on the schematic ladder and through the tiler.

The design file designs/rung_ladder8.toml holds NMOS units of 36 µm by 3.7 µm in 4 fingers, a gate line that tracks VT 0.3 V above it, Ir of 85 µA and outputs held at 0.2 V. That unit was the study's best while the tiler could not draw the larger units. The tiler now draws every unit of the study, and the picker now takes NMOS units of 48 µm by 5 µm in 8 fingers with an overdrive of 0.25 V and Ir of 80 µA, the one candidate that meets every budget. The design file keeps the earlier unit until the unit is chosen again. That unit misses the DNL budget at ff_hot by 0.033 LSB. The built ladder also fails the DNL row of the specification under mismatch on the line that rung_gate makes, most at ss_cold, so the row stays on signoff/pending. After extraction its layout wiring adds at most 0.037 LSB to the DNL at the major carry.

## Using the sizing step

| step | command | output |
|---|---|---|
| fit | `make fit`, which runs `ditto-rung fit --limits signoff/rung_dac8.limits.toml --runs build/fit -o designs/process_fit.csv` | the process fit table, which is committed |
| size | `ditto-rung size designs/rung_ladder8.toml -o build/sizing/rung_ladder8.json` | the sizing report, with the gate line of each corner and the prediction |
| study | `make study`, which runs `ditto-rung study designs/sizing_study.toml -o build/study` | build/study/study.csv and build/study/study.md |

You refit only when the kit's models change. The fit runs one ngspice process a corner, two at a time, and takes a few seconds. The study takes four to six minutes for the committed grid of 52 candidates, by the load of the machine. With `--predict-only` it skips ngspice and the tiler and takes a few seconds, which suits a first scan of a wider grid.

The size step refuses, with exit status 2, a candidate that the prediction cannot place. That is a ladder that pinches off before it carries Ir, a gate line that leaves the units off, a hold potential outside the rails at some corner, or a bias outside the fit table. A candidate that merely misses a budget is sized, and the report says which budget it misses.

## Design file

These keys join the design file for the sizing:

| table | key | meaning |
|---|---|---|
| [design] | fit | the process fit table, relative to the design file |
| [design] | limits | the specification's limits file, for its corners and its INL and DNL limits |
| [ladder] | gate_line | "rail" puts vg at the on rail, "tracking" puts it at v_hold + VT + overdrive_v. Only NMOS units may track |
| [ladder] | overdrive_v | the tracking line's overdrive above the VT of a unit whose source sits at v_hold, in V |
| [budget] | active_ua | the largest tt supply current of the block: Ir, the reference and the gate-line driver |
| [budget] | reference_ua | the reference core's share of that current |
| [budget] | sigma | how many standard deviations of mismatch the DNL and INL budgets take |
| [budget] | output_wiring_ohm | the wiring resistance allowed in each output |
| [budget] | headroom_v | the room that the Ir mirror needs beside node 1 |
| [budget] | hold_cost_lsb | the INL or DNL that the difference between the held outputs may cost |

The committed budgets are 105 µA of active current with 20 µA for the reference, 3 sigma, 0 Ω an output (the drawn exit, since each pin sits on its MSB switch's tap), 0.3 V of headroom and 0.5 LSB for the hold difference. The 105 µA is the 150 µA idd_active row over the factor of 1.41 of the worst supply crossing (design review DR-8). The PMOS units take their gates from vss, so the tracking line is an NMOS feature. The ladder sweep and the study model the tracking line as a bench source at the gate line of each corner, which the report lists under `gate_line`. The driver `rung_gate` makes the line on chip, at this line at tt, and elsewhere at a line that tracks the reference's Ir. The gate-line driver gives its line at each corner and the ladder's prediction there. The [reference] table of the design file sizes the power-down reference, and The power-down reference lists its keys. The [gate] table sizes the driver, and The gate-line driver lists its keys.

## Process fit

`ditto-rung fit` characterises sg13_lv_nmos and sg13_lv_pmos at each corner of the limits file, with one reference device 10 µm by 10 µm in one finger. Its deck runs two sweeps of each polarity:

| sweep | bias | gives |
|---|---|---|
| linear region | \|VDS\| 10 mV, \|VGS\| 0 to 1.32 V in 5 mV steps, VSB 0 to 0.8 V in 100 mV steps | VT by linear extrapolation at the largest transconductance, µCox from the same slope, and the on-resistance of one square at \|VGS\| 0.1 V to 1.32 V in 20 mV steps |
| gate current | source, drain and bulk at 0 V, \|VGS\| 0.4 V to 1.4 V in 50 mV steps | gate current per µm² against the oxide voltage |

The reader refuses a deck output or a table with a missing corner, a garbled number, a repeated row or no rows at all. The table designs/process_fit.csv names its generator in its header. These figures are read from it as committed:

| device | corner | VT at VSB 0, V | VT at VSB 0.2 V, V | µCox, µA/V² | R of one square at VGS 0.8 V and VSB 0.2 V, Ω | gate current at 1.0 V, pA/µm² |
|---|---|---|---|---|---|---|
| NMOS | tt | 0.199 | 0.222 | 431 | 4218 | 139 |
| NMOS | ss_cold | 0.276 | 0.298 | 680 | 3096 | 21 |
| NMOS | ff_hot | 0.125 | 0.149 | 305 | 5296 | 795 |
| PMOS | tt | 0.351 | 0.384 | 97 | 26777 | 37 |
| PMOS | ss_cold | 0.433 | 0.465 | 128 | 24887 | 9 |
| PMOS | ff_hot | 0.263 | 0.298 | 81 | 26991 | 137 |

The hot corner pairs the largest gate current with the highest on-resistance, since mobility at 85 °C falls more than the fast process gains. That makes ff_hot the worst corner for the gate-current error, which scales with their product.

The mismatch coefficients are read from the kit's sg13g2_moslv_mismatch.lib, and the reader checks that each scales as one over the root of the device area. They are A_VT of 3.9 mV·µm for NMOS and 2.2 mV·µm for PMOS, a current-factor spread of 0.5 %·µm and 0.33 %·µm, and width and length spreads of 4 nm and 2 nm. The relative spread of a unit's on-resistance combines them, with the VT term divided by the overdrive.

tests/test_fit.py checks the table against second ngspice runs of other geometries. A 6 µm by 6 µm NMOS at ff_hot with its gate at 1.0 V draws 29.45 nA in ngspice, and the table gives 28.63 nA. A 4 µm by 4 µm NMOS at tt, VGS 0.7 V and VSB 0.2 V has 5541 Ω in ngspice, and the table gives 5017 Ω, 9.5 % low. The table comes from a long, wide device, so short units read somewhat low. The architecture's 5 nA and 55 nA for a 6 µm by 6 µm unit match the table with the channel 0.2 V above the bulk. With source, drain and bulk at 0 V, the table gives 14.3 nA at 1.2 V and tt and 137 nA at 1.32 V and ff_hot.

## Prediction

For each corner, the prediction places the ladder from the output end up:

1. It finds the gate line, either the rail or v_hold + VT(VSB = v_hold) + overdrive_v.
2. It integrates the fit's conductance per square from the output potential up the channel, which gives the potential of a node that passes a given current through the matched ladder to the outputs. A ladder whose node 1 would need more than the channel carries before pinch-off is refused.
3. It takes each cell's gate current from the fit's density at the middle potential of the series, leg and switch units, times the unit area.
4. It solves the network model (see The 8-bit ladder) with those gate currents and the unit's small-signal resistance at the output end, which gives DNL and INL at every code.
5. It solves the network model again with the outputs 1 mV apart, and scales to the hold difference that costs hold_cost_lsb.
6. It takes the mismatch spread from the sensitivity of every code's DNL and INL to each unit, found by the network model, times the unit's relative spread at tt.

A PMOS ladder is mirrored about vdd and solved as NMOS. The spread of the DNL at the major carry comes out at 104 times the unit's relative spread, where the architecture's estimate by hand gives about 117. The report gives the spread as one sigma and as the median worst of 30 and of 300 samples, which are 2.28 and 3.05 sigma.

These budgets decide whether a candidate meets:

| budget | figure | limit |
|---|---|---|
| active current | Ir + reference_ua | active_ua |
| DNL at each corner | \|gate-current DNL\| + sigma × spread at tt | the specification's DNL limit |
| INL at each corner | \|gate-current INL\| + sigma × spread at tt + the INL of output_wiring_ohm | the specification's INL limit |
| linear region at each corner | Ir over the current at which node 1 pinches off | at most 1 |
| room beside node 1 at each corner | vdd − node 1 (NMOS) or node 1 (PMOS) | at least headroom_v |
| gate line at each corner | the tracking line | at most vdd |

A candidate's margin is the least relative margin over all its budgets. The picker takes the candidate with the largest margin among those that meet every budget and that the tiler can draw, and breaks a tie by the candidate's label so that the order of the grid never decides.

### Checks against ngspice

tests/test_predict_spice.py runs one point of each candidate family through ngspice on the schematic ladder and compares it with the prediction, with a band of 0.67 to 1.5 that a factor of 2 cannot pass. `python3 -m pytest -s tests/test_predict_spice.py` printed these figures:

| case | ngspice | prediction | ratio |
|---|---|---|---|
| NMOS 20 µm by 4 µm, overdrive 0.35 V, Ir 60 µA, ff_hot, DNL into code 128 | −0.1357 LSB | −0.1540 LSB | 0.881 |
| PMOS 30 µm by 3 µm, hold 0.95 V, Ir 60 µA, ff_hot, DNL into code 128 | −0.7176 LSB | −0.7078 LSB | 1.014 |
| NMOS, outputs apart by the predicted hold tolerance of 0.1788 mV, tt | 0.4504 LSB of INL | 0.5 LSB | 0.901 |
| the same, outputs 0.3576 mV apart | 0.9011 LSB of INL | 1.0 LSB | 2.001 times the first |

The NMOS node 1 sits 17 % higher above the output end in ngspice than predicted, since the table's long reference device reads the short unit's resistance low. The PMOS node 1 is within 4 %. tests/test_predict.py checks the spread against 600 draws of the network model and the picker's order, ties and rejections.

## Study

`make study` ran on the committed grid and wrote the table below, copied from build/study/study.md of that run. Each DNL and INL cell gives the prediction, then the worst value of the 256-code ngspice sweep of the schematic ladder with gate current, no mismatch, and outputs at v_hold. The spread columns are at tt, and the hold column is the least hold tolerance over the corners.

Made by `ditto-rung study designs/sizing_study.toml -o build/study`.

| # | candidate | DNL tt pred / sim | DNL ss_cold pred / sim | DNL ff_hot pred / sim | INL tt pred / sim | INL ss_cold pred / sim | INL ff_hot pred / sim | sigma DNL tt | worst of 30 / 300 | hold mV | margin | least margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | nmos 20x4 um, ov 0.25 V, Ir 60 uA, hold 0.2 V | not predicted: nmos 20x4 um, ov 0.25 V, Ir 60 uA, hold 0.2 V at ff_hot: 60.000 uA is more than the ladder carries before node 1 pinches off (42.717 uA) | | | | | | | | | | |
| 2 | nmos 20x4 um, ov 0.25 V, Ir 80 uA, hold 0.2 V | not predicted: nmos 20x4 um, ov 0.25 V, Ir 80 uA, hold 0.2 V at tt: 80.000 uA is more than the ladder carries before node 1 pinches off (60.582 uA) | | | | | | | | | | |
| 3 | nmos 20x4 um, ov 0.25 V, Ir 85 uA, hold 0.2 V | not predicted: nmos 20x4 um, ov 0.25 V, Ir 85 uA, hold 0.2 V at tt: 85.000 uA is more than the ladder carries before node 1 pinches off (60.582 uA) | | | | | | | | | | |
| 4 | nmos 20x4 um, ov 0.3 V, Ir 60 uA, hold 0.2 V | -0.029 / -0.025 | -0.008 / -0.023 | -0.099 / -0.080 | -0.019 / +0.019 | -0.005 / +0.012 | +0.067 / +0.060 | 0.172 | 0.391 / 0.523 | 0.133 | -0.227 | dnl at ff_hot, LSB |
| 5 | nmos 20x4 um, ov 0.3 V, Ir 80 uA, hold 0.2 V | not predicted: nmos 20x4 um, ov 0.3 V, Ir 80 uA, hold 0.2 V at ff_hot: 80.000 uA is more than the ladder carries before node 1 pinches off (61.327 uA) | | | | | | | | | | |
| 6 | nmos 20x4 um, ov 0.3 V, Ir 85 uA, hold 0.2 V | not predicted: nmos 20x4 um, ov 0.3 V, Ir 85 uA, hold 0.2 V at ff_hot: 85.000 uA is more than the ladder carries before node 1 pinches off (61.327 uA) | | | | | | | | | | |
| 7 | nmos 20x4 um, ov 0.35 V, Ir 60 uA, hold 0.2 V | -0.044 / -0.046 | -0.012 / -0.023 | -0.154 / -0.136 | +0.030 / +0.031 | -0.008 / +0.012 | +0.104 / +0.102 | 0.153 | 0.348 / 0.466 | 0.114 | -0.225 | dnl at ff_hot, LSB |
| 8 | nmos 20x4 um, ov 0.35 V, Ir 80 uA, hold 0.2 V | -0.033 / -0.033 | -0.009 / -0.028 | -0.113 / -0.094 | -0.022 / +0.023 | -0.006 / +0.014 | +0.077 / +0.072 | 0.153 | 0.348 / 0.466 | 0.152 | -0.144 | dnl at ff_hot, LSB |
| 9 | nmos 20x4 um, ov 0.35 V, Ir 85 uA, hold 0.2 V | not predicted: nmos 20x4 um, ov 0.35 V, Ir 85 uA, hold 0.2 V at ff_hot: 85.000 uA is more than the ladder carries before node 1 pinches off (83.396 uA) | | | | | | | | | | |
| 10 | nmos 32x4 um, ov 0.25 V, Ir 60 uA, hold 0.2 V | -0.030 / -0.026 | -0.008 / -0.016 | -0.102 / -0.083 | -0.020 / +0.020 | -0.006 / +0.008 | +0.068 / +0.064 | 0.160 | 0.364 / 0.488 | 0.100 | -0.163 | dnl at ff_hot, LSB |
| 11 | nmos 32x4 um, ov 0.25 V, Ir 80 uA, hold 0.2 V | not predicted: nmos 32x4 um, ov 0.25 V, Ir 80 uA, hold 0.2 V at ff_hot: 80.000 uA is more than the ladder carries before node 1 pinches off (68.348 uA) | | | | | | | | | | |
| 12 | nmos 32x4 um, ov 0.25 V, Ir 85 uA, hold 0.2 V | not predicted: nmos 32x4 um, ov 0.25 V, Ir 85 uA, hold 0.2 V at ff_hot: 85.000 uA is more than the ladder carries before node 1 pinches off (68.348 uA) | | | | | | | | | | |
| 13 | nmos 32x4 um, ov 0.3 V, Ir 60 uA, hold 0.2 V | -0.047 / -0.048 | -0.013 / -0.019 | -0.162 / -0.152 | -0.031 / +0.033 | -0.009 / +0.011 | +0.109 / +0.108 | 0.139 | 0.316 / 0.424 | 0.083 | -0.158 | dnl at ff_hot, LSB |
| 14 | nmos 32x4 um, ov 0.3 V, Ir 80 uA, hold 0.2 V | -0.035 / -0.034 | -0.010 / -0.019 | -0.120 / -0.100 | -0.023 / +0.024 | -0.006 / +0.010 | +0.081 / +0.078 | 0.139 | 0.316 / 0.424 | 0.111 | -0.074 | dnl at ff_hot, LSB |
| 15 | nmos 32x4 um, ov 0.3 V, Ir 85 uA, hold 0.2 V | -0.033 / -0.032 | -0.009 / -0.020 | -0.112 / -0.094 | -0.022 / +0.023 | -0.006 / +0.010 | -0.076 / +0.073 | 0.139 | 0.316 / 0.424 | 0.118 | -0.059 | dnl at ff_hot, LSB |
| 16 | nmos 32x4 um, ov 0.35 V, Ir 60 uA, hold 0.2 V | -0.072 / -0.076 | -0.019 / -0.024 | -0.252 / -0.252 | +0.048 / +0.051 | +0.013 / +0.015 | +0.168 / +0.171 | 0.125 | 0.284 / 0.380 | 0.071 | -0.250 | dnl at ff_hot, LSB |
| 17 | nmos 32x4 um, ov 0.35 V, Ir 80 uA, hold 0.2 V | -0.053 / -0.057 | -0.014 / -0.022 | -0.187 / -0.180 | +0.036 / +0.038 | -0.009 / +0.012 | +0.125 / +0.126 | 0.125 | 0.284 / 0.380 | 0.095 | -0.120 | dnl at ff_hot, LSB |
| 18 | nmos 32x4 um, ov 0.35 V, Ir 85 uA, hold 0.2 V | -0.050 / -0.053 | -0.013 / -0.022 | -0.175 / -0.166 | +0.033 / +0.036 | -0.009 / +0.012 | +0.118 / +0.118 | 0.125 | 0.284 / 0.380 | 0.101 | -0.097 | dnl at ff_hot, LSB |
| 19 | nmos 36x3.7 um, ov 0.25 V, Ir 60 uA, hold 0.2 V | -0.031 / -0.030 | -0.009 / -0.015 | -0.107 / -0.089 | +0.021 / +0.021 | -0.006 / +0.008 | -0.071 / +0.069 | 0.159 | 0.361 / 0.483 | 0.082 | -0.165 | dnl at ff_hot, LSB |
| 20 | nmos 36x3.7 um, ov 0.25 V, Ir 80 uA, hold 0.2 V | -0.023 / -0.020 | -0.007 / -0.016 | -0.079 / -0.064 | -0.015 / +0.015 | -0.004 / +0.008 | -0.053 / +0.048 | 0.159 | 0.361 / 0.483 | 0.110 | -0.109 | dnl at ff_hot, LSB |
| 21 | nmos 36x3.7 um, ov 0.25 V, Ir 85 uA, hold 0.2 V | not predicted: nmos 36x3.7 um, ov 0.25 V, Ir 85 uA, hold 0.2 V at ff_hot: 85.000 uA is more than the ladder carries before node 1 pinches off (83.126 uA) | | | | | | | | | | |
| 22 | nmos 36x3.7 um, ov 0.3 V, Ir 60 uA, hold 0.2 V | -0.049 / -0.052 | -0.013 / -0.018 | -0.170 / -0.166 | -0.033 / +0.035 | +0.009 / +0.011 | +0.114 / +0.115 | 0.138 | 0.315 / 0.421 | 0.068 | -0.169 | dnl at ff_hot, LSB |
| 23 | nmos 36x3.7 um, ov 0.3 V, Ir 80 uA, hold 0.2 V | -0.036 / -0.038 | -0.010 / -0.017 | -0.126 / -0.114 | +0.024 / +0.026 | -0.007 / +0.009 | +0.085 / +0.084 | 0.138 | 0.315 / 0.421 | 0.091 | -0.081 | dnl at ff_hot, LSB |
| 24 | nmos 36x3.7 um, ov 0.3 V, Ir 85 uA, hold 0.2 V | -0.034 / -0.035 | -0.009 / -0.017 | -0.118 / -0.104 | +0.023 / +0.024 | +0.006 / +0.009 | -0.080 / +0.079 | 0.138 | 0.315 / 0.421 | 0.097 | -0.066 | dnl at ff_hot, LSB |
| 25 | nmos 36x3.7 um, ov 0.35 V, Ir 60 uA, hold 0.2 V | -0.075 / -0.080 | -0.020 / -0.024 | -0.263 / -0.268 | +0.050 / +0.053 | -0.013 / +0.015 | -0.176 / +0.180 | 0.124 | 0.283 / 0.379 | 0.058 | -0.272 | dnl at ff_hot, LSB |
| 26 | nmos 36x3.7 um, ov 0.35 V, Ir 80 uA, hold 0.2 V | -0.056 / -0.060 | -0.015 / -0.021 | -0.196 / -0.195 | +0.037 / +0.040 | +0.010 / +0.012 | -0.131 / +0.134 | 0.124 | 0.283 / 0.379 | 0.078 | -0.137 | dnl at ff_hot, LSB |
| 27 | nmos 36x3.7 um, ov 0.35 V, Ir 85 uA, hold 0.2 V | -0.052 / -0.057 | -0.014 / -0.020 | -0.184 / -0.182 | -0.035 / +0.038 | -0.009 / +0.012 | -0.123 / +0.126 | 0.124 | 0.283 / 0.379 | 0.083 | -0.113 | dnl at ff_hot, LSB |
| 28 | nmos 48x5 um, ov 0.25 V, Ir 60 uA, hold 0.2 V | -0.056 / -0.054 | -0.016 / -0.022 | -0.192 / -0.169 | +0.037 / +0.037 | +0.010 / +0.013 | +0.129 / +0.123 | 0.118 | 0.269 / 0.360 | 0.083 | -0.092 | dnl at ff_hot, LSB |
| 29 | nmos 48x5 um, ov 0.25 V, Ir 80 uA, hold 0.2 V | -0.041 / -0.036 | -0.012 / -0.022 | -0.142 / -0.114 | +0.028 / +0.027 | -0.008 / +0.011 | -0.096 / +0.088 | 0.118 | 0.269 / 0.360 | 0.111 | +0.008 | dnl at ff_hot, LSB |
| 30 | nmos 48x5 um, ov 0.25 V, Ir 85 uA, hold 0.2 V | not predicted: nmos 48x5 um, ov 0.25 V, Ir 85 uA, hold 0.2 V at ff_hot: 85.000 uA is more than the ladder carries before node 1 pinches off (82.017 uA) | | | | | | | | | | |
| 31 | nmos 48x5 um, ov 0.3 V, Ir 60 uA, hold 0.2 V | -0.088 / -0.091 | -0.024 / -0.029 | -0.306 / -0.298 | +0.059 / +0.061 | -0.016 / +0.018 | -0.205 / +0.203 | 0.103 | 0.234 / 0.313 | 0.069 | -0.229 | dnl at ff_hot, LSB |
| 32 | nmos 48x5 um, ov 0.3 V, Ir 80 uA, hold 0.2 V | -0.065 / -0.067 | -0.018 / -0.025 | -0.227 / -0.211 | -0.044 / +0.045 | -0.012 / +0.015 | -0.152 / +0.150 | 0.103 | 0.234 / 0.313 | 0.092 | -0.071 | dnl at ff_hot, LSB |
| 33 | nmos 48x5 um, ov 0.3 V, Ir 85 uA, hold 0.2 V | -0.061 / -0.062 | -0.017 / -0.024 | -0.213 / -0.195 | -0.041 / +0.042 | +0.011 / +0.014 | -0.143 / +0.140 | 0.103 | 0.234 / 0.313 | 0.098 | -0.043 | dnl at ff_hot, LSB |
| 34 | nmos 48x5 um, ov 0.35 V, Ir 60 uA, hold 0.2 V | -0.135 / -0.141 | -0.036 / -0.041 | -0.474 / -0.475 | -0.090 / +0.093 | +0.024 / +0.026 | -0.316 / +0.318 | 0.092 | 0.210 / 0.282 | 0.059 | -0.502 | dnl at ff_hot, LSB |
| 35 | nmos 48x5 um, ov 0.35 V, Ir 80 uA, hold 0.2 V | -0.100 / -0.105 | -0.027 / -0.033 | -0.352 / -0.348 | -0.067 / +0.070 | -0.018 / +0.020 | +0.236 / +0.237 | 0.092 | 0.210 / 0.282 | 0.079 | -0.259 | dnl at ff_hot, LSB |
| 36 | nmos 48x5 um, ov 0.35 V, Ir 85 uA, hold 0.2 V | -0.094 / -0.099 | -0.025 / -0.032 | -0.331 / -0.326 | -0.063 / +0.066 | -0.017 / +0.019 | +0.221 / +0.222 | 0.092 | 0.210 / 0.282 | 0.084 | -0.216 | dnl at ff_hot, LSB |
| 37 | pmos 20x2 um, rail gates, Ir 60 uA, hold 0.85 V | -0.054 / -0.082 | -0.014 / -0.065 | -0.201 / -0.224 | -0.036 / -0.045 | -0.009 / +0.032 | +0.135 / -0.139 | 0.145 | 0.329 / 0.441 | 0.291 | -0.270 | dnl at ff_hot, LSB |
| 38 | pmos 20x2 um, rail gates, Ir 85 uA, hold 0.85 V | not predicted: pmos 20x2 um, rail gates, Ir 85 uA, hold 0.85 V at tt: 85.000 uA is more than the ladder carries before node 1 pinches off (73.411 uA) | | | | | | | | | | |
| 39 | pmos 20x2 um, rail gates, Ir 60 uA, hold 0.95 V | -0.086 / -0.108 | -0.021 / -0.051 | -0.315 / -0.339 | +0.057 / -0.064 | +0.014 / +0.026 | +0.211 / -0.217 | 0.136 | 0.309 / 0.414 | 0.223 | -0.445 | dnl at ff_hot, LSB |
| 40 | pmos 20x2 um, rail gates, Ir 85 uA, hold 0.95 V | -0.060 / -0.099 | -0.015 / -0.075 | -0.220 / -0.264 | -0.040 / -0.053 | -0.010 / +0.037 | -0.147 / -0.161 | 0.136 | 0.309 / 0.414 | 0.316 | -0.254 | dnl at ff_hot, LSB |
| 41 | pmos 30x2 um, rail gates, Ir 60 uA, hold 0.85 V | -0.082 / -0.096 | -0.021 / -0.043 | -0.306 / -0.311 | +0.055 / -0.059 | +0.014 / -0.022 | -0.205 / -0.202 | 0.132 | 0.301 / 0.403 | 0.194 | -0.406 | dnl at ff_hot, LSB |
| 42 | pmos 30x2 um, rail gates, Ir 85 uA, hold 0.85 V | -0.057 / -0.084 | -0.015 / -0.062 | -0.214 / -0.235 | -0.038 / -0.047 | -0.010 / +0.031 | +0.143 / -0.147 | 0.132 | 0.301 / 0.403 | 0.275 | -0.220 | dnl at ff_hot, LSB |
| 43 | pmos 30x2 um, rail gates, Ir 60 uA, hold 0.95 V | -0.130 / -0.141 | -0.032 / -0.046 | -0.478 / -0.489 | +0.087 / -0.091 | -0.022 / +0.026 | -0.318 / -0.322 | 0.126 | 0.286 / 0.383 | 0.148 | -0.710 | dnl at ff_hot, LSB |
| 44 | pmos 30x2 um, rail gates, Ir 85 uA, hold 0.95 V | -0.091 / -0.112 | -0.023 / -0.051 | -0.334 / -0.358 | +0.061 / -0.068 | -0.015 / +0.025 | +0.223 / -0.230 | 0.126 | 0.286 / 0.383 | 0.210 | -0.423 | dnl at ff_hot, LSB |
| 45 | pmos 40x2 um, rail gates, Ir 60 uA, hold 0.85 V | -0.111 / -0.118 | -0.028 / -0.040 | -0.411 / -0.406 | +0.074 / -0.076 | +0.019 / -0.022 | +0.274 / -0.268 | 0.126 | 0.286 / 0.383 | 0.145 | -0.576 | dnl at ff_hot, LSB |
| 46 | pmos 40x2 um, rail gates, Ir 85 uA, hold 0.85 V | -0.077 / -0.093 | -0.020 / -0.046 | -0.288 / -0.296 | +0.052 / -0.056 | -0.013 / -0.023 | -0.192 / -0.191 | 0.126 | 0.286 / 0.383 | 0.206 | -0.329 | dnl at ff_hot, LSB |
| 47 | pmos 40x2 um, rail gates, Ir 60 uA, hold 0.95 V | -0.174 / -0.182 | -0.043 / -0.052 | -0.640 / -0.648 | +0.116 / -0.119 | +0.029 / +0.031 | +0.426 / -0.429 | 0.121 | 0.274 / 0.367 | 0.111 | -1.003 | dnl at ff_hot, LSB |
| 48 | pmos 40x2 um, rail gates, Ir 85 uA, hold 0.95 V | -0.122 / -0.135 | -0.031 / -0.047 | -0.449 / -0.464 | -0.081 / -0.086 | -0.020 / +0.025 | +0.299 / -0.304 | 0.121 | 0.274 / 0.367 | 0.157 | -0.621 | dnl at ff_hot, LSB |
| 49 | pmos 30x3 um, rail gates, Ir 60 uA, hold 0.85 V | -0.122 / -0.147 | -0.031 / -0.086 | -0.452 / -0.459 | -0.082 / -0.088 | +0.021 / +0.043 | -0.303 / -0.297 | 0.096 | 0.219 / 0.294 | 0.291 | -0.483 | dnl at ff_hot, LSB |
| 50 | pmos 30x3 um, rail gates, Ir 85 uA, hold 0.85 V | not predicted: pmos 30x3 um, rail gates, Ir 85 uA, hold 0.85 V at tt: 85.000 uA is more than the ladder carries before node 1 pinches off (73.411 uA) | | | | | | | | | | |
| 51 | pmos 30x3 um, rail gates, Ir 60 uA, hold 0.95 V | -0.193 / -0.213 | -0.048 / -0.081 | -0.708 / -0.718 | -0.129 / -0.135 | -0.032 / -0.042 | +0.473 / -0.471 | 0.091 | 0.206 / 0.276 | 0.223 | -0.959 | dnl at ff_hot, LSB |
| 52 | pmos 30x3 um, rail gates, Ir 85 uA, hold 0.95 V | -0.134 / -0.173 | -0.034 / -0.099 | -0.493 / -0.527 | -0.090 / -0.102 | -0.023 / +0.050 | -0.331 / -0.338 | 0.091 | 0.206 / 0.276 | 0.316 | -0.530 | dnl at ff_hot, LSB |

Pick: nmos 48x5 um, ov 0.25 V, Ir 80 uA, hold 0.2 V, margin +0.008.

The prediction follows ngspice closely where the gate current matters. At ff_hot, ngspice gives 0.81 to 1.02 times the predicted DNL for the NMOS candidates and 0.99 to 1.20 times for the PMOS candidates. At tt the ratios are 0.86 to 1.08 for NMOS and 1.05 to 1.66 for PMOS. At ss_cold the gate current is small, both figures stay below 0.1 LSB, and ngspice gives up to 3.2 times the prediction for NMOS and up to 5.0 times for PMOS. The ratios come from the simulated_over_predicted column of build/study/study.csv. Where the INL changes sign between prediction and ngspice, its profile has two near-equal peaks of opposite sign, and the magnitudes still agree.

The study shows these trends:

- The DNL at ff_hot limits every candidate. Mismatch at 3 sigma takes 0.28 to 0.52 LSB of the 0.5 LSB, and gate current takes 0.08 to 0.71 LSB.
- A larger unit trades mismatch for gate current. The NMOS unit of 48 µm by 5 µm has the smallest spread, and candidate 29 meets every budget on paper with a margin of +0.008, which is well inside the prediction's accuracy.
- A lower overdrive lowers the oxide voltage and the gate current, but it shrinks the channel's linear range, so Ir of 85 µA pinches off at 0.25 V in every unit of the grid.
- A higher Ir dilutes the gate current, and the active-current budget stops it at 85 µA.
- The PMOS units, with their gates at vss, see most of the supply across the oxide. Their margins are −0.22 or worse, against +0.008 for the best NMOS unit and −0.066 for the committed one.
- The hold tolerance is 0.06 mV to 0.32 mV. It falls with the unit's resistance, so a lower-resistance unit needs a better receiver.

The tiler draws one column of units with a body tie beside every other unit. Where a unit's fingers reach past the latch-up reach of those ties, it draws the unit in equal groups of fingers with a body tie between groups. It now draws every unit of the grid, the 32 µm by 4 µm units in two groups of 2 fingers and the 48 µm by 5 µm units in four groups of 2 fingers, so no candidate of the table is marked (not drawn). `make study-layouts` puts one candidate of each unit through signoff's drc, lvs and pex, and The 8-bit ladder gives its table, in which every unit passes.

## Choice

The design file takes candidate 24, NMOS 36 µm by 3.7 µm in 4 fingers, overdrive 0.3 V, Ir 85 µA and v_hold 0.2 V. It was chosen while the tiler refused the 32 µm and 48 µm units, and it had the largest margin of the rest, −0.066. It misses only the DNL budget at ff_hot:

| corner | gate line, V | R_unit, Ω | node 1, V | DNL, LSB | DNL with 3 sigma, LSB | INL with 3 sigma and wiring, LSB | hold tolerance, mV |
|---|---|---|---|---|---|---|---|
| tt | 0.722 | 817 | 0.282 | −0.034 | 0.449 | 0.270 | 0.152 |
| ss_cold | 0.798 | 521 | 0.249 | −0.009 | 0.424 | 0.266 | 0.097 |
| ff_hot | 0.649 | 1152 | 0.329 | −0.118 | 0.533 | 0.321 | 0.215 |

These figures come from the sizing report of `ditto-rung size designs/rung_ladder8.toml`. The INL holds no wiring term, since the design file's output_wiring_ohm is the drawn exit of the redrawn ladder, 0 Ω (The 8-bit ladder, Output buses). With the earlier allowance of 2 Ω it was 0.554, 0.711 and 0.523 LSB. The spread at tt is 0.138 LSB of DNL at one sigma, and the median worst of 30 and 300 samples is 0.315 LSB and 0.421 LSB. The specification's DNL row judges every one of its 30 samples at each corner. On the line that rung_gate makes, the units' overdrive at ss_cold is well below the 0.3 V of the sizing's line (The gate-line driver, How the level tracks the corners), and the built ladder fails the row there under mismatch even with equal outputs. With the outputs apart by the hold tolerance it fails at tt and ff_hot as well. The size step's DNL budget does not show this, since it takes the spread at tt (Prediction). The tiler draws the cell 27.46 µm wide and 382.68 µm tall, and `signoff run signoff/rung_dac8.toml` passes its drc, lvs, pex, lef and rebuilt items on it.

### The picker's present choice

With every unit drawn, the picker takes candidate 29, NMOS 48 µm by 5 µm in 8 fingers, overdrive 0.25 V, Ir 80 µA and v_hold 0.2 V. It is the only candidate of the grid that meets every budget. Its larger gate area brings the DNL spread at tt down to 0.118 LSB at one sigma, against 0.138 LSB for candidate 24, and its lower overdrive and Ir hold the gate-current DNL at ff_hot to −0.142 LSB. The DNL at ff_hot with 3 sigma therefore comes to 0.496 LSB against the 0.5 LSB budget, a margin of +0.008 that lies well inside the prediction's accuracy. Its Ir of 80 µA is 2.5 % below the 82.0 µA at which node 1 pinches off at ff_hot.

The picker weighs the ladder's budgets only. The reference's checks in the sizing report show that at ff_hot the reference's Ir drives candidate 29's ladder to 1.51 times the current at which node 1 pinches off, against 1.10 times for candidate 24. The design file keeps candidate 24 until the unit is chosen again.

## After extraction

`make ladder-sweep` sweeps both extractions of the committed ladder and its schematic, and compares them code by code. The redrawn layout stays within 0.043 LSB of the schematic at every code and corner, and The 8-bit ladder gives its figures (Results) and the wiring by net (Wiring by net).

### Where the wiring error came from

The first drawn ladder missed the DNL limit at ss_cold after extraction, with +0.452, +0.713 and +0.256 LSB of DNL at the major carry at tt, ss_cold and ff_hot on Magic's netlist, against −0.035, −0.017 and −0.104 LSB on the schematic. `make ladder-wiring` attributed the error to the nets, with the wire resistors of one net alone in each run. The MSB leg's node a1 moved the major carry by −1.364 LSB at tt and −2.211 LSB at ss_cold, and n2 by +1.213 and +1.967 LSB. The second cell's nodes added +0.707 LSB at tt, and ioutb −0.252 LSB. All wiring together gave +0.487 LSB at tt and +0.730 LSB at ss_cold. That tiler joined its nodes on Metal3 tracks through pairs of Via2 cuts and took each terminal on one Metal2 bar, and its wiring did not scale with the units it joined once R_unit fell under 1 kΩ. The redrawn tiler gives every unit the same straps and joins the nodes on TopMetal1, and The 8-bit ladder describes it.

tests/test_wiring.py checks the attribution against a hand calculation. With 5 Ω in the leg node a1 of an ideal 8-bit ladder of plain resistors, the sweep gives −0.31833 LSB at the major carry and the closed form −0.31835 LSB. A resistance of twice or half that value misses by more than 0.15 LSB.

The sweep refuses a run whose outputs' sum moves by more than 1 % of Ir across the codes, or misses Ir by more than 10 % on average. Gate current adds to the sum, up to 0.38 % of Ir in the study run above, but hardly moves with the code. An earlier extraction of the same layout, with its nodes numbered differently, sent code 0 at ss_cold through ngspice's transient fallback to a wrong operating point, with iout at −3.8 µA. That run reported 11 LSB of DNL without an error. The sweep now shunts every node with 1 TΩ, which lets gmin stepping converge on that netlist and gives the figures above unchanged.

## Findings

- The committed unit misses the DNL budget at ff_hot by 0.033 LSB on the schematic, before the layout's wiring, and the built ladder fails the DNL row under mismatch on the driven line, most at ss_cold. `rung_dac8:spec:dnl*` therefore stays on signoff/pending. Candidate 29, which the tiler now draws, meets the DNL budget on paper by 0.004 LSB. The gate current at ff_hot and the spread at tt are of the same order, and neither the unit area, the overdrive nor Ir moves both down at once within the active-current budget.
- The layout's wiring was the larger error for units of under 1 kΩ. With equal straps on every unit and the joins on TopMetal1, all wiring together now moves the major carry by at most 0.037 LSB at any corner.
- The hold tolerance of the chosen candidate is 0.1 mV at ss_cold, which the receiver of the top block must hold.
- The gate-line capacitance of a 133 µm² unit is not yet in any budget, and it loads the tracking line at wake-up.
- The fit's long reference device reads short units' resistance 9.5 % low, and the NMOS node 1 comes out 17 % low above the output end. The headroom budget has a wide margin, so this does not change the choice.
