# Extraction

The project extracts its layouts with its own wire RC extractor, written in klayout.db and KLayout's klayout.pex module. signoff signs the ladder off on that netlist through `extracted = "build/rc/rung_ladder8.spice"` in signoff/rung_dac8.toml. This page describes the extractor, compares it with hand figures and with Magic, and describes the kit's own KLayout LVS run on the ladder.

## Use

    ditto-rung extract build/gds/rung_ladder8.gds build/netlist/rung_ladder8.spice -o build/rc/rung_ladder8.spice

`make extractions` runs it for every cell. The schematic names the cell, its ports in order and its nets. The output is one flat subcircuit with the schematic's port order and net names. It holds:

| element | form |
|---|---|
| device | `X<k> d g s b sg13_lv_nmos w= l= ng=1 as= ad= ps= pd= pre_layout=0`, one line a gate finger |
| wire resistor | `Rw<k> node node ohms` |
| capacitor | `Cw<k> node substrate-net fF`, to the net that the NMOS bodies sit on (vss) |

Each net's first pin node, or its first device terminal where it has no pin, carries the net's own name. The other nodes are the net's name, two underscores and a number, so that the wiring bench and the sweep find the net of every node. The numbers follow each node's layer and place, and the resistors and capacitors are listed in node order, so that one layout gives the same netlist wherever its file lies. A device body sits on its net's named node, since the kit's ITF gives no well or substrate resistance.

The command exits 2 and writes nothing for an input fault, and 1 for a fault of the kit's files:

| fault | message |
|---|---|
| two labels with different names on one net | `nets d and g touch, labelled at (x, y) and at (x, y)` |
| a port label that the schematic's .subckt line lacks | `port iout is labelled at (x, y) on Metal4 and missing from the .subckt line of ...` |
| a port of the schematic with no label in the layout | `port extra of the schematic ... is missing from the layout's labels` |
| a port label on a net other than its port's | `label iout at (x, y) on Metal2 sits on net a3, not on port iout` |
| a device terminal alone on its net, with no label | `terminal D of the sg13_lv_nmos at (x, y) reaches no net` |
| a layer that the extractor does not know, such as ThickGateOx | `layer 44/0 is drawn, and the extractor does not know it` |
| a drawn conductor or via that the ITF lacks (exit 1) | `...: the kit's parasitic file has no via Via2` |
| a layout that does not match the schematic | `... does not match the schematic ...` with the first mismatches |
| a missing or unreadable layout or schematic, or no cell of the schematic's name | the file and the fault |

## Layer stack

ditto_rung/kit.py reads the stack from the kit's parasitic file, libs.tech/parasitics/itf/sg13g2_typ.itf. The kit ships the typical stack only, so every corner is extracted with it. The reader walks the file's layers bottom up from the base of the lowest dielectric. A conductor sits on the dielectric listed directly below it, and the permittivity under a conductor is that of its dielectrics in series. The file lists the dielectric oxTopMetal2 twice in a row. The reader stacks both, which moves nothing below TopMetal2. A missing file, a garbled line or number, a missing key and a file without conductors stop the reader with the file and line.

| conductor | ohm per square | thickness, µm | bottom, µm | permittivity below | area C, aF/µm² | fringe C, aF/µm of edge |
|---|---|---|---|---|---|---|
| Activ | 1 | 0.398 | 0.40 | 8.85 | not used | not used |
| GatPoly | 7 | 0.16 | 0.80 | 5.46 | 60.45 | 47.37 |
| Metal1 | 0.11 | 0.42 | 1.48 | 4.79 | 28.68 | 44.93 |
| Metal2 | 0.088 | 0.49 | 2.40 | 4.50 | 16.61 | 39.22 |
| Metal3 | 0.088 | 0.49 | 3.43 | 4.37 | 11.29 | 35.19 |
| Metal4 | 0.088 | 0.49 | 4.46 | 4.31 | 8.55 | 32.70 |
| Metal5 | 0.088 | 0.49 | 5.49 | 4.27 | 6.88 | 30.93 |
| TopMetal1 | 0.018 | 2 | 6.83 | 4.23 | 5.49 | 39.95 |
| TopMetal2 | 0.011 | 3 | 11.63 | 4.18 | 3.18 | 38.33 |

The base of the stack is the bottom of the ITF's Trench layer, 0.4 µm of permittivity 8.85 under Activ. Magic's extraction rules for this kit give 35.0, 18.2, 12.0 and 8.9 aF/µm² for Metal1 to Metal4 over the substrate. Those match this stack to within 1 % for Metal2 to Metal4 when the Trench layer is left out. The own extractor keeps it, so its area capacitance is 4 to 18 % below Magic's rules for Metal1 to Metal4, and its fringe term, from the formula below, is 12 to 14 % above them.

## How it works

1. It flattens the cell and runs its own connectivity deck in klayout.db. Gates are GatPoly over Activ, outside NWell for sg13_lv_nmos and inside it for sg13_lv_pmos. Source and drain are the rest of Activ, with pSD inside the well. pSD outside the well ties the substrate and plain Activ inside the well ties the well, both as wires. Contacts over diffusion and over field poly are told apart, since the ITF gives them different resistances. KLayout's MOS extractor makes one device a gate finger and keeps each terminal's shape.
2. It matches the layout with the schematic in KLayout's netlist comparer, after joining parallel fingers and dropping devices whose drain, gate and source share one net on both sides, and takes the schematic's net names from the match.
3. For each net it hands the net's shapes on every conductor and via to klayout.pex, with a port on each device terminal's diffusion or gate shape and on each label. The square-counting extractor returns a resistor network between the ports. A via's resistance is the ITF's resistance per cut times the ITF's cut area, over the drawn cut area.
4. It gives each metal plate of the net, and the net's poly outside Activ, the capacitance to the substrate

   C = ε0 εr (A / h + 1.40 (t / h)^0.222 P),

   with A the area, P the perimeter, t the thickness and h the height of the plate, and εr the permittivity below it. The fringe term is half the edge term of the Sakurai and Tamaru fit for a line over a plane. It cuts each plate into pieces of at most 10 µm and gives each piece's share to the nearest node. Diffusion and gate area get no wiring capacitance, since the device models carry their junction and gate capacitance through as, ad, ps, pd and w, l.

The extractor leaves out the capacitance between nets, the shielding of a plate by the metal below it, and well and substrate resistance.

## Agreement

`make extraction-agreement` runs `ditto-rung agreement`, which prints every table of this section and writes them to build/agreement.md. The figures below come from one run of it on the committed design.

agreement checks every input before its timed runs, which write both extracted netlists again. `signoff validate` must read the configuration, which must list the cell. One extraction checks the layout and the schematic, and the figures are taken from the own and the Magic netlist as you give them. It refuses, with exit status 2, an own netlist that is one of its other inputs.

### Hand figures

| case | hand | own | difference |
|---|---|---|---|
| Metal2 wire 0.5 x 100 µm, end to end | 17.6 Ω | 17.6 Ω | +0.00 % |
| TopMetal2 bus 4.9 x 380 µm, the ladder's output bus width, end to end | 0.8531 Ω | 0.8531 Ω | +0.00 % |
| via stack Metal1 to Metal3, 2 x 2 cuts a level | 4.5 Ω | 4.52 Ω | +0.45 % |
| drain net of the probe cell, with a 20 µm Metal3 plate | 7.473 fF | 7.473 fF | −0.00 % |

The hand figures are Rs L / W for the wire and the bus, two levels of four 9 Ω cuts in parallel for the via stack, and the sum of the formula above over the drain's three plates for the probe cell. The probe cell is one NMOS of 1 by 0.5 µm with a substrate tie, drawn by ditto_rung/agreement.py and extracted whole, so its figure also checks that the sharing of plates among nodes keeps the total. The via stack reads 0.45 % high through the spreading in its 1 µm pads.

### Against Magic on the ladder

The Magic netlist is the one that `signoff extract` writes, through build/magic.toml, a copy of signoff/rung_dac8.toml without the `extracted` line. signoff extract hands back the own netlist for a cell that names one. A switch's resistance is taken from the output-side terminals of its fingers, tied together, to the output pin node.

| switch | Magic to iout | own to iout | Magic to ioutb | own to ioutb |
|---|---|---|---|---|
| bit 1 (MSB) | 4.771 Ω | 5.269 Ω | 4.865 Ω | 5.364 Ω |
| bit 2 | 4.863 Ω | 5.359 Ω | 4.956 Ω | 5.454 Ω |
| bit 3 | 4.958 Ω | 5.451 Ω | 5.051 Ω | 5.546 Ω |
| bit 4 | 5.053 Ω | 5.544 Ω | 5.146 Ω | 5.639 Ω |
| bit 5 | 5.148 Ω | 5.636 Ω | 5.241 Ω | 5.731 Ω |
| bit 6 | 5.243 Ω | 5.729 Ω | 5.336 Ω | 5.824 Ω |
| bit 7 | 5.337 Ω | 5.821 Ω | 5.431 Ω | 5.916 Ω |
| bit 8 (LSB) | 5.433 Ω | 5.914 Ω | 5.526 Ω | 6.009 Ω |

From one bit to the next, Magic steps by 0.092 Ω to 0.095 Ω and the own extractor by 0.0925 Ω. That is the TopMetal2 bus over the 41.2 µm bit pitch, 0.0925 Ω by Rs L / W at 0.011 Ω a square and 4.9 µm. Each pin sits on the MSB's tap, so bit 1's figure holds no bus at all. Most of each figure is the switch's own path from its fingers to the bus, through its terminal strap, its TopVia1 tap and its TopVia2 cuts, and there the own extractor reads 0.48 Ω to 0.50 Ω more than Magic, 8.7 % at the LSB and 10.4 % at the MSB. The own extractor keeps every cut of a via array at the ITF's resistance per cut, and it meets the hand figure of a 2 by 2 via stack within 0.45 % above. This work did not trace how Magic counts the cuts of an array.

tests/test_extract.py holds each step between neighbouring bits within 10 % of Magic's, and fails a step twice as large. Its comparison of every whole switch path within 10 % of Magic's fails at the MSB and is kept as a listed miss.

| net | Magic total | own total |
|---|---|---|
| iout | 248.2 fF | 154.8 fF |
| ioutb | 263.8 fF | 171.7 fF |
| iref | 53.39 fF | 32.22 fF |
| vg | 447.5 fF | 124.3 fF |

The own extractor leaves out the capacitance between nets, and the terminal straps and TopMetal columns now stack several plates of different nets over each unit, so it reads between 28 % and 65 % of Magic's figure on these nets. signoff's pex check asks for at least half of Magic's capacitance over the whole ladder, and it passes on the committed layout with 1578 fF of wiring in the own netlist, in the run of `make test` that .ci/run made.

The DNL and INL sweeps of the two netlists agree within 0.002 LSB at every corner, and doc/ladder.md gives both.

### Speed

The agreement run times `signoff extract build/magic.toml rung_ladder8` and `ditto-rung extract` on the same GDS, three times each in turn, from the command line. Its last run here took 3.43 s for signoff extract and 2.00 s for the own extractor, as medians, so the own extractor was 1.72 times as fast. The ratio moves with the load of the machine. The own netlist holds 17726 resistors, since it keeps every cut of a via array.

## Kit LVS

`make kit-lvs` runs the kit's KLayout LVS runner, libs.tech/klayout/tech/lvs/run_lvs.py, on each cell's GDS against a view that the kit's reader accepts, and `make test` runs it before signoff. The view comes from `ditto-rung netlist --view kit-lvs` and differs from the simulation netlist in three ways:

- Devices are M elements, since the kit's reader builds devices only from M lines and reads X lines as calls of subcircuits that it does not have.
- Bodies sit on nets of their own, substrate and nwell, since the kit's deck extracts the substrate and each well as nets.
- Every ntap1 and ptap1 cell of the layout stands as a resistor-class device between its rail and its body net, with the area and perimeter of the kit's default tap, since the kit's deck extracts the taps as devices and compares their area and perimeter.

The tap counts come from ditto_rung/floorplan.py, which the tiler also places the taps from. `ditto-rung kit-lvs` checks the layout and the view before it starts the runner, and runs the runner in a folder of its own inside the `--runs` folder, named after the cell. It empties that folder only when an earlier run made it, and it refuses a `--runs` folder that is one of its inputs, holds one or holds the project. It reads the runner's database with klayout.db, and it also compares the ports on the view's .subckt line with the labelled pins of the layout, since the kit's compare passes a port that one side lacks.

| exit status | what kit-lvs found |
|---|---|
| 0 | the ladder's circuit and every net, device, pin and port match, and the runner says PASS |
| 1 | the runner could not run, crashed, printed no PASS or FAIL line, left no readable database or said PASS over a database with mismatches |
| 2 | a layout that is missing, that KLayout cannot read or that lacks the cell, a view that is missing or has no subcircuit of the cell, or a run folder that it refuses |
| 3 | a mismatch, which it lists, also where the runner says FAIL over a database that matches |

The committed ladder is clean. The tiler tests run the kit LVS on the NMOS, PMOS and resized ladders too, and tests/test_kitlvs.py runs it on a ladder of 3 µm fingers, which has one pair of driver ties a bit. It plants a swapped switch gate, a missing tap, a shorter unit, a missing port, an extra port and a renamed port in copies of the view, each of which exits 3.
