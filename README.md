# ditto-rung

ditto-rung sizes, netlists, lays out and signs off MOS-only current-mode R-2R ladder DACs on the IHP SG13G2 PDK. It uses the 1.2 V devices sg13_lv_nmos and sg13_lv_pmos and the rppd resistor, and draws every block from the kit's SG13_dev PCells. The first blocks are `rung_ladder8`, the 8-bit ladder with its switch drivers, `rung_bias`, the power-down reference that feeds it, and `rung_gate`, the driver that makes the ladder's gate line.

## Set-up and use

You need the tools that ship with the chip machine: KLayout, Magic, Netgen, ngspice, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT`. The package installs numpy, matplotlib and klayout from PyPI. You also need `signoff`, the project's sign-off command. The last line of its output is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 like a pass, but it means that checks failed and that each failure stands as a row in signoff/pending.

Two commands do all the set-up and the work on a fresh clone:

    bash .ci/run     # makes .venv in the clone, installs the package there and runs make test
    make             # design file to layout, netlist and signoff run

`.ci/run` makes a Python virtual environment in the folder .venv of the clone, which also sees the packages of the machine's Python (klayout among them), and installs the package there in editable mode with pytest. The Makefile puts .venv/bin first on PATH whenever that folder exists. `make`, pytest and the benches that signoff starts therefore run the code of this clone, and never that of another clone on the same machine.

After `bash .ci/run`, `make` sizes the design file, writes the netlists, draws both layouts, writes the LEF, extracts the ladder and runs `signoff run signoff/rung_dac8.toml` whole. Today it ends in SIGNOFF OPEN, and that is the expected state while signoff/pending holds rows. The drc, lvs, pex, lef, rebuilt and lock checks pass, and the rows of the specification that need the top block stay open, each with its reason in signoff/pending. signoff writes its report to build/signoff/rung_dac8/report.json, with the verdict, every figure and every check with its items, and keeps each tool's script, command line and log beside it. The line of its output that begins with `figures:`, just above the verdict, lists the figures of the run, such as the area of each cell. `make` also keeps signoff's whole output in build/signoff.log.

To use the command line without `.ci/run`, make the environment and install the package yourself from the clone's root:

    python3 -m venv --system-site-packages .venv
    .venv/bin/python -m pip install --editable '.[test]'
    . .venv/bin/activate     # puts ditto-rung on PATH in this shell

You can also run every step as `python3 -m ditto_rung.cli COMMAND` from the clone's root, which runs that clone's code without any installation once numpy, matplotlib and klayout are there.

`make test` builds every netlist and layout from source, runs pytest, runs the kit's KLayout LVS on the ladder, holds the reference's drawn rppd body to the sizing report, measures LU.b and the spacing beside wide lines on both cells, models the INL profiles, runs the ladder's linearity sweep on both extractions and runs `signoff run signoff/rung_dac8.toml` whole. It then prints signoff/pending and repeats signoff's verdict after the list, as the last line of the recipe. It keeps signoff's output in build/signoff.log and exits with signoff's status, so it fails when signoff fails. If signoff prints no verdict, `make test` says so and fails.

## The flow

The `ditto-rung` command runs one step at a time. Built files go under build/ and are never committed.

| step | command | output |
|---|---|---|
| fit | `ditto-rung fit --limits signoff/rung_dac8.limits.toml --runs build/fit -o designs/process_fit.csv` | the process fit table of both device kinds at every corner, committed |
| reference-fit | `make reference-fit`, which runs `ditto-rung reference-fit designs/rung_ladder8.toml --corners signoff/reference_study.toml --runs build/reference_fit -o designs/reference_fit.csv` | the single-device fit of the reference's nmos, pmos and rppd at every corner, committed |
| size | `ditto-rung size designs/rung_ladder8.toml -o build/sizing/rung_ladder8.json` | sizing report with every device of the ladder, the reference and the gate-line driver, its kind, W, L, fingers and nets, the gate line of each corner, the predicted linearity against the budgets, and the hand models of the reference and the driver |
| netlist | `ditto-rung netlist build/sizing/rung_ladder8.json -o build/netlist/rung_ladder8.spice` | SPICE subcircuit for simulation and LVS; with `--view kit-lvs`, the view that the kit's KLayout LVS reads; with `--cell rung_bias` or `--cell rung_gate`, the reference or the gate-line driver |
| layout | `ditto-rung layout build/sizing/rung_ladder8.json -o build/gds/rung_ladder8.gds` | GDS drawn by KLayout from SG13_dev PCells; with `--cell rung_bias` or `--cell rung_gate`, the reference or the gate-line driver |
| resistors | `ditto-rung resistors build/gds/rung_bias.gds --report build/sizing/rung_ladder8.json --cell rung_bias` | each drawn rppd body's length and width against the sizing report |
| rules | `ditto-rung rules build/gds/rung_ladder8.gds --cell rung_ladder8 -o build/rules/rung_ladder8.json` | the worst margin of LU.b and of the spacing beside wide lines on each metal, from the project's own measurement |
| extract | `ditto-rung extract build/gds/rung_ladder8.gds build/netlist/rung_ladder8.spice -o build/rc/rung_ladder8.spice` | flat netlist with the devices, wire resistance and capacitance to the substrate, which signoff signs off on |
| kit-lvs | `ditto-rung kit-lvs build/gds/rung_ladder8.gds --schematic build/netlist/rung_ladder8.cdl --cell rung_ladder8 --runs build/kitlvs` | the kit's own KLayout LVS of the layout against the kit LVS view |
| agreement | `make extraction-agreement` | the own extractor against hand figures and Magic, and the time of both |
| lef | `ditto-rung lef build/gds/rung_ladder8.gds --report build/sizing/rung_ladder8.json -o build/lef/rung_ladder8.lef` | LEF abstract with a pin on the metal of each labelled port and the rest of the metal as obstructions |
| compare | `ditto-rung compare build/sweep/own build/sweep/schematic` | the largest code-by-code difference of INL and DNL between two sweeps, corner by corner |
| profiles | `ditto-rung profiles designs/paper_fig5.toml -o build/profiles` | the INL profiles of the characterisation paper's Fig. 5 from the network model, as a CSV table and a PNG plot |
| study | `ditto-rung study designs/sizing_study.toml -o build/study` | the sizing study, each candidate predicted, swept in ngspice and drawn, as a CSV table and a Markdown page |
| study-layouts | `make study-layouts`, which runs `ditto-rung study-layouts designs/sizing_study.toml -o build/study_layouts` | one candidate of each distinct unit of the study drawn, extracted and put through signoff's drc, lvs and pex, with a Markdown table of the units |

Each command writes its output through a temporary file beside it and renames that file into place. A step that fails leaves no partial or temporary file, and removes the folders it created for the output. A command refuses an output that is any file it reads, also through a symbolic or hard link, whether the file is named on the command line or read on the way, such as the fit tables and the limits file that the size step takes from the design file. It also refuses an output that is a folder. The layout command writes the formats that KLayout writes as a layout, so the output must end in .gds, .gds2 or .oas, each also with .gz.

The steps that run ngspice, the kit's LVS or signoff (fit, reference-fit, sweep, wiring, study, study-layouts and kit-lvs) work in run folders of their own inside the folder that `--runs` names, or the `-o` folder of study and study-layouts, one for each corner, case, candidate, unit or cell. A step empties only a run folder that an earlier run of ditto-rung made and marked with a file named .ditto-rung-run, takes an empty folder as it is, and refuses with exit status 2 a folder that holds anything else or is a symbolic link. It checks every run folder before it makes or empties any. Keep no file of your own in a marked run folder, since the next run removes it. It also refuses such a folder where it is one of its inputs or holds one, and where it is the clone's root or any folder above it.

Before it writes the abstract, the lef step matches the layout's devices and nets against the report's devices with the extractor's device deck. It therefore refuses a layout unlike its report, and a port label on a net that is not its port's, which a check of the labels alone would pass.

The LEF abstract is the one view that you commit. lef/rung_ladder8.lef must equal the one that `make views` builds, and signoff's rebuilt check holds it to that. After a change that moves the layout, copy build/lef/rung_ladder8.lef over it and commit it with the change.

The exit status tells you what kind of fault stopped a step. A command reports the fault in one line on stderr, except that a command line it cannot parse gets the usage message.

| exit status | meaning |
|---|---|
| 0 | the step is done |
| 1 | a tool, system or output fault, such as KLayout missing, crashing or timing out, PDK_ROOT unset, or an output that cannot be written |
| 2 | an input fault, such as a design file, sizing report or layout that is missing or wrong, a report that the tiler cannot draw, a port label that the lef step or the extractor finds on no metal, on another port's net or on a net that is not its port's, a port that the schematic and the layout's labels do not share, a layout that the extractor finds shorted, open or unlike its schematic, an output or a run folder that would overwrite or empty a file that the step reads, or a bad argument |
| 3 | kit-lvs, rules and study-layouts only: the kit's LVS ran and found a mismatch, the rule measurement found a violation, or a unit of the study failed drc, lvs or pex or was refused by a step, which the step lists |
| 130 | the step was stopped by Ctrl-C or a termination signal, and removed the output it was writing |

The design file holds the choices of the design: bits, Ir, v_hold, unit polarity, unit W and L, fingers, the gate line, driver sizes and the row arrangement. It also names the process fit table and the specification's limits, and holds the budgets that the sizing checks. doc/sizing.md explains the sizing step, its keys and the study behind the committed choice. The sizing report lists every device once, and the netlister and the tiler both draw from that list, so a size changed in the design file or planted in the report reaches the schematic and the layout alike. Every ladder unit shares the unit width and finger count of the report's unit entry, and only a unit's length may differ from it. Every driver matches its driver entry.

The design reader and the report reader refuse what the kit or the tiler cannot draw:

| limit | source |
|---|---|
| finger width, length and finger count within the PCell limits, on the 5 nm grid | the kit's SG13_dev tech file |
| unit finger width of at least 0.9 µm | the tiler, whose Metal2 plates must clear the finger contacts |
| at most 32 fingers a unit and 4 dummies at each end, in one row | the tiler, at the counts that it has drawn clean through the kit's DRC |
| no part of a unit farther from a body tie than the kit's latch-up reach, with the unit split into as many equal groups of fingers as its finger count allows | the tiler's floorplan in ditto_rung/floorplan.py, which predicts each unit's drawn Activ from the PCell's own rules |

The report reader also holds every device to the design that the report gives. Each ladder device must sit on the nets of its place in the ladder. Each device of the reference must be the one that the reference's sizes, pair ratio and mirror ratio give, so every role is present and the devices of a matched row are equal in size. The reference's resistor entry must give the width and length of the rsource device, which both views draw, so an edit of one without the other is refused. The same holds for the gate-line driver rung_gate. Its replica and the replica's dummies must be the ladder's unit, its sinks the reference's pair, every device of a group the size of the device that carries that group's size, and its resistor entry must give the width and length of its shift segments. A key that the size step does not write is refused, as the design reader refuses one. The report names the design file, the fit tables and the limits relative to its own folder, so a clone still works once you move it.

The kit's layers, device models and rule values come from `ditto_rung/kit.py`, which reads them by name from the kit's layer properties and the SG13_dev tech file under `$PDK_ROOT`.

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

The tiler stacks the units in one column with the MSB at the top. The drivers sit in a column on the left. The code inputs d0 to d7 are Metal2 pins on the left edge, and the iref, vg, vdd and vss pins are at the top. The iout and ioutb pins sit on their TopMetal2 buses at the MSB switch's tap. The tiler draws units of either polarity, and PMOS units share one n-well with the drivers' PMOS devices.

Every unit, dummies included, carries the same terminal straps: a Metal2 plate over each half of the unit, Via1 columns on its strips, and a stack of Via2 to Via4 with Metal3 to Metal5 pads at every TopMetal1 column. The ladder's nodes are joined on TopMetal1 columns over the units, each terminal through the same TopVia1 array. The output buses run on TopMetal2 over the units and take each switch's current through TopVia2 pads. doc/ladder.md explains why that wiring leaves the division alone.

A body tie sits just right of every other unit, and a Metal1 strap on the right joins them. Where the fingers of a unit reach past the kit's latch-up reach of those ties (rule LU.a for PMOS units, LU.b for NMOS units), the tiler draws every unit in the fewest equal groups of fingers that brings every part within reach, with a body tie between groups and a Metal1 line under each unit to the strap. The report reader, and so the netlister as well as the tiler, refuses with exit status 2 a unit that even single fingers leave out of reach. The tiler checks that every unit it draws has the Activ that the floorplan predicted, and stops with exit status 1 where the PCell draws otherwise. The driver column has a well tie and a substrate tie beside each bit's series unit, and a second pair beside its outb unit once the fingers are 4 µm wide or more, since the tall units then spread one bit's drivers past the reach of one tie.

## The reference cell

`rung_bias` is a beta multiplier with an rppd source resistor, a start-up branch and power-down switches. It sources Ir into the ladder's node 1 through a cascoded PMOS mirror. The design file's [reference] table sizes it, and the size step writes it into the same report as the ladder. doc/reference.md gives the schematic, the equations, the hand model, the layout and the design-time figures.

| port | direction | function |
|---|---|---|
| iref | output | Ir, sourced into the ladder's node 1 |
| nbias | output | the core's NMOS gate, which biases `rung_gate` |
| vg | output | the ladder's gate line, pulled to vss while pd is asserted |
| pd | input | power-down, asserted high |
| vdd | supply | 1.2 V nominal |
| vss | supply | ground and substrate |

## The gate-line driver cell

`rung_gate` holds the ladder's gate line at v_hold plus the unit's VT plus an overdrive that tracks the reference's Ir. A replica of the ladder's unit, fed a copy of the reference core's current through an rppd level shift, sets the level, and an amplifier with a PMOS pass device holds vg at it. While pd is asserted it pulls vg to vss. The design file's [gate] table sizes it, and the size step writes it into the same report as the ladder. doc/gate.md gives the schematic, the equations, the benches and their figures.

| port | direction | function |
|---|---|---|
| vg | output | the ladder's gate line |
| ioutb | input | the replica's source, held at v_hold by the receiver with the ladder's ioutb |
| nbias | input | the reference core's NMOS gate |
| pd | input | power-down, asserted high |
| vdd | supply | 1.2 V nominal |
| vss | supply | ground and substrate |

## Linearity sweep

`make ladder-sweep` extracts the ladder with `signoff extract` and with the own extractor, and runs all 256 codes of each extracted netlist and of the schematic at each corner of the specification, with an ideal Ir into iref, vg at the gate line that the sizing report gives for the corner and both outputs at v_hold. It prints the worst INL against the end-point line and the worst DNL of each corner, and whether they meet the specification's limits, and then the largest code-by-code difference of each extracted sweep from the schematic's. The sweep is a design aid, not a row of the specification. A corner that misses the limits still exits 0, while a simulation that fails or a sweep that cannot be read exits 1. doc/ladder.md gives the testbench and the command. `make ladder-wiring` reruns both extracted sweeps with the wiring of one net at a time, at every corner. A compare command that reads a missing or garbled sweep table exits 2. doc/ladder.md gives the latest results of both. `make gate-sweep` solves the own extraction with the extracted `rung_bias` and `rung_gate` at codes 0, 128 and 255, and sweeps it once more with the gate line and Ir that they make in place of the sizing's (`ditto-rung sweep` with `--reference` and `--gate`). `make gate-study` runs the driver's bench at every corner and crossing. doc/gate.md gives both.

## Design equations and network model

The sizing step draws on two models of the ladder. ditto_rung/equations.py holds the characterisation paper's design equations and the design review's corrections to them, and ditto_rung/network.py solves the ladder as a resistor network for all codes at once, with mismatch, switch on-resistance, gate current, distributed output buses and exit wires. `make profiles` uses the network model to draw the paper's three INL profiles of Fig. 5 and prints the shape of each. doc/ladder.md gives the equations, the checks that tie the two models together and to ngspice, and the profiles.

## Sizing

The size step checks the design file's unit against the budgets of the design's [budget] table. It predicts the DNL and INL of the ladder at every corner from the network model, with each unit's gate current and resistance taken from the process fit table designs/process_fit.csv, and the spread at tt from the kit's mismatch coefficients. It also gives the largest difference between the two held outputs that the budget allows. `make study` runs a grid of candidates through the prediction, through ngspice on the schematic ladder with gate current, and through the tiler. doc/sizing.md gives the fit, the model, the checks against ngspice, the study and the choice, and says why the DNL row stays open. `make study-layouts` draws one candidate of each distinct unit of the study and puts it through signoff's drc, lvs and pex, and doc/ladder.md gives its latest table.

## Sign-off

signoff/rung_dac8.toml includes the locked specification in signoff/rung_dac8.limits.toml and lists each drawn cell. It points the ladder at the own extracted netlist, build/rc/rung_ladder8.spice, so that signoff's pex check and its benches use it. The reference and the gate-line driver are signed off on Magic's extraction, since the own extractor does not know rppd yet. The benches reference_op and start hold rung_bias until the top block exists. doc/extraction.md describes the extractor and compares it with Magic. Run `make signoff`, or `signoff run signoff/rung_dac8.toml` from the project root. The last line of signoff's output is its verdict:

| verdict | exit status | meaning |
|---|---|---|
| SIGNOFF PASS | 0 | every check passed or had nothing to judge |
| SIGNOFF OPEN | 0 | checks failed, and each failure stands as a row in signoff/pending |
| SIGNOFF PARTIAL | 0 | --only or --early left checks out |
| SIGNOFF FAIL | 1 | a check failed that no row in signoff/pending covers |
| SIGNOFF ERROR | 2 | the configuration cannot be read |

Only SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 as well, so a zero exit status alone does not mean that the design is signed off. signoff/pending lists every row that is not met yet and every cell, view and fault that is not built yet, each with its reason.

Beside the sign-off, `make rules` measures the latch-up reach LU.b and the spacing beside wide lines on both cells with the project's own code. doc/rules.md gives the method, the kit's values that it reads and the worst margins of both cells.

The lock check compares the project's copies of the locked files with the specification's lock folder beside the project, and checks that signoff/rung_dac8.toml includes the locked limits. It compares only where that folder is there. In a checkout without it the check has nothing to judge, and a SIGNOFF PASS there says nothing about the lock. To refresh the locked files from the specification, run `rsync -rl --exclude pending ../shared/lock/ .` from the project root.
