# The power-down reference

`rung_bias` sources the ladder's reference current Ir into node 1 and holds the ladder off while pd is asserted. It is a beta multiplier with an rppd source resistor, a start-up branch, a cascoded 10:1 PMOS output mirror and power-down switches. It is built for the NMOS-unit ladder that the sizing study chose, so its mirror sources Ir. The size step sizes it from the [reference] table of designs/rung_ladder8.toml and writes it into the same sizing report as the ladder.

## Ports

| port | direction | function |
|---|---|---|
| iref | output | Ir, sourced into the ladder's node 1 |
| nbias | output | the core's NMOS gate, which biases the gate-line driver `rung_gate` |
| vg | output | the ladder's gate line, pulled to vss while pd is asserted. `rung_gate` drives it while pd is low |
| pd | input | power-down, asserted high |
| vdd | supply | 1.2 V nominal |
| vss | supply | ground and substrate |

## Schematic

The diagram shows one device of each repeated group. The supply header feeds every PMOS source through the internal node vint, and the bodies of all PMOS devices sit on vdd.

```
                              vdd
                               |
                           [header]--- pd
                               |
   vint --+----------+---------+---------+-------------+------------+
          |          |         |         |             |            |
     [mirror1]  [mirror2]   [sense]   [out x10]    [biasp]      [inject]
      gate p    gate=drain p  gate p    gate p      gate=drain pc  gate x
          |          |         |         | c           |            |
        nbias        p         x     [cascode x10]    pc         nbias
          |          |         |      gate pc |        |
      [pair1]   [pair2 x4]  [load x3]       iref    [biasn]
  gate=drain nbias gate nbias gates vint            gate nbias
          |          |         |                       |
         vss        nr        vss                     vss
                     |
                 [rsource]         [clamp] nbias to vss, gate pd
                     |             [gateoff] vg to vss, gate pd
                    vss
```

The devices, as the committed design file sizes them and the sizing report lists them:

| device | role | model | W, µm | L, µm | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|---|
| pair1 | pair, diode | sg13_lv_nmos | 4 | 2 | 1 | nbias | nbias | vss | vss |
| pair2_1 to pair2_4 | pair, K = 4 | sg13_lv_nmos | 4 | 2 | 1 | p | nbias | nr | vss |
| rsource | source resistor | rppd | 1 | 42.135 | | nr | | vss | vss |
| mirror1 | core mirror | sg13_lv_pmos | 8 | 1 | 2 | nbias | p | vint | vdd |
| mirror2 | core mirror, diode | sg13_lv_pmos | 8 | 1 | 2 | p | p | vint | vdd |
| out1 to out10 | output mirror | sg13_lv_pmos | 8 | 1 | 2 | c | p | vint | vdd |
| cascode1 to cascode10 | output cascode | sg13_lv_pmos | 8 | 0.5 | 2 | iref | pc | c | vdd |
| biasn | cascode bias | sg13_lv_nmos | 0.5 | 2 | 1 | pc | nbias | vss | vss |
| biasp | cascode bias, diode | sg13_lv_pmos | 0.15 | 1.5 | 1 | pc | pc | vint | vdd |
| sense | start-up sense | sg13_lv_pmos | 8 | 1 | 2 | x | p | vint | vdd |
| load1 to load3 | start-up load, in series from x to vss | sg13_lv_nmos | 0.15 | 10 | 1 | | vint | | vss |
| inject | start-up injector | sg13_lv_pmos | 1 | 0.13 | 1 | nbias | x | vint | vdd |
| header | power-down | sg13_lv_pmos | 40 | 0.4 | 8 | vint | pd | vdd | vdd |
| clamp | power-down | sg13_lv_nmos | 0.5 | 0.13 | 1 | nbias | pd | vss | vss |
| gateoff | power-down | sg13_lv_nmos | 2 | 0.13 | 1 | vg | pd | vss | vss |

One dummy closes each end of the pair row, the mirror row and the cascode row, with every terminal on vss (NMOS) or vdd (PMOS). `ditto-rung netlist build/sizing/rung_ladder8.json --cell rung_bias` writes the subcircuit, each repeated device as its own instance.

## Operation

With pd low, the header joins vint to vdd. The beta multiplier settles where the pair's gates meet. pair1 carries branch 1 as a diode, and the four pair2 devices carry branch 2 at a quarter of the current density with their sources raised by the drop across rsource. mirror2 sets the mirror's gate p from branch 2, and mirror1 copies it into branch 1. The ten output devices copy branch 2 into c, and the cascodes, biased at pc by the biasn and biasp branch, pass it to iref.

The start-up branch acts only while the core is off. With no current in the core, p sits at vint, so sense is off and the load stack pulls x low. inject then pulls nbias up until the core runs. Once it runs, sense lifts x to within a few tens of mV of vint, and inject is off. The load draws about 1 µA from sense while the core runs.

With pd high, the header cuts vint from vdd, so the core, the output mirror, the bias branch and the start-up branch all lose their supply together. clamp holds nbias at vss, so that every release starts from the all-off state, and gateoff pulls the ladder's gate line to vss, which turns off every ladder unit and every switch driver. Only PMOS devices hold the supply while pd is asserted. The load's gates sit on vint rather than vdd, because a gate on vdd leaked about 11 nA a device through the oxide at ff, 85 °C, 1.32 V in a schematic prototype run, whose deck is not kept.

## Sizing

### Design file

The [reference] table of the design file holds these keys:

| key | meaning |
|---|---|
| device_fit | the single-device fit table, relative to the design file |
| pair_ratio | K, the number of pair2 devices, 2 to 8 |
| mirror_ratio | output devices over one core branch, 1 to 16 |
| load_stack | start-up load devices in series, 1 to 4 |
| dummies | dummies at each end of every matched row, 0 to 2 |
| resistor_w_um | the rppd body width. The size step sets its length |
| pair, mirror, cascode, bias_nmos, bias_pmos, load, inject, header, clamp, gate_off | each device's size as {w_um, l_um, fingers}, within the kit's PCell limits |

The cascode must be as wide as the mirror unit, in the same fingers, since both rows share one pitch. The table is refused for PMOS units, for which no reference is drawn.

### Equations

Each MOS device follows the EKV saturation law, with every potential taken from the bulk:

    I = IS ln²(1 + exp((VG − VT0 + σ VDS − n VS) / (2 n UT)))

IS, VT0, n and σ come from the single-device fit below. σ is the drain's pull on the threshold. The beta multiplier runs where the pair's gates meet:

    VG(pair1, diode, I1) = VG(pair2, I2 / K, VS = I2 R, VDS = vdd − VSG(mirror2) − I2 R)

Branch 2 sets the mirror's VSG through mirror2, and branch 1 is what mirror1 passes at that VSG with its drain at the pair's gate. The size step solves this by bisection on a log scale. Without the drain term and with a 1:1 mirror, the equation has two closed forms that tests/test_reference.py checks it against:

| region | current |
|---|---|
| weak inversion | I R = UT ln K |
| strong inversion | I = 2 (1 − 1/√K)² / (n β R²), with IS = 2 n β UT² |

Ir is mirror_ratio times the current of one output device at mirror2's VSG, with its drain at the cascode's source. The cascode's source follows from its gate at pc and its current. pc follows from biasn's current at the pair's gate, flowing through the biasp diode. The bias devices take the fitted law with IS scaled by their W/L.

The size step finds the resistance that gives the ladder's Ir at tt with iref at the ladder's node 1, and draws the rppd body from the kit's figures:

    R = Rsheet L / (W + ΔW) + 2 Rend / W

The kit's tech file gives Rsheet = 260 Ω a square, Rend = 35 Ω·µm and ΔW = 0.006 µm. The model's rppd at tt reads about 0.6 % below this formula, so the size step scales the length by that departure, measured on the fitted resistor at the first estimate of the length. The committed design draws 42.135 µm at 1 µm wide, which the fit puts at 10895 Ω at tt and the kit's formula at 10960 Ω.

### What the size step refuses

The size step exits with status 2 and writes nothing when:

- the design's geometry differs from the one that the fit table was made for (run `make reference-fit`),
- no resistance between a tenth and ten times the weak-inversion estimate gives the ladder's Ir at tt,
- at any corner of the specification a device of the current path has no room above saturation. It checks mirror1 and the pair2 devices in the core, the output mirror, the cascode with iref at the ladder's node 1 for that corner's Ir, and biasn. The message names the corner and the device.

### Budgets

The report lists these checks under reference.checks, and a missed one does not stop the step:

| check | figure | limit |
|---|---|---|
| reference core at tt | 18.48 µA | 20 µA, the design's reference_ua |
| Ir plus the reference core at tt | 103.48 µA | 105 µA, the design's active_ua |
| ladder linear region at the reference's Ir, tt | 0.503 | 1 |
| the same, ss_cold | 0.192 | 1 |
| the same, ff_hot | 1.104 | 1, missed |

These figures come from `ditto-rung size designs/rung_ladder8.toml -o build/sizing/rung_ladder8.json`. The core figure counts both branches and the bias branch. It leaves out the start-up load's current of about 1 µA, which the hand model does not give. The last row is the worst finding of this block. The reference's Ir rises to 1.55 times its tt value at ff_hot, where the ladder with its ideal tracking gate line pinches off at 1.41 times. The design review record keeps it open for the top block.

## Hand model

The hand model predicts the core current and Ir at each corner from single-device runs alone, never from a run of the reference. `make reference-fit` runs `ditto-rung reference-fit designs/rung_ladder8.toml --corners signoff/reference_study.toml --runs build/reference_fit -o designs/reference_fit.csv`. Its deck holds, at each corner:

| device | runs | gives |
|---|---|---|
| one sg13_lv_nmos of the pair's size | as a diode, and with the drain held 0.6 V above the source. Gate 0 to 1 V in 5 mV steps, source 0 to 0.3 V in 50 mV steps | IS, VT0, n and σ, fitted in the gate potential where the current lies between 0.1 µA and 50 µA |
| one sg13_lv_pmos of the mirror's size | the same, mirrored about vdd | the same |
| rppd of the design's width, 10 µm and 40 µm long | 0.1 V across each | the resistance per µm and of the two ends |

The table covers the three corners of the specification and the eleven corners of signoff/reference_study.toml. It names its generator, the geometry it was made for, and each corner's temperature and supply. You refit only when the kit's models or the reference's pair, mirror or resistor width change. The run takes a few seconds.

The first form of the fit ran the nmos only as a diode. In schematic prototype runs made while designing, whose decks are not kept, it predicted the core current 18 % low at tt and 21 % low at ff_hot. The pair2 devices sit with their drains about 0.3 V higher than a diode's, and at L = 2 µm that lowers their threshold by about 13 mV, which a beta multiplier turns into a large share of its current. The held-drain run and the σ term remove that error.

tests/test_reference.py compares the fit with second ngspice runs at biases that it was not fitted at. A diode at tt with its source at 0.075 V carries 4.885 µA in ngspice, and the fit gives 4.895 µA. With the drain held 0.45 V above the source, ngspice gives 5.124 µA and the fit 5.123 µA. A 25 µm rppd agrees to under 0.001 %.

## Layout

The layout is drawn from SG13_dev PCells on the shared drawing canvas by the row placer of ditto_rung/row_placement.py, which the gate-line driver uses as well, with the rows that ditto_rung/bias_placement.py gives. You build it with `make layouts` or `ditto-rung layout build/sizing/rung_ladder8.json --cell rung_bias -o build/gds/rung_bias.gds`. It is 110.87 µm wide and 60.00 µm tall, 6652 µm² in signoff's figure.

The devices stand in five rows, from the bottom:

| row | devices |
|---|---|
| 1 | rsource, on its side |
| 2 | pairdummy1, pair2_1, pair2_2, pair1, pair2_3, pair2_4, pairdummy2, then biasn, clamp, gateoff and the load stack |
| 3 | header, biasp, inject |
| 4 | mirrordummy1, out1 to out5, mirror1, mirror2, sense, out6 to out10, mirrordummy2 |
| 5 | cascodedummy1, cascode1 to cascode10, cascodedummy2 |

The pair is common-centroid about pair1, and the output mirror about mirror1, mirror2 and sense. A ptap1 or ntap1 stands at both ends of each MOS row and after every 12 µm of row, well inside the 20 µm reach of rules LU.a and LU.b. One n-well covers rows 3 to 5 and reaches 1.5 µm past every ntap's buried layer.

Each device takes its upper terminal and its gate up to the routing channel above its row on Metal2, and its lower terminal down to the channel below on Metal4. Each channel holds one Metal3 track for each net that it serves, and a Metal4 trunk left of the rows joins each net that two channels carry. The ports are labelled on the Metal4 trunks (nbias, vdd, vss, pd) and on the Metal3 tracks (iref, vg).

signoff's LVS does not compare resistor bodies, so `make resistors` measures the drawn rppd body, the PolyRes shape between its two GatPoly heads, with klayout.db and holds its length and width to the sizing report to within half the 5 nm grid. tests/test_resistors.py draws a body one grid step short, one long and one narrow, and a layout with no resistor, and each fails. tests/test_bias_layout.py checks that each length's total width in the GDS equals the report's, that every port is labelled, and that a changed header length and resistor length in the report reach the GDS.

## Sign-off

rung_bias is a [[cell]] of signoff/rung_dac8.toml with parasitics rc. It is signed off on Magic's extraction, because the own extractor does not know rppd yet. In `signoff run signoff/rung_dac8.toml`, its drc, lvs and pex pass, and pex reads 249.6 fF of wiring capacitance.

The benches reference_op and start are [[bench]] entries there. They hold rung_bias, while the specification's ref_hand and start rows are about rung_dac8, so signoff does not measure those rows yet, and both stay on signoff/pending until the top block holds the benches.

| bench | deck | post script | figures |
|---|---|---|---|
| reference_op | benches/reference_op.sp | benches/reference_hand.py | .op Ir with iref held at 0.3 V, vdd current, hand_err_pct and the hand model's Ir |
| start | benches/start.sp | benches/start_post.py | each case's settled Ir as a share of the .op Ir, settled_min_pct, and ir_settle_ns |
| reference_pd | benches/reference_pd.sp | | vdd current, pd input current and iref current with pd asserted |
| reference_branches | benches/reference_branches.sp | | the pd current of the header and of the rest. Device probes work on the schematic only |

reference_hand.py takes the hand model's Ir for the run's corner from the sizing report's reference.bench section, which the size step solves with iref at 0.3 V and at that corner's supply. It refuses a run whose iref or vdd differs from the hand model's by more than 1 mV, such as one under `--at vdd=...`, a corner that the report lacks, and any missing or garbled figure. The iref hold of 0.3 V lies within the ladder's node 1 range of 0.23 V to 0.40 V over the corners.

The start deck holds five copies of rung_bias, each with its own supply, pd and iref sources:

| case | what it runs | settled current taken at |
|---|---|---|
| reference | DC supply, pd low | the .op, the reference for every share |
| nodeset | DC supply, pd low, `.nodeset` of nbias and nr at 0 V and p, vint, pc and c at vdd | the .op |
| fast | supply ramped from 0 V in 1 ns | 5 µs |
| slow | supply ramped from 0 V in 100 µs | 110 µs |
| release | pd high from the start, released at 1 µs, asserted at 3 µs, released at 4 µs | 2.9 µs and 10 µs |

The first release is run to 3 µs on 1 ns steps, and ir_settle_ns is the time after it from which Ir stays within 0.2 % of the .op Ir. The ramps run to 110 µs on 10 ns steps. A run of all five on 1 ns steps to 110 µs took 12 minutes at tt and gave the same 101.81 ns, so the longer steps move no figure.

## Design-time figures

All figures below are from extracted netlists unless a row says otherwise, with iref held at 0.3 V.

### Operating point and hand error

Made by `signoff sim signoff/rung_dac8.toml reference_op start`.

| corner | Ir, µA | hand model, µA | hand_err_pct | vdd current, µA | settled_min_pct | ir_settle_ns |
|---|---|---|---|---|---|---|
| tt | 84.447 | 84.997 | 0.65 | 103.80 | 100.00 | 102.29 |
| ss_cold | 49.597 | 50.502 | 1.79 | 61.46 | 100.00 | 140.20 |
| ff_hot | 130.74 | 131.74 | 0.76 | 160.04 | 99.999 | 95.94 |

The hand model stays within 2 % of the extracted .op at every corner, against the ref_hand limit of 20 %. Every start case reaches the .op current. Ir settles within 0.2 % in 96 ns to 140 ns after pd release, which is the wake row's 0.5 LSB at mid-scale. The ladder's gate line and its charging come with the top block.

### Supply current at 1.2 V, pd released

Made by `signoff sim signoff/reference_study.toml reference_op --corner C` for C in tt_active, ss_cold_active and ff_hot_active, the specification's corners with their supply at 1.2 V.

| corner | Ir, µA | vdd current, µA | hand_err_pct |
|---|---|---|---|
| tt, 1.2 V | 84.447 | 103.80 | 0.65 |
| ss_cold, 1.2 V | 53.020 | 65.87 | 2.15 |
| ff_hot, 1.2 V | 125.88 | 153.91 | 0.01 |

The vdd current at ff_hot and 1.2 V is 153.9 µA, above the idd_active limit of 150 µA before the ladder's own current is counted. It is 1.48 times the tt figure, where the supply budget assumed 1.41. The idd_active row stays on signoff/pending.

### Supply current with pd asserted

Made by `signoff sim signoff/reference_study.toml reference_pd --corner C` on the extracted cell and `signoff sim signoff/reference_study.toml reference_branches --schematic --corner C` for the branches, for C in tt_hot_high, ss_hot_high and ff_hot_high, each at 85 °C and 1.32 V.

| corner | vdd current, extracted, nA | header channel, schematic, nA | rest, schematic, nA | pd input, nA | from the held iref, nA |
|---|---|---|---|---|---|
| tt, 85 °C, 1.32 V | 5.46 | 3.16 | 2.31 | 0.22 | 11.9 |
| ss, 85 °C, 1.32 V | 2.98 | 0.85 | 2.13 | 0.06 | 1.8 |
| ff, 85 °C, 1.32 V | 14.29 | 11.78 | 2.51 | 0.86 | 46.4 |

The header's subthreshold current is the one channel path from vdd. The rest is the junction and gate leakage of the PMOS devices whose bodies sit on vdd while their terminals fall with vint, which settles near 0.29 V. The reference draws at most 14.3 nA of the 0.5 µA idd_pd budget. The held iref supplies current back through the off cascodes and output devices into vint and out through clamp. In the top block iref meets the ladder's node 1, not a source, so this current becomes part of what the held outputs supply in power-down.

### Crossings

Made by `signoff sim signoff/reference_study.toml reference_op start --corner C` for each crossing C of the architecture.

| crossing | process, vdd, temperature, passives | Ir, µA | hand_err_pct | vdd current, µA | settled_min_pct | ir_settle_ns |
|---|---|---|---|---|---|---|
| ss_cold_bcs | ss, 1.08 V, −40 °C, bcs | 65.45 | 1.31 | 80.77 | 100.00 | 75.74 |
| ff_hot_low | ff, 1.08 V, 85 °C, wcs | 91.50 | 0.38 | 112.03 | 100.00 | 101.78 |
| ss_hot_bcs | ss, 1.32 V, 85 °C, bcs | 125.72 | 0.94 | 153.45 | 100.00 | 78.51 |
| tt_bcs | tt, 1.2 V, 27 °C, bcs | 97.61 | 0.52 | 119.77 | 100.00 | 92.48 |
| tt_wcs | tt, 1.2 V, 27 °C, wcs | 74.17 | 0.88 | 91.32 | 100.00 | 109.25 |

The reference starts and settles at every crossing. The hand model puts biasn 34 mV and 43 mV below saturation at ff_hot_low and ss_hot_bcs, and 45 mV below at ff, 85 °C and 1.2 V. Ir moves by under 1 % there, because biasn only sets the cascode's gate, but the cascode bias branch is to be resized before the top block. These crossing runs stand under unbuilt:corners:crossings, which stays open for the other blocks.

## Limits

- The start bench passes with the start-up branch removed. A probe on a scratch copy of the schematic netlist with inject deleted, not kept, gave 100 % in every case at tt, with the release settling in 81.9 ns, and the nodeset .op still found the running state after gmin stepping. The core starts from its own leakage in these cases, so the start row alone does not catch an open start-up branch. The start-up open fault comes with the top block, which must find a case that tells the two apart.
- The own extractor does not know rppd, so the reference is signed off on Magic's extraction only.
- The hand model gives no figure for the start-up load's current or for the header's drop. It takes the bias devices' law by scaling IS with W/L from the pair and mirror devices.
- A bent rppd is refused by `make resistors`, not measured.
