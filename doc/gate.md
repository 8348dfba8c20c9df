# The gate-line driver

`rung_gate` drives the ladder's gate line vg. A replica of the ladder's unit, diode-connected with its source on ioutb, carries a current that a PMOS mirror copies from a sink biased by the reference's core gate. Six rppd segments shift the replica's gate potential up to the level, and a five-transistor amplifier with a PMOS pass device holds vg at that level. While pd is asserted, the power-down devices turn the pass device and the replica's bias off and clamp vg to vss. The size step sizes the cell from the [gate] table of designs/rung_ladder8.toml and writes it into the same sizing report as the ladder and the reference.

## Ports

| port | direction | function |
|---|---|---|
| vg | output | the ladder's gate line, pulled to vss while pd is asserted |
| ioutb | output | the replica's source, which takes the potential of the ladder's ioutb output and adds the replica's current to it |
| nbias | input | the reference's core gate, which biases every sink |
| pd | input | power-down, asserted high |
| vdd | supply | 1.2 V nominal |
| vss | supply | ground and substrate |

## Layout

The layout is drawn from SG13_dev PCells on the shared drawing canvas by the row placer of ditto_rung/row_placement.py, which the reference uses as well. ditto_rung/gate_placement.py gives the rows and takes every size from the report's gate section. You build it with `make layouts` or with this command:

    ditto-rung layout build/sizing/rung_ladder8.json --cell rung_gate -o build/gds/rung_gate.gds

With the committed design it is 113.62 µm wide and 90.45 µm tall, 10277 µm² in signoff's figure. The devices stand in seven rows, from the bottom:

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

`make resistors` holds the six drawn rppd bodies to the report's segment length and width, and `make rules` measures LU.b and the spacing beside wide lines on the cell. doc/rules.md gives its worst margins.

tests/test_gate_layout.py checks that every port is labelled, that the replica sits between its dummies in one row with the ladder unit's finger width, and that no tie stands beside another. It changes the pass device's width and the segments' length in a copy of the report and finds both in the netlist and in the drawn GDS. A report whose gate section lacks a device or holds a garbled one is refused by both the netlist and the layout step with exit status 2.
