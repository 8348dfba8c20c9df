# ditto-rung

ditto-rung sizes, netlists, lays out and signs off MOS-only current-mode R-2R ladder DACs on the IHP SG13G2 PDK. It uses the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos and draws every block from the kit's SG13_dev PCells. The first block is `rung_ladder8`, the 8-bit ladder with its switch drivers.

## Set-up and use

You need the tools that ship with the chip machine: KLayout, Magic, Netgen, ngspice, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. You also need `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

Two commands do all the set-up and the work on a fresh machine:

    bash .ci/run     # installs the packages and runs make test
    make             # design file to layout, netlist and signoff run

`make test` builds every netlist and layout from source, runs pytest, runs `signoff run signoff/rung_dac8.toml` whole and prints signoff/pending. It fails when signoff fails.

## The flow

The `ditto-rung` command runs one step at a time. Built files go under build/ and are never committed.

| step | command | output |
|---|---|---|
| size | `ditto-rung size designs/rung_ladder8.toml -o build/sizing/rung_ladder8.json` | sizing report with every device, its kind, W, L, fingers and nets |
| netlist | `ditto-rung netlist build/sizing/rung_ladder8.json -o build/netlist/rung_ladder8.spice` | SPICE subcircuit for simulation and LVS |
| layout | `ditto-rung layout build/sizing/rung_ladder8.json -o build/gds/rung_ladder8.gds` | GDS drawn by KLayout from SG13_dev PCells |

The design file holds the choices of the design: bits, Ir, v_hold, unit polarity, unit W and L, fingers, driver sizes and the row arrangement. The netlister and the tiler take every size from the sizing report, so a change in the design file reaches both the schematic and the layout.

## The ladder cell

| port | direction | function |
|---|---|---|
| iref | input | node 1, where the reference current enters |
| iout | output | current of the bits that are set |
| ioutb | output | current of the bits that are clear, plus the termination current |
| vg | input | gate line of the series, leg and termination units, and the on level of the switch drivers |
| d0 to d7 | input | code, d7 is the MSB |
| vdd | supply | 1.2 V nominal |
| vss | supply | ground and substrate |

Bit cell i holds a series unit, a leg unit and two switch units, and the termination adds one unit, so the 8-bit ladder has 33 active units. Each switch gate is driven by an inverter pair that swings between vg and the off rail (vss for NMOS units, vdd for PMOS units). Pulling vg to the off rail therefore turns every ladder device off. Two dummy units close each end of the row, with every terminal on the off rail.

The tiler stacks the units in one column with the MSB at the top. The drivers sit in a column on the left, the output buses run on Metal4 over the units and leave at the top, where the iout, ioutb, iref, vg, vdd and vss pins are. The code inputs d0 to d7 are Metal2 pins on the left edge. The tiler draws units of either polarity. PMOS units share one n-well with the drivers' PMOS devices. The tiler stops with a message for more than one row, for a unit finger narrower than 0.9 µm, and for a unit too short to carry the node tracks and the output buses.

## Sign-off

signoff/rung_dac8.toml includes the locked specification in signoff/rung_dac8.limits.toml and lists each drawn cell. To refresh the locked files from the specification, run `rsync -rl --exclude pending ../shared/lock/ .` from the project root. signoff/pending lists every row that is not met yet and every cell, view and fault that is not built yet, each with its reason.
