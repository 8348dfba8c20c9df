# The 8-bit ladder

`rung_ladder8` is the 8-bit current-mode R-2R ladder with its switch drivers. Its 33 active units are sg13_lv_nmos devices of 4 fingers, each 9 µm wide and 3.7 µm long, and the gates of the series, leg and termination units share the gate line vg. The design file designs/rung_ladder8.toml sets Ir to 85 µA and v_hold to 0.2 V, and puts vg 0.3 V above the VT of a unit whose source sits at v_hold. doc/sizing.md explains that choice. The README gives the ports and the floorplan. The tiler draws the cell 27.46 µm wide and 382.68 µm tall.

## Views

You build the sizing report, the schematic, the layout and the LEF from the design file with `make views`. `make extractions` writes the own extracted netlist, which signoff signs the ladder off on. `make ladder-sweep` also makes Magic's.

| view | file | made by |
|---|---|---|
| sizing report | build/sizing/rung_ladder8.json | `ditto-rung size` |
| schematic netlist | build/netlist/rung_ladder8.spice | `ditto-rung netlist` |
| layout | build/gds/rung_ladder8.gds | `ditto-rung layout` |
| LEF abstract | lef/rung_ladder8.lef, rebuilt as build/lef/rung_ladder8.lef | `ditto-rung lef` |
| kit LVS view | build/netlist/rung_ladder8.cdl | `ditto-rung netlist --view kit-lvs` |
| extracted netlist, own | build/rc/rung_ladder8.spice | `ditto-rung extract` |
| extracted netlist, Magic | build/extracted/rung_ladder8.spice | `signoff extract build/magic.toml rung_ladder8` |

Only the LEF is committed, and the README says how to refresh it after a layout change.

## Layout

A current-mode R-2R ladder divides by the ratio of a leg's resistance to the resistance right of its node. Wiring that adds the same resistance to every unit only raises R_unit and leaves the division alone. Wiring that differs between the series step and the leg beside it moves the division, and at the major carry about 64 ΔR / R_unit LSB of DNL for each ohm of difference in the MSB cell. At the lowest R_unit, 521 Ω at ss_cold, 0.1 LSB is about 0.8 Ω. The tiler keeps the wiring that carries large resistance identical in every unit, and makes the wiring between units too small to matter.

### Terminal straps

Every unit, dummies included, is drawn with the same straps, whatever its bit, its neighbours or its place in the column:

| part | drawn |
|---|---|
| plates | a Metal2 plate over the source half and one over the drain half of the unit, 0.24 µm apart, the wide-line space of Metal2 to Metal5 |
| Via1 | a column of up to 6 cuts on each strip, inside its own terminal's plate |
| stacks | at each TopMetal1 column, a stack of up to 3 by 3 Via2, Via3 and Via4 cuts with Metal3 to Metal5 pads the height of the plate |
| tap | 2 by 2 TopVia1 cuts from the Metal5 pad to the TopMetal1 column of the node, or 2 by 1 where the plate is too low for two rows |

Where half a finger is lower than 1 µm, the plates reach past the unit's edges and the slot pitch grows to keep 0.6 µm between the plates of neighbouring slots. Each series step passes through two terminal straps and two taps, and each leg path through four, the leg unit's two and the switch's two. The termination path also passes four. The straps and taps therefore follow the first of the two rules below exactly.

tests/test_straps.py measures the straps with the own extractor, from a unit's strips to the Metal5 pad of the first column, which every plate carries. Every unit it measures (series1, leg1, out1, series8, out8 and term) gives 4.457 Ω on its source side and 5.122 Ω on its drain side, and a copy with one Via2 cut fewer in the stack of series8 spreads them by 2.81 %, past the test's 1 %. The cut levels in parallel give 3.718 Ω for the source side by hand. The rest lies in the diffusion and the Metal1 of the strips, and in the spreading of the plate.

### Joins between units

Two rules keep the joins from moving the division. Either the path through a leg and its switch carries twice the wiring of the series step beside it, or the difference between a series step's wiring and half its leg path's stays well below about 0.8 Ω at the lowest R_unit. The tiler follows the second rule for the joins. They run on TopMetal1, whose 0.018 Ω a square is a fifth of the lower metals', in columns 2.1 µm wide. A node's column reaches from its highest tap to its lowest, and a column is shared by nodes whose spans lie 1.64 µm apart. The joins then hold a few tenths of an ohm, and matching them to twice the series step would buy less than 0.02 LSB.

The difference is worked out below from the drawn tap positions of the committed design (pitch 10.3 µm, taps at the middle of each plate), with Rs L / W on TopMetal1 and the ITF's 1.1 Ω a TopVia2 cut. Every bit cell repeats the same geometry, so each node has the same figures.

| join | length | resistance |
|---|---|---|
| series step, from the series unit's source tap down to the next series unit's drain tap | 36.58 µm | 0.314 Ω |
| leg path, node column from the series unit's drain tap to the leg's drain tap | 10.30 µm | 0.088 Ω |
| leg path, leg node a_i from the leg's source tap to the d switch's drain tap | 5.68 µm | 0.049 Ω |
| leg path, leg node a_i from the leg's source tap to the d̄ switch's drain tap | 15.98 µm | 0.137 Ω |
| leg path, the switch's 2 by 2 TopVia2 cuts onto its bus | | 0.275 Ω |
| series step less half the leg path, d switch on | | 0.108 Ω |
| series step less half the leg path, d̄ switch on | | 0.063 Ω |

tests/test_straps.py measures the same joins of bits 1 and 4 with the own extractor on the drawn TopMetal1, meets every figure of the table within 0.01 %, and counts 4 TopVia2 cuts under every switch. The difference of 0.108 Ω is an eighth of the 0.8 Ω budget and costs about 0.013 LSB at the MSB of 521 Ω units. The d and d̄ paths of one cell differ by 0.088 Ω, which the switches' own mismatch exceeds. The termination path holds the 0.314 Ω join to its unit and the TopVia2 cuts, 0.589 Ω against a leg path's 0.41 Ω to 0.50 Ω, in a branch that carries Ir / 256.

### Output buses

iout and ioutb run on TopMetal2, 0.011 Ω a square, 4.9 µm wide and 2 µm apart. That width stays just under the 5 µm at which TopMetal2's wide-line space of 5 µm begins. Each switch's source plate reaches its bus through its tap and a TopMetal1 pad with 2 by 2 TopVia2 cuts, and the termination unit reaches ioutb the same way. Each bus runs from its MSB switch's tap down to its lowest tap, and its pin sits on the MSB's tap, where half of Ir enters. The sections below the pin then carry only the lower bits' currents, which halve from one tap to the next, and the output's exit from the bus to the pin holds no wiring at all.

tests/test_straps.py measures each bus with the own extractor from every switch's TopVia2 landing to the pin and holds it to Rs L / W within 5 %. It prints these figures:

| figure | iout | ioutb |
|---|---|---|
| exit, from the MSB's tap to the pin | 0 Ω | 0 Ω |
| bus section from one bit's tap to the next | 0.0925 Ω | 0.0925 Ω |
| farthest tap to the pin | 0.647 Ω from out8 | 0.671 Ω from term |
| drop from the farthest tap at full scale (code 255 on iout, code 0 on ioutb) | 7.59 µV | 7.81 µV |
| that drop over the hold tolerance at tt, ss_cold and ff_hot | 0.050, 0.079, 0.035 | 0.051, 0.081, 0.036 |

The design file's output_wiring_ohm is the drawn exit, 0 Ω. The route from each pin to the receiver belongs to the top block, which must hold it to about 0.4 Ω at the lowest R_unit, where it costs about 124 R_out / R_unit LSB of INL. The buses' distributed resistance stays in the extracted netlist and so in the sweeps above.

### Ties between fingers

A body tie sits right of every other unit. Where the fingers of a unit reach past the kit's latch-up reach of those ties (LU.b, 20 µm, for NMOS units, and LU.a for PMOS units), the tiler draws every unit in the fewest equal groups of fingers that brings every part within reach. A tie sits halfway up the unit between neighbouring groups, 0.6 µm from each, and a Metal1 line under the unit joins it to the strap on the right. The schematic keeps one device a unit, and LVS merges the groups as parallel devices. The kit LVS view counts every tie that the floorplan places. ditto_rung/floorplan.py finds the farthest point of each group from its nearest tie with the exact solver of ditto_rung/reach.py, which the project's own LU.b measurement (doc/rules.md) also uses. The floorplan gives it the predicted Activ and ties, and the measurement the drawn ones. For side ties alone it meets the closed form within 0.5 nm, as tests/test_floorplan.py checks, and tests/test_rules.py holds it to a dense grid.

The committed units reach 19.87 µm with side ties alone and are drawn whole. The study's 48 µm by 5 µm units in 8 fingers reach 44.48 µm with side ties alone, and 22.57 µm in 2 groups. The tiler draws them in 4 groups of 2 fingers, which reach 11.95 µm.

## Linearity sweep

`make ladder-sweep` is a design aid for a first look at the ladder's linearity after extraction. It is not a row of the specification. It extracts the ladder with Magic, as `signoff extract` does, and with the own extractor, and runs `ditto-rung sweep` on each netlist. The sweep steps all 256 codes as DC points in one ngspice process a corner. The three corners run side by side, each with one thread, in their own folders under build/sweep/magic/ and build/sweep/own/.

The testbench feeds the ladder alone:

| node | bench |
|---|---|
| iref | ideal current source of Ir from the sizing report, into node 1 |
| vg | voltage source at the sizing report's gate line for the corner |
| iout, ioutb | voltage sources at v_hold from the sizing report |
| d0 to d7 | the code, at vdd or 0 V |
| vdd | the corner's supply |

The corners, their kit model sections and the INL and DNL limits come from signoff/rung_dac8.limits.toml. INL is taken against the end-point line of the iout current, and DNL from adjacent codes, both in LSB of that line. A DNL code names the upper code of its step, so the major carry is code 128. The sweep reports the worst value of each by magnitude, with its sign and its code. Each run folder keeps the deck, the ngspice log, the raw sweep and linearity.csv with every code's currents, INL and DNL.

The command exits 0 when every corner ran, whether or not a corner meets the limits. It exits 1 when ngspice fails, writes a sweep that is short, garbled or flat, or gives outputs that do not add up to Ir at every code, and 2 when an input is missing or wrong.

## Results

`make ladder-sweep` on the committed design gave these worst figures, in LSB, with their codes:

| corner | Magic DNL | own DNL | schematic DNL | Magic INL | own INL | schematic INL | limits |
|---|---|---|---|---|---|---|---|
| tt | −0.021 at 160 | −0.020 at 160 | −0.035 at 128 | +0.028 at 15 | +0.026 at 15 | +0.024 at 31 | met by all |
| ss_cold | +0.020 at 128 | +0.022 at 128 | −0.017 at 128 | +0.037 at 133 | +0.037 at 133 | +0.009 at 63 | met by all |
| ff_hot | −0.091 at 192 | −0.089 at 192 | −0.104 at 128 | +0.079 at 31 | +0.077 at 31 | +0.079 at 31 | met by all |

The same run compares each extracted sweep with the schematic's code by code. The largest differences are these, in LSB:

| corner | Magic INL | Magic DNL | own INL | own DNL |
|---|---|---|---|---|
| tt | +0.028 at 133 | +0.025 at 128 | +0.029 at 133 | +0.028 at 128 |
| ss_cold | +0.043 at 133 | +0.037 at 128 | +0.043 at 133 | +0.039 at 128 |
| ff_hot | +0.021 at 133 | +0.020 at 128 | +0.022 at 133 | +0.023 at 128 |

Both extractions stay within 0.043 LSB of the schematic at every code and corner, and they agree with each other within 0.002 LSB in their worst figures. The full-scale current at tt, ss_cold and ff_hot is 84.680, 84.668 and 84.712 µA on Magic's netlist, and 84.679, 84.667 and 84.711 µA on the own one. doc/extraction.md compares the two netlists net by net.

The layout that came before, with its nodes joined on Metal3 tracks, its terminals on single Metal2 bars and its buses on Metal4, gave +0.452, +0.713 and +0.256 LSB of DNL at the major carry at tt, ss_cold and ff_hot on Magic's netlist, and missed the DNL limit at ss_cold. Its wiring did not scale with the units it joined.

An earlier design still, with fingers 1 µm wide and 4 µm long, vg at vdd and Ir of 60 µA, showed the design review's finding DR-1 on the extracted ladder. Its DNL at the major carry was −1.853 LSB at ff_hot, against −0.185 LSB at tt, and the schematic sweep of that design gave nearly the same figures. That error is the gate current of the conducting units, and it grows about tenfold from tt to ff_hot.

### Wiring by net

`make ladder-wiring` runs the extracted sweep of each extraction at each corner with all wiring, with none, and with the wire resistors of one net alone, setting every other wire resistor to 1 mΩ. It writes build/wiring/magic/CORNER.csv and build/wiring/own/CORNER.csv, and took about 17 minutes for the six tables, run side by side with `make -j6 ladder-wiring`. Its run on the committed design gave these shifts of the DNL at the major carry from the case without wiring, in LSB:

| case | Magic tt | Magic ss_cold | Magic ff_hot | own tt | own ss_cold | own ff_hot |
|---|---|---|---|---|---|---|
| all wiring | +0.025 | +0.037 | +0.019 | +0.025 | +0.036 | +0.019 |
| sum of the single nets | +0.026 | +0.037 | +0.020 | +0.025 | +0.037 | +0.020 |
| a1 alone | −0.584 | −0.949 | −0.392 | −0.660 | −1.071 | −0.443 |
| n2 alone | +0.451 | +0.733 | +0.303 | +0.506 | +0.821 | +0.340 |
| a2 alone | +0.163 | +0.255 | +0.115 | +0.184 | +0.288 | +0.130 |
| n3 alone | +0.123 | +0.193 | +0.087 | +0.138 | +0.216 | +0.097 |
| ioutb alone | −0.118 | −0.180 | −0.086 | −0.131 | −0.200 | −0.095 |
| iout alone | −0.099 | −0.151 | −0.072 | −0.112 | −0.171 | −0.082 |
| nets above 0.05 LSB alone | 6 | 7 | 6 | 6 | 8 | 6 |

All wiring together moves the major carry by at most 0.037 LSB, well inside the layout-wiring budget of 0.1 LSB. Single nets still move it by up to 1.07 LSB, and the shifts cancel in pairs. A net alone carries the terminal straps of its own units and none of the others', so it adds resistance to one side of a division only. Node a1 holds the source strap of leg1 and the drain straps of out1 and outb1, which all sit in the MSB's leg path, while n2 holds straps in the series path. The straps hold a few ohms each, most of it in the via stacks and the diffusion contacts that the kit's PCell draws, and they scale R_unit only when every unit has its own. No layout with ohms of terminal wiring can bring each net alone under 0.05 LSB. That would need under about 0.3 Ω from each terminal's fingers to its join, and the PCell's diffusion contacts alone take about that much: 26 cuts of 17 Ω on each strip of the committed unit, 0.22 Ω on its three source strips and 0.33 Ω on its two drain strips. The criterion of 0.05 LSB a net is therefore missed, and the joins' own share is the one in the table of Joins between units.

## What the sweep leaves out

The sweep runs without mismatch, with an ideal reference current and with both outputs at exactly v_hold. The linearity rows of the specification judge the whole block `rung_dac8` over 30 mismatch samples, with the outputs also apart by the allowed hold difference, and that bench comes with the top block.

## Checks of the sweep

tests/test_sweep.py runs the same sweep on an 8-bit ladder of plain resistors with ideal switches, whose MSB leg is 2 % long, and compares it with a closed-form calculation. The ladder right of node 1 is 2R at every code, so node 1 splits Ir between 2R(1.02) and 2R, and each later node halves what reaches it. At the major carry the closed form gives INL -1.26241 LSB and DNL -2.52481 LSB, and the sweep gives -1.26243 LSB and -2.52485 LSB. The full scale agrees within 1 ppm. tests/test_linearity.py checks the INL and DNL arithmetic on its own.

## Design equations

ditto_rung/equations.py holds the characterisation paper's equations for a ladder of n bits, and the two corrections that the design review found. Each function names its equation or gives its derivation in its docstring. Currents are in amperes and resistances in ohms, and every list runs from the MSB cell to the LSB cell.

| functions | source | what they give |
|---|---|---|
| `ideal_leg_currents` | equations 7 and 8 | Ir / 2^i in leg i of a matched ladder |
| `leg_currents`, `termination_current` | equation 10 | the leg currents with a mismatch epsilon_i at each node, exactly |
| `weights`, `epsilons` | equations 11 to 13 | the weights w_i, and the mismatches back from measured weights |
| `right_resistances`, `mismatch_from_resistances`, `legs_for_mismatch` | equations 9 and 16 | epsilon_i from the resistances, and the legs that give chosen mismatches |
| `epsilon_bound`, `meets_bound` | text after equation 19 | the bound epsilon below 2^-n |
| `error_current`, `max_error_current` | equation 19 | the first-order error current of a code, and its major-carry maximum epsilon_1 Ir / 2 |
| `dnl_major_carry`, `epsilon_for_dnl` | design review DR-3 | DNL at the major carry of -(2^n - 1) epsilon_1, and the epsilon_1 of a DNL budget |
| `drain_current_linear`, `max_drain_current`, `wl_limit`, `in_linear_region` | equations 20 to 23 | the unit's linear-region current and the least W/L that carries the MSB current |
| `wire_conductance`, `wire_inl_profile`, `wire_inl_coefficient`, `wire_inl` | design review DR-4 | the INL of a resistance R_out in the iout exit, about 124 R_out / R_unit LSB at 8 bits |

The paper prints two equations with slips, and the functions follow the derivation instead. Equation 12 reads (1 - epsilon_1) and a product up to i, which contradicts equations 10 and 13. The first inner sum of equation 19 starts at k = 1 and its last term lacks d_n, which the derivation from equation 10 does not give.

With the paper's process values (µnCox 40 µA/V², VT 0.8 V, Vg 2.5 V and 128 µA in the MSB unit), `wl_limit` gives W/L of 2.2145, which the paper rounds to 2.2. A unit of W/L 2.21 leaves the linear region at that current.

The wire term comes from a first-order argument. The exit lifts iout by R_out I(D), which drives R_out I(D) G_S(D) back out through the legs that code D sets, where G_S(D) is the conductance into those legs with the others at ground. `wire_conductance` finds G_S(D) by a Thevenin sweep along the ladder, without a nodal matrix. Against the end-point line, the largest error is 124.47 R_out / R_unit LSB at code 213 for 8 bits. R_unit is the series unit, half a leg. Take it at the corner where it is lowest.

## Network model

ditto_rung/network.py solves the ladder as a linear resistor network for every code at once. You give it a resistance for each series, leg and termination unit, separate on-resistances for the d and d̄ switches of each cell, a gate current for each cell's conducting units, the tap position of each cell on the two output buses, each bus's distributed resistance, the exit resistance from each bus to its pin, and the potentials at which the pins are held. It returns the iout and ioutb currents of every code, and the INL and DNL of iout against the end-point line.

A conducting unit's gate current enters its channel, and the model takes half of it at each terminal. That is exact for a uniform resistive channel. Switches that are off carry no current and inject nothing. The buses start at their exit end, at position 0, and each cell taps them at its own position, so a bus resistance spread along the taps is distributed, while an exit resistance is lumped. The model solves the codes in batches of nodal solutions, and all 256 codes of an 8-bit ladder take a few milliseconds. tests/test_network.py prints the time of each run.

These checks tie the model to the equations and to ngspice:

| check | model | reference |
|---|---|---|
| DNL at the major carry, epsilon_1 = 0.35 % (DR-3) | -0.89250 LSB | `dnl_major_carry`: -0.8925 LSB |
| INL from 7 Ω in the iout exit of 4 kΩ units (DR-4) | -0.2175 LSB at code 213 | `wire_inl`: 0.2178 LSB |
| 40 Ω lumped at the iout exit against spread along the iout bus (DR-7) | -1.233 LSB lumped, -0.161 LSB distributed | `wire_inl`: 1.245 LSB lumped |
| all 256 codes of 1 kΩ units, MSB leg 1 % long, 20 Ω in the iout exit, against ngspice | INL within 4.4e-7 LSB of ngspice | plain resistors and ideal switches in ngspice |
| the same with unequal switches, both buses, both exits, gate current from cell to cell and pins 0.5 mV apart | INL within 2.3e-7 LSB of ngspice | the same |

The figures come from `python3 -m pytest -s tests/test_equations.py tests/test_network.py tests/test_network_spice.py`, which prints each one. The ngspice test also gives ngspice an MSB leg 2 % long while the model keeps 1 %, and shows that the comparison then fails by 0.316 LSB.

## INL profiles of Fig. 5

`make profiles` runs the following command, which models the three INL profiles of the characterisation paper's Fig. 5:

    ditto-rung profiles designs/paper_fig5.toml -o build/profiles

It writes build/profiles/fig5_profiles.csv, with the INL of every code in each profile, and build/profiles/fig5_profiles.png. The case file holds the paper's 8-bit case. R = Rs = Rp / 2 = 203 Ω, and each node has a mismatch epsilon of 0.4 %, set by lengthening its leg. Each profile adds one error source to the one before, as the paper's text does:

| profile | adds |
|---|---|
| (a) resistor mismatch | epsilon = 0.4 % at every node, switches of 0 Ω |
| (b) plus switch on-resistance | 11 Ω on the d switches, 0 Ω on the d̄ switches |
| (c) plus output wire | 30 Ω from the ladder to the iout pin, 0 Ω to the ioutb pin |

The command prints one line on the shape of each profile. A profile is symmetric about the major carry when at least 80 % of its energy lies in the part that is even under mirroring code D onto 255 - D, and asymmetric when at most 20 % does. It is concave up when a least-squares parabola sags below the mean of its ends by at least a quarter of the profile's peak, and concave down when it rises as far. The peak is the code of the largest INL magnitude. The command printed this for the case as committed:

    profiles: (a) resistor mismatch: peak -0.496 LSB at code 128, asymmetric about the major carry (even share 0.00)
    profiles: (b) plus switch on-resistance: peak -2.147 LSB at code 128; the switches' own part is symmetric (even share 0.92), concave up (sag -1.240 LSB)
    profiles: (c) plus output wire: peak -17.155 LSB at code 213, moved 85 codes toward full scale from (a)

![INL profiles of the Fig. 5 case](fig5_profiles.png)

The plot above is a copy of build/profiles/fig5_profiles.png from that run. Run `make profiles` again after a change to the model or the case, and copy the plot here.

The first two shapes match the paper's text. Resistor mismatch gives a profile with local maxima at the minor carries and its largest step at the major carry, and it is antisymmetric about the major carry rather than symmetric. The switches' own part, (b) minus (a), is symmetric and concave up when the d switches are the higher ones. With the 11 Ω moved to the d̄ switches it turns concave down.

### The sense of Fig. 5(c)

The text of Fig. 5(c) says that the wire resistance "shifts the maximum INL toward LSB if R_out > R_out-bar and vice versa". It does not define the LSB side further. This project reads the LSB side as the low end of the code axis, toward code 0, and the MSB side as the full-scale end.

The model disagrees with the paper's sentence in that reading. For 30 Ω in the iout wire, the peak moves from code 128 in (a) to code 213, 85 codes toward full scale. For 30 Ω in the ioutb wire instead, it moves to code 43, toward code 0. tests/test_profiles.py keeps both directions of the paper's sentence as listed misses, and checks separately that the peak stays within 4 codes of 213, where both models of the design review put it (DR-9).

The first-order wire term explains the model's sense. The error at code D is -R_out I(D) G_S(D), and both factors grow with the code. I(D) grows in proportion to D, and G_S(D) grows with the number of set legs. Against the end-point line, the error is therefore deepest in the upper half of the range. A resistance in the ioutb wire acts on the clear legs and mirrors the profile onto the lower half. If the paper's "maximum INL" meant the most positive value rather than the largest magnitude, profile (c) would have it at code 1, at +0.007 LSB, which is no peak that a figure would show. The model's sense follows from the circuit, so the misses stay listed until the paper's figure itself is read.

## Study candidates through the tiler

`make study-layouts` draws one candidate of each distinct unit of the sizing study and puts it through signoff. It runs this command:

    ditto-rung study-layouts designs/sizing_study.toml -o build/study_layouts

The ladder's layout depends only on the unit's polarity, width, length and fingers and on the drivers, so the command groups the study's candidates by unit. For each unit it takes the predicted candidate with the largest margin, breaking a tie by the label as the picker does, and sizes it. It then writes the netlists of the ladder and the reference, draws both, extracts the ladder with `ditto-rung extract` and runs `signoff run` with `--only drc,lvs,pex` on a configuration of the unit's own. PMOS units have no reference, so their configuration lists the ladder alone. The reference's resistor length follows Ir, so the reference is checked at the Ir of each unit's candidate only.

Each unit works in a run folder of its own, such as build/study_layouts/nmos_36x3.7x4/. It holds the sizing report, the netlists, both layouts, the extracted ladder, the signoff configuration study_nmos_36x3.7x4.toml, signoff's output under signoff/, and steps.log with every command line and what the command printed. Two units run at once, and each signoff run takes two cores. The command prints one line a unit and writes the table below to build/study_layouts/layouts.md. It exits 0 when every unit passes, 3 when a unit fails drc, lvs or pex or a step refuses it, and 1 when a step or signoff cannot run.

The latest run took 1 minute 41 seconds on the shared 8-core machine and gave this table:

Made by `ditto-rung study-layouts designs/sizing_study.toml -o build/study_layouts`.

| unit | candidate | cells | finger groups | body tie reach, um | drawn, um | drc | lvs | pex |
|---|---|---|---|---|---|---|---|---|
| nmos 20x4 um in 4 fingers | 8: nmos 20x4 um, ov 0.35 V, Ir 80 uA, hold 0.2 V | rung_ladder8, rung_bias | 1 group of 4 fingers | 19.345 of 20 (LU.b) | 27.46 x 234.68 | pass | pass | pass |
| nmos 32x4 um in 4 fingers | 15: nmos 32x4 um, ov 0.3 V, Ir 85 uA, hold 0.2 V | rung_ladder8, rung_bias | 2 groups of 2 fingers | 10.313 of 20 (LU.b) | 27.46 x 346.05 | pass | pass | pass |
| nmos 36x3.7 um in 4 fingers | 24: nmos 36x3.7 um, ov 0.3 V, Ir 85 uA, hold 0.2 V | rung_ladder8, rung_bias | 1 group of 4 fingers | 19.868 of 20 (LU.b) | 27.46 x 382.68 | pass | pass | pass |
| nmos 48x5 um in 8 fingers | 29: nmos 48x5 um, ov 0.25 V, Ir 80 uA, hold 0.2 V | rung_ladder8, rung_bias | 4 groups of 2 fingers | 11.949 of 20 (LU.b) | 56.35 x 272.05 | pass | pass | pass |
| pmos 20x2 um in 4 fingers | 40: pmos 20x2 um, rail gates, Ir 85 uA, hold 0.95 V | rung_ladder8 | 1 group of 4 fingers | 11.979 of 20 (LU.a) | 28.41 x 235.90 | pass | pass | pass |
| pmos 30x2 um in 4 fingers | 42: pmos 30x2 um, rail gates, Ir 85 uA, hold 0.85 V | rung_ladder8 | 1 group of 4 fingers | 13.390 of 20 (LU.a) | 28.41 x 328.40 | pass | pass | pass |
| pmos 40x2 um in 4 fingers | 46: pmos 40x2 um, rail gates, Ir 85 uA, hold 0.85 V | rung_ladder8 | 1 group of 4 fingers | 15.087 of 20 (LU.a) | 28.41 x 420.90 | pass | pass | pass |
| pmos 30x3 um in 4 fingers | 49: pmos 30x3 um, rail gates, Ir 60 uA, hold 0.85 V | rung_ladder8 | 1 group of 4 fingers | 16.693 of 20 (LU.a) | 28.41 x 328.40 | pass | pass | pass |

Every drawn unit passes drc, lvs and pex.

The tiler draws the 32 µm by 4 µm units in two groups of 2 fingers and the 48 µm by 5 µm units in four groups of 2 fingers, with a body tie between neighbouring groups. It draws the other units in one group. The reach column gives the largest distance from any point of a unit's Activ to its nearest body tie, as the floorplan predicts it, against LU.b for NMOS units and LU.a for PMOS units. The drawn size is that of the ladder cell.

## Listed misses

These test cases fail and stay in as expected failures, so that a change which mends them makes the tests fail until the case is moved to the passing tests:

| test | what fails | where it stands |
|---|---|---|
| tests/test_profiles.py, `test_iout_wire_moves_the_peak_toward_lsb` | the model moves the INL peak toward full scale for a resistance in the iout wire | `unbuilt:model:inl_profiles` on signoff/pending |
| tests/test_profiles.py, `test_ioutb_wire_moves_the_peak_toward_msb` | the model moves the INL peak toward code 0 for a resistance in the ioutb wire | `unbuilt:model:inl_profiles` on signoff/pending |
| tests/test_equations.py, `test_epsilon_for_half_lsb_dnl` | `epsilon_for_dnl(0.5, 8)` gives 0.5 / 2^8 = 0.19531 %, which is not below the 0.195 % that the architecture's DNL budget states. The network model still gives 0.498 LSB of DNL at that mismatch | this page only, since signoff/pending takes no new rows but tool rows |
| tests/test_extract.py, `test_ladder_switch_resistance_against_magic` | the own extractor reads each switch's path to its output 8.7 % to 10.4 % above Magic, past the test's 10 %, since the path now runs mostly through via arrays, where the two extractors differ (doc/extraction.md) | this page only |
