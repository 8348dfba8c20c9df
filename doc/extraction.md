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
| Metal4 bus 3 x 380 µm, the ladder's output bus width, end to end | 11.15 Ω | 11.15 Ω | −0.00 % |
| via stack Metal1 to Metal3, 2 x 2 cuts a level | 4.5 Ω | 4.52 Ω | +0.45 % |
| drain net of the probe cell, with a 20 µm Metal3 plate | 7.473 fF | 7.473 fF | −0.00 % |

The hand figures are Rs L / W for the wire and the bus, two levels of four 9 Ω cuts in parallel for the via stack, and the sum of the formula above over the drain's three plates for the probe cell. The probe cell is one NMOS of 1 by 0.5 µm with a substrate tie, drawn by ditto_rung/agreement.py and extracted whole, so its figure also checks that the sharing of plates among nodes keeps the total. The via stack reads 0.45 % high through the spreading in its 1 µm pads.

### Against Magic on the ladder

The Magic netlist is the one that `signoff extract` writes, through build/magic.toml, a copy of signoff/rung_dac8.toml without the `extracted` line. signoff extract hands back the own netlist for a cell that names one. A switch's resistance is taken from the output-side terminals of its fingers, tied together, to the output pin node.

| switch | Magic to iout | own to iout | Magic to ioutb | own to ioutb |
|---|---|---|---|---|
| bit 1 (MSB) | 10.47 Ω | 11.11 Ω | 10.51 Ω | 11.15 Ω |
| bit 2 | 11.68 Ω | 12.32 Ω | 11.72 Ω | 12.36 Ω |
| bit 3 | 12.89 Ω | 13.53 Ω | 12.93 Ω | 13.57 Ω |
| bit 4 | 14.10 Ω | 14.74 Ω | 14.14 Ω | 14.78 Ω |
| bit 5 | 15.31 Ω | 15.94 Ω | 15.35 Ω | 15.99 Ω |
| bit 6 | 16.52 Ω | 17.15 Ω | 16.55 Ω | 17.19 Ω |
| bit 7 | 17.73 Ω | 18.36 Ω | 17.76 Ω | 18.40 Ω |
| bit 8 (LSB) | 18.94 Ω | 19.57 Ω | 18.97 Ω | 19.61 Ω |

Both extractors step by 1.209 Ω from one bit to the next, which is 0.088 Ω per square over the 41.2 µm bit pitch of the 3 µm Metal4 bus. The own figure is 0.63 to 0.64 Ω higher on every leg, so the difference lies in each leg's own path from its fingers to the bus and not in the bus. The own netlist starts that path at the diffusion of each finger, through the ITF's 17 Ω diffusion contacts. This run does not show which part of that path Magic leaves out. The difference is 6.1 % at the MSB and 3.4 % at the LSB.

tests/test_extract.py holds every switch within 10 % of Magic's figure. That covers the near-constant 0.64 Ω of the terminal path at the shortest path, and it fails a figure twice or half as large.

| net | Magic total | Magic to vss | Magic to other nets | own total |
|---|---|---|---|---|
| iout | 95.02 fF | 15.02 fF | 80.00 fF | 64.77 fF |
| ioutb | 97.64 fF | 17.20 fF | 80.44 fF | 70.83 fF |
| iref | 12.00 fF | 2.90 fF | 9.09 fF | 9.04 fF |
| vg | 412.63 fF | 240.49 fF | 172.14 fF | 124.33 fF |

Magic gives most of the output buses' capacitance to the nets under and beside them, and the own extractor gives it all to the substrate through the layers below. On vg, Magic has four nodes of 60.1 fF each to vss that the own extractor does not reproduce. This work did not trace where they come from. Over the whole ladder, signoff's pex check reads 734.6 fF of wiring in the own netlist against Magic's 941.2 fF, which is 78 % and above the half that signoff asks for.

The DNL and INL sweeps of the two netlists agree within 0.004 LSB at every corner, and doc/ladder.md gives both.

### Speed

The agreement run times `signoff extract build/magic.toml rung_ladder8` and `ditto-rung extract` on the same GDS, three times each in turn, from the command line. Its last run here took 2.71 s for signoff extract and 1.33 s for the own extractor, as medians, so the own extractor was 2.04 times as fast. An earlier run of the same command gave 2.18 s and 1.24 s, a ratio of 1.75, so the ratio moves with the load of the machine. The own netlist holds 8730 resistors against Magic's 684, since it keeps every cut of a via array, and one run of `ditto-rung sweep` on it here took 8.0 s of wall time for 256 codes at three corners.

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
