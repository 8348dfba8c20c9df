# The gate-line driver

`rung_gate` makes the ladder's gate line vg on chip. A replica of the ladder's unit, biased from the reference, sets the level, and an amplifier with a PMOS pass device holds vg at it. The level tracks the reference's Ir, so that the ladder stays at the same share of its pinch-off current at every corner. While pd is asserted, the driver pulls vg to vss and draws only leakage. The size step sizes it from the [gate] table of designs/rung_ladder8.toml and writes it into the same sizing report as the ladder and the reference.

## Ports

| port | direction | function |
|---|---|---|
| vg | output | the ladder's gate line, held at the level while pd is low and at vss while pd is high |
| ioutb | input | the replica's source. The receiver holds it at v_hold, and the replica's current is counted in ioutb's figures |
| nbias | input | the reference core's NMOS gate, from the port of the same name on `rung_bias` |
| pd | input | power-down, asserted high |
| vdd | supply | 1.2 V nominal |
| vss | supply | ground and substrate |

## Schematic

The diagram shows one device of each repeated group. Each sink is a stack of eight devices of the reference pair's size in series, with every gate on nbias.

```
                                     vdd
          +-----------+-----------+---+----------+-----------+
          |           |           |              |           |
    [source_diode] [source x4] [load_diode]  [load_out]   [pass]
     gate=drain pbias gate pbias gate=drain mirror gate mirror gate drive
          |           |           |              |           |
        pbias       level       mirror         drive         vg --+-- to the ladder
          |           |           |              |           |    |
   [sink_replica]  [shift x6]  [input_line]  [input_level]  [sink_bleed]
     gate nbias       |         gate vg      gate level     gate nbias
          |        replica        |              |           |
         vss          |           +---- tail ----+          vss
                  [replica]             |
                gate=drain replica  [sink_tail x2]
                      |              gate nbias
                    ioutb               |
                                       vss

   power-down: invert_p and invert_n make pdb from pd, drive_off and bias_off pull drive and
   pbias to vdd while pdb is low, and clamp pulls vg to vss while pd is high
```

The devices, as the committed design file sizes them and the sizing report lists them:

| device | role | model | W, µm | L, µm | fingers | drain | gate | source | body |
|---|---|---|---|---|---|---|---|---|---|
| sink_replica_1 to _8 | replica sink, a stack | sg13_lv_nmos | 4 | 2 | 1 | pbias to vss | nbias | | vss |
| sink_tail1_1 to sink_tail2_8 | amplifier tail, two stacks | sg13_lv_nmos | 4 | 2 | 1 | tail to vss | nbias | | vss |
| sink_bleed_1 to _8 | line bleed, a stack | sg13_lv_nmos | 4 | 2 | 1 | vg to vss | nbias | | vss |
| source_diode | replica mirror, diode | sg13_lv_pmos | 2 | 1 | 1 | pbias | pbias | vdd | vdd |
| source1 to source4 | replica mirror | sg13_lv_pmos | 2 | 1 | 1 | level | pbias | vdd | vdd |
| shift1 to shift6 | level shift, rppd | rppd | 1 | 42.63 | | level to replica | | | vss |
| replica | replica of the ladder's unit, diode | sg13_lv_nmos | 36 | 3.7 | 4 | replica | replica | ioutb | vss |
| replicadummy1, 2 | dummies | sg13_lv_nmos | 36 | 3.7 | 4 | vss | vss | vss | vss |
| input_line | amplifier input | sg13_lv_nmos | 2 | 1 | 1 | mirror | vg | tail | vss |
| input_level | amplifier input | sg13_lv_nmos | 2 | 1 | 1 | drive | level | tail | vss |
| load_diode | amplifier load, diode | sg13_lv_pmos | 2 | 1 | 1 | mirror | mirror | vdd | vdd |
| load_out | amplifier load | sg13_lv_pmos | 2 | 1 | 1 | drive | mirror | vdd | vdd |
| pass | pass device | sg13_lv_pmos | 2 | 0.5 | 1 | vg | drive | vdd | vdd |
| invert_p, invert_n | pd inverter | both | 0.5 | 0.13 | 1 | pdb | pd | vdd or vss | vdd or vss |
| drive_off | pass switch | sg13_lv_pmos | 0.5 | 0.13 | 1 | drive | pdb | vdd | vdd |
| bias_off | mirror switch | sg13_lv_pmos | 0.5 | 0.13 | 1 | pbias | pdb | vdd | vdd |
| clamp | line clamp | sg13_lv_nmos | 2 | 0.13 | 1 | vg | pd | vss | vss |

`ditto-rung netlist build/sizing/rung_ladder8.json --cell rung_gate` writes the subcircuit, each repeated device as its own instance.

## Operation

With pd low, each sink copies the reference's core branch over the stack's length, so that one sink carries an eighth of it. source_diode takes the replica sink's current, and the four sources copy it into the replica branch. That current flows through the six shift segments and the replica unit into ioutb. The replica is a diode with its source at v_hold, so the node replica sits at v_hold plus the unit's VT with the body effect, plus a small weak-inversion term. The shift adds its drop, and the node level is the target of the line:

    level = VG(replica unit, diode, I_replica, VS = v_hold) + I_replica R_shift

The amplifier compares vg with level. When vg is low, input_level takes more of the tail and pulls drive down, and the pass device sources current into vg. The pass device is driven from the amplifier alone, so its pull-up is not limited by a bias current. While vg charges, it can deliver far more than its quiescent current. The line's capacitance, about 40 pF near the top, loads the pass device's drain, which makes the line the loop's slow node. sink_bleed draws a small constant current from vg, which keeps the pass device conducting and pulls the line back after an overshoot.

With pd high, invert_p and invert_n drive pdb low. drive_off pulls drive to vdd and turns the pass device off, bias_off turns off the replica's sources, and clamp pulls vg to vss, which turns off every ladder unit and every switch driver. The reference's clamp holds nbias at vss at the same time, so every sink is off.

### How the level tracks the corners

With a fixed overdrive above VT, the ladder's pinch-off current moves with µCox while the reference's Ir moves with the corner on its own. At ff_hot the reference gives 131.7 µA, and the ladder sized for 85 µA at a 0.3 V overdrive pinches off at 119 µA.

The driver takes its overdrive from the shift's drop instead. Its current is a copy of the reference core, and the shift is rppd like the core's source resistor. In strong inversion the beta multiplier's current goes as 1 / (µCox R²), so the drop goes as 1 / (µCox R), a fixed share of the core's own overdrive. The ladder's pinch-off current goes as µCox times the square of the overdrive, and Ir as the core's current, so their ratio stays near its typical value at every corner. The core runs in moderate inversion, and the hand model below shows how near. The cost is a line that rises with temperature, and with it the gate current of the units.

The size step sizes the shift so that the line sits at the sizing's gate line at tt, v_hold + VT + overdrive_v. The table gives the hand model at each corner and the ladder's prediction at the line that it makes, with the reference's Ir at that corner. Beside it stands the ladder with the fixed 0.3 V overdrive at the same Ir. Made by `make views`, which runs `ditto-rung size designs/rung_ladder8.toml`.

| corner | level, V | overdrive, V | replica, µA | driver, µA | reference's Ir, µA | Ir over pinch-off, driven | Ir over pinch-off, fixed line | gate-current DNL, driven, LSB | gate-current DNL, fixed line, LSB |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.722 | 0.300 | 4.41 | 8.81 | 85.0 | 0.503 | 0.503 | −0.034 | −0.034 |
| ss_cold | 0.678 | 0.180 | 2.63 | 5.29 | 50.5 | 0.509 | 0.192 | −0.005 | −0.016 |
| ff_hot | 0.792 | 0.443 | 6.81 | 13.56 | 131.7 | 0.508 | pinches off | −0.247 | pinches off |

The driver's current counts the replica's, which leaves through ioutb. The gate-current DNL is the network model's term alone, without mismatch, wiring or the hold difference.

The driven line keeps Ir at 0.503 to 0.509 of the pinch-off current at all three corners, where the fixed line would give 0.192 at ss_cold and pinch off at ff_hot. At ff_hot the line sits 0.143 V above the fixed one, and the units' gate current costs 0.247 LSB of DNL at 131.7 µA, against 0.118 LSB for the fixed line at 85 µA in the ladder's own prediction. The unit study chose the unit against the fixed line. Choosing it again against the driven line and the reference's Ir at each corner is left to the study of the unit.

### Tolerance of the level

The ladder's division does not depend on vg as long as every unit sees the same line, so a small error of the level moves only the gate current and the unit's resistance. The size step steps the line by 5 mV either way at each corner and finds how far the ladder's predicted worst DNL and INL move. It takes as the tolerance the band in which neither moves by more than 0.01 LSB at any corner. The gate current grows fastest at ff_hot, which gives a tolerance of 5.19 mV there. The bench times the line into that band.

## Sizing

### Design file

The [gate] table of the design file holds these keys:

| key | meaning |
|---|---|
| sink_stack | pair devices in series in each sink, 1 to 16 |
| source_ratio | replica sources over source_diode, 1 to 16 |
| tail_sinks | sinks in the amplifier's tail, 1 to 8 |
| dummies | dummy units at each end of the replica, 0 to 2 |
| resistor_segments | rppd segments of the shift, 1 to 16. The size step sets their length |
| source, input, pass, switch, clamp | each device's size as {w_um, l_um, fingers}, within the kit's PCell limits |

The sinks take the reference pair's size and the replica the ladder's unit, from their own tables. The shift takes the reference resistor's width, for which the fit holds rppd. The table needs a [reference] table and a tracking gate line.

### Equations

The hand model uses the EKV law and the single-device fit of the reference, described in The power-down reference. The fit also sweeps one ladder unit as a diode and with its drain held, so that the replica has its own fitted law. A stack of pair devices takes the pair's law with its specific current over the stack's count. The model holds each sink's drain at the pair diode's potential, since the fit's drain term overstates how far a saturated pair device follows its drain.

At each corner the model settles the replica branch, the amplifier's tail and the bleed, and checks every device of the current paths for room above saturation:

| device | room |
|---|---|
| replica sink | vdd − VSG(source_diode) − its saturation voltage |
| replica sources | vdd − level − their saturation voltage |
| amplifier tail | tail − its saturation voltage |
| amplifier inputs | the lower of mirror and drive, less tail, less their saturation voltage |
| amplifier output load | vdd − drive − its saturation voltage |
| bleed sink | level − its saturation voltage |

### What the size step refuses

The size step exits with status 2 and writes nothing when:

- the reference fit holds no ladder unit (run `make reference-fit`),
- no shift between 1 kΩ and 1 MΩ puts the line at the sizing's gate line at tt,
- a shift segment would be shorter than the kit's minimum,
- at any corner of the specification a device of the driver has no room above saturation, so that the driver cannot reach its level within that corner's supply. The message names the corner and the device,
- the ladder pinches off at the driver's line with the reference's Ir at any corner.

### Budget checks

The driver's current joins the reference core and Ir in the size step's active-current check. At tt the three draw 112.3 µA against the design file's 105 µA, so the check is not met, and the report says so. The reference's spread and the supply rows are the reference study's to close. The report also checks the ladder's linear region at the driver's line with the reference's Ir at each corner, 0.503 to 0.509 of the pinch-off current against 1.

## The ladder on the driven line

`make gate-sweep` sweeps the ladder's own extraction with the gate line and Ir that the extracted `rung_bias` and `rung_gate` make, in place of the sizing's line and the design's Ir. It first solves the ladder with both blocks at codes 128, 0 and 255, with a relative tolerance of 10⁻⁶, and then sweeps all 256 codes with the line and Ir of code 128 held. Sweeping the whole circuit code by code does not work: ngspice's Newton method does not carry the driver's loop from one code to the next, so each code starts again by gmin stepping. A sweep of the whole circuit at tt, run while this command was written and not kept, left the currents up to 0.2 LSB off at the solver's default tolerance and settled one code on a wrong operating point. Over the three codes the line moves by at most 6.9 µV and Ir by 2 pA, so the held sweep stands for the driven ladder within about 10⁻⁵ LSB, by the ladder's sensitivity of 2 LSB a volt to its line at ff_hot. The operating deck refuses a line more than 50 mV from the driver's hand model and an Ir more than 10 % from the reference's.

The table sets the driven sweep beside the sweep of the same netlist with the ideal sources, from The 8-bit ladder (Results), and beside the size step's gate-current terms at the driver's line. Made by `make gate-sweep`.

| corner | driven line, V | Ir, µA | line's move over codes, µV | DNL, driven | DNL, ideal sources | gate-current DNL, predicted | INL, driven | INL, ideal sources | full scale, driven, µA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.720323 | 84.446 | 0.16 | −0.019 at 160 | −0.020 at 160 | −0.034 | +0.026 at 15 | +0.026 at 15 | 84.127 |
| ss_cold | 0.665137 | 49.601 | 0.09 | +0.011 at 128 | +0.022 at 128 | −0.005 | +0.018 at 133 | +0.037 at 133 | 49.406 |
| ff_hot | 0.801521 | 130.728 | 6.88 | −0.244 at 128 | −0.089 at 192 | −0.247 | +0.186 at 31 | +0.077 at 31 | 130.384 |

Without mismatch, all three corners meet both rows. At tt the driven line sits within 1.3 mV of the ideal source and Ir within 0.7 %, and the figures agree within 0.001 LSB. At ss_cold the lower Ir and line halve the DNL. At ff_hot the line sits 152 mV above the sizing's fixed line, and the reference gives 130.7 µA, so the units' gate current costs −0.244 LSB at the major carry, where the size step predicts −0.247 LSB for its own term. That is 0.155 LSB more than the ideal sweep, and it must be carried into the DNL budget when the unit is chosen again against the reference's Ir and the driven line.

## Layout

The layout is drawn from SG13_dev PCells on the shared drawing canvas by the row placer of ditto_rung/row_placement.py, which the reference uses as well. ditto_rung/gate_placement.py gives the rows and takes every size from the report's gate section. You build it with `make layouts` or with this command:

    ditto-rung layout build/sizing/rung_ladder8.json --cell rung_gate -o build/gds/rung_gate.gds

With the committed design it is 113.62 µm wide and 90.45 µm tall, 10277 µm² in signoff's figure. The ladder, the reference and the driver then take 27437 µm² together, 91 % of the area row's 0.03 mm² before the top block adds its wiring, so the top block must place them closely or the driver's rows must be drawn tighter. The devices stand in seven rows, from the bottom:

| row | devices |
|---|---|
| 1 | shift1 and shift2, on their sides |
| 2 | shift3 and shift4 |
| 3 | shift5 and shift6 |
| 4 | replicadummy1, replica, replicadummy2, then input_line, input_level, clamp and invert_n |
| 5 | the stacks sink_replica and sink_tail1 |
| 6 | the stacks sink_tail2 and sink_bleed |
| 7 | source1, source2, source_diode, source3, source4, load_diode, load_out, pass, bias_off, drive_off and invert_p |

The replica and its two dummies have the ladder unit's W, L and fingers, which the report reader holds them to. A ptap1 stands between the replica and each dummy, as body ties stand between the ladder's units, since three units in a row with ties only at its ends would reach past the 20 µm of LU.b. The source mirror is centred on source_diode.

Each sink stack is drawn from its foot on vss up to its top. The drain strip of each device faces the source strip of the next one, and a Metal1 link across the gap joins them, so the nets inside a stack take no channel track. Where a substrate tie stands between two devices of a stack, the net between them goes to a track instead. Every other device of a stack is turned so that its source is its upper terminal, which puts such a net in one channel and spares it a trunk.

The rest of the routing follows the reference's. Each device takes its upper terminal and its gate up to the channel above its row on Metal2, and its lower terminal down to the channel below on Metal4. Each channel holds one Metal3 track for each net that it serves, and a Metal4 trunk left of the rows joins each net that two channels carry. The ports are labelled on the Metal4 trunks (nbias, pd, vdd, vg, vss) and on the Metal3 track of ioutb.

## Sign-off

rung_gate is a [[cell]] of signoff/rung_dac8.toml with parasitics rc. Like the reference, it is signed off on Magic's extraction, because the own extractor does not know rppd yet. Its drc, lvs and pex pass in `signoff run signoff/rung_dac8.toml --only drc,lvs,pex`. LVS matches 56 devices and 6 ports, and pex reads 394.7 fF of wiring capacitance.

`make resistors` holds the six drawn rppd bodies to the report's segment length and width, and `make rules` measures LU.b and the spacing beside wide lines on the cell. Rule measurements (Results) gives its worst margins.

tests/test_gate_layout.py checks that every port is labelled, that the replica sits between its dummies in one row with the ladder unit's finger width, and that no tie stands beside another. It changes the pass device's width and the segments' length in a copy of the report and finds both in the netlist and in the drawn GDS. A report whose gate section lacks a device or holds a garbled one is refused by both the netlist and the layout step with exit status 2.

## Benches

The gate bench, benches/gate.sp, holds the extracted `rung_gate`, the extracted `rung_bias` and the ladder on the own extractor's netlist. The reference feeds Ir into node 1 and biases the driver, both outputs are held at v_hold, and the driver has a supply source of its own, so that its current is read alone. It runs as follows:

1. An .op with pd asserted gives the driver's current `pd_na` and that of the reference and the ladder together, `pd_others_na`. Every node is shunted by 1 TΩ, since with pd asserted the ladder's nodes float on leakage alone, and the cold operating point otherwise lands some 100 nA off its currents.
2. A transient releases pd at 1 µs with a 2 ns edge, the code at mid-scale. At 5.9 µs the bench takes the level `level_v`, the driver's current `quiescent_ua` and iout. The driver's largest current while the line charges is `charge_ua`.
3. The code steps to 0 at 6 µs and to 255 at 8 µs. `droop_mv` is the line's level just before the second step less its lowest potential after it.

The post script benches/gate_post.py reads the line's trace and the sizing report. It gives `settle_us`, the time from the midpoint of the pd edge after which the line stays within the tolerance of its level at 5.9 µs, and `iout_settle_us`, the same for iout within half an LSB of its mid-scale current. A line that never settles gives the whole window of 4.899 µs. It also gives `level_err_mv`, the level less the driver's hand model, taken at the crossings from the hand model at the fit's corners, and at the specification's corners `line_err_mv`, the level less the ladder's fixed-overdrive line. It refuses a run whose outputs are held away from the report's v_hold.

`make gate-study` runs the bench at the specification's corners and at every corner of signoff/gate_study.toml, each with `signoff sim signoff/gate_study.toml gate --corner C`, one after the other. The figures below were made by those commands, two corners at a time.

### At the specification's corners

| corner | level, V | hand model, V | level error, mV | droop, mV | settle, µs | iout settle, µs | largest charging current, µA | quiescent, µA | hand model, µA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.7203 | 0.7216 | −1.3 | 106.7 | 0.555 | 0.533 | 85.8 | 8.68 | 8.81 |
| ss_cold | 0.6651 | 0.6779 | −12.8 | 71.7 | 0.997 | 0.707 | 67.6 | 4.91 | 5.29 |
| ff_hot | 0.8015 | 0.7922 | +9.4 | 127.7 | 0.445 | 0.501 | 105.1 | 13.91 | 13.56 |

The level stays within 13 mV of the hand model. The hand model leaves out the amplifier's offset and takes the core's gate from the reference's own hand model, and this run does not tell the two apart. The reference's Ir, read from iout at mid-scale, is 0.6 %, 1.8 % and 0.7 % below its hand model at tt, ss_cold and ff_hot. At ss_cold the line is 13 mV low, which with the reference's Ir there moves the ladder from 0.509 to 0.575 of its pinch-off current in the size step's prediction.

The driver charges the line with up to 67.6 to 105.1 µA, eight to fourteen times its quiescent current, so its pull-up is not held to a bias current. The line overshoots its level by 2 to 12 mV and falls back through the bleed, which is why it takes up to 1 µs at ss_cold to hold within 5.19 mV. iout holds within half an LSB earlier, between 0.50 and 0.71 µs after the edge, since every unit sees the same line while it settles. The code step from 0 to 255 turns eight switch gates on from the line at once, and the line droops by 72 to 128 mV for a few nanoseconds before the driver restores it.

### At the crossings, at 85 °C and 1.32 V, and at 1.2 V

| corner | process, supply, temperature, passives | level, V | level error, mV | droop, mV | settle, µs | iout settle, µs | quiescent, µA | current with pd asserted, nA | reference and ladder with pd asserted, nA |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_bcs | ss, 1.08 V, −40 °C, bcs | 0.6878 | −10.0 | 67.2 | 0.800 | 0.705 | 6.47 | 0.05 | 0.14 |
| ff_hot_low | ff, 1.08 V, 85 °C, wcs | 0.7125 | +7.9 | 105.6 | 0.712 | 0.781 | 9.57 | 11.9 | 14.2 |
| ss_hot_bcs | ss, 1.32 V, 85 °C, bcs | 0.8365 | −2.5 | 110.8 | 0.550 | 0.609 | 12.80 | 1.23 | 3.40 |
| tt_bcs | tt, 1.2 V, 27 °C, bcs | 0.7373 | +0.2 | 102.6 | 0.483 | 0.546 | 10.00 | 0.40 | 0.33 |
| tt_wcs | tt, 1.2 V, 27 °C, wcs | 0.7058 | −3.0 | 109.4 | 0.632 | 0.524 | 7.64 | 0.40 | 0.33 |
| tt_hot_high | tt, 1.32 V, 85 °C | 0.7959 | +2.0 | 126.2 | 0.470 | 0.532 | 11.54 | 3.82 | 5.97 |
| ss_hot_high | ss, 1.32 V, 85 °C | 0.8139 | −4.1 | 116.9 | 0.522 | 0.587 | 11.08 | 1.23 | 3.40 |
| ff_hot_high | ff, 1.32 V, 85 °C | 0.7793 | +7.8 | 130.9 | 0.420 | 0.480 | 12.08 | 12.43 | 14.89 |
| tt_active | tt, 1.2 V, 27 °C | 0.7203 | −1.3 | 106.7 | 0.555 | 0.533 | 8.68 | 0.40 | 0.33 |
| ss_cold_active | ss, 1.2 V, −40 °C, wcs | 0.6851 | −14.9 | 88.5 | 1.210 | 0.620 | 5.34 | 0.06 | 0.16 |
| ff_hot_active | ff, 1.2 V, 85 °C, bcs | 0.7768 | +10.1 | 114.8 | 0.581 | 0.637 | 13.23 | 12.15 | 14.54 |

At the crossings the level error is taken against the hand model at the fit's corners, which holds the reference's iref at 0.3 V, as its own bench points do. It stays within 15 mV, the largest at the cold corners.

The three corners at 1.2 V give the driver's quiescent current at the supply of the idd_active row: 8.68, 5.34 and 13.23 µA, the replica's current included. The three corners at 85 °C and 1.32 V give its current with pd asserted: 3.82, 1.23 and 12.43 nA, about a fortieth of the idd_pd row's 0.5 µA. The driver works at every crossing. The slowest settling of the line is 1.21 µs at ss_cold with 1.2 V, and the slowest of iout 0.78 µs at ff_hot with 1.08 V. The wake row itself is measured on the top block, with both pd edges.
