# The 8-bit ladder

`rung_ladder8` is the 8-bit current-mode R-2R ladder with its switch drivers. Its 33 active units are sg13_lv_nmos devices of 4 fingers, each 1 µm wide and 4 µm long, and the gates of the series, leg and termination units share the gate line vg. The design file designs/rung_ladder8.toml sets Ir to 60 µA and v_hold to 0.2 V. The README gives the ports and the floorplan. The tiler draws the cell 23.99 µm wide and 86.68 µm tall.

## Views

You build every view but the extracted netlist from the design file with `make views`. `make ladder-sweep` makes the extracted netlist.

| view | file | made by |
|---|---|---|
| sizing report | build/sizing/rung_ladder8.json | `ditto-rung size` |
| schematic netlist | build/netlist/rung_ladder8.spice | `ditto-rung netlist` |
| layout | build/gds/rung_ladder8.gds | `ditto-rung layout` |
| LEF abstract | lef/rung_ladder8.lef, rebuilt as build/lef/rung_ladder8.lef | `ditto-rung lef` |
| extracted netlist | build/extracted/rung_ladder8.spice | `signoff extract signoff/rung_dac8.toml rung_ladder8` |

Only the LEF is committed, and the README says how to refresh it after a layout change.

## Linearity sweep

`make ladder-sweep` is a design aid for a first look at the ladder's linearity after extraction. It is not a row of the specification. It extracts the ladder as signoff does and runs `ditto-rung sweep`, which steps all 256 codes as DC points in one ngspice process a corner. The three corners run side by side, each with one thread, in their own folders under build/sweep/.

The testbench feeds the ladder alone:

| node | bench |
|---|---|
| iref | ideal current source of Ir from the sizing report, into node 1 |
| vg | tied to vdd |
| iout, ioutb | voltage sources at v_hold from the sizing report |
| d0 to d7 | the code, at vdd or 0 V |
| vdd | the corner's supply |

The corners, their kit model sections and the INL and DNL limits come from signoff/rung_dac8.limits.toml. INL is taken against the end-point line of the iout current, and DNL from adjacent codes, both in LSB of that line. A DNL code names the upper code of its step, so the major carry is code 128. The sweep reports the worst value of each by magnitude, with its sign and its code. Each run folder keeps the deck, the ngspice log, the raw sweep and linearity.csv with every code's currents, INL and DNL.

The command exits 0 when every corner ran, whether or not a corner meets the limits. It exits 1 when ngspice fails or writes a sweep that is short, garbled or flat, and 2 when an input is missing or wrong.

## Results

These figures come from `make ladder-sweep` on the layout of the design file as committed beside this page.

| corner | INL, LSB | at code | DNL, LSB | at code | full scale, µA | limits |
|---|---|---|---|---|---|---|
| tt | +0.135 | 31 | -0.185 | 128 | 59.814 | met |
| ss_cold | +0.050 | 127 | -0.093 | 128 | 59.766 | met |
| ff_hot | +1.278 | 31 | -1.853 | 128 | 60.294 | INL and DNL missed |

The hot corner fails, as the design review's finding DR-1 expects. The worst DNL sits at the major carry at every corner. The ideal full scale is 255/256 of Ir, 59.766 µA. At ss_cold the sweep gives exactly that. At tt and ff_hot, iout carries 0.05 µA and 0.53 µA more, which fits the gate current of the conducting units that leaves through iout. That excess and the DNL at the major carry both grow about tenfold from tt to ff_hot. The gate line at vdd gives the highest oxide voltage, which is the worst case for gate current. The sizing study weighs a lower, tracking gate line, the unit size and Ir against this error.

The same command on the schematic netlist gives nearly the same picture, so the wiring of the layout is not what fails the hot corner:

    ditto-rung sweep build/sizing/rung_ladder8.json --netlist build/netlist/rung_ladder8.spice \
        --limits signoff/rung_dac8.limits.toml --runs build/sweep_schematic

| corner | INL, LSB | at code | DNL, LSB | at code | full scale, µA |
|---|---|---|---|---|---|
| tt | +0.140 | 63 | -0.232 | 128 | 59.818 |
| ss_cold | +0.072 | 127 | -0.144 | 128 | 59.769 |
| ff_hot | +1.296 | 31 | -1.924 | 128 | 60.306 |

## What the sweep leaves out

The sweep runs without mismatch, with an ideal reference current and with both outputs at exactly v_hold. The linearity rows of the specification judge the whole block `rung_dac8` over 30 mismatch samples, with the outputs also apart by the allowed hold difference, and that bench comes with the top block.

## Checks of the sweep

tests/test_sweep.py runs the same sweep on an 8-bit ladder of plain resistors with ideal switches, whose MSB leg is 2 % long, and compares it with a closed-form calculation. The ladder right of node 1 is 2R at every code, so node 1 splits Ir between 2R(1.02) and 2R, and each later node halves what reaches it. At the major carry the closed form gives INL -1.26241 LSB and DNL -2.52481 LSB, and the sweep gives -1.26243 LSB and -2.52485 LSB. The full scale agrees within 1 ppm. tests/test_linearity.py checks the INL and DNL arithmetic on its own.
