# Rule measurements

The project measures two of the kit's layout rules with its own KLayout code: the latch-up reach of N+ Activ to a substrate tie (LU.b) and the space beside wide metal lines. For each rule and layer it finds the worst margin and where it lies, so that the datasheet can quote how close each cell comes to the rule. The measurement reads the drawn GDS and nothing else. It does not replace the sign-off, which runs the kit's whole DRC deck through `signoff run`.

## Use

    ditto-rung rules build/gds/rung_ladder8.gds --cell rung_ladder8 -o build/rules/rung_ladder8.json

Without `--cell`, the command measures the layout's one top cell. It prints one line for each rule and layer, then a verdict:

    rules: LU.b on Activ: worst margin 0.132 um at (0.000, -360.110), 19.868 um from the nearest substrate tie, 20 um allowed
    rules: M1.f on Metal1: not applicable: no Metal1 line wider than 10 um
    rules: rung_ladder8 holds every rule

The margin is the measured space less the required space, or the reach less the largest distance to a tie, so a negative margin is a violation. The place is in um in the cell's coordinates. For LU.b it is the point farthest from any tie, and for a spacing rule it is the middle of the narrowest gap. A rule with nothing to judge, such as a layer without wide lines, says so and why, and never shows a margin. With `-o`, the command also writes the findings as JSON, one entry a rule with its status, required value, measured value, margin and place.

`make rules` runs the command on every cell and writes build/rules/rung_ladder8.json, build/rules/rung_bias.json and build/rules/rung_gate.json. `make test` runs it after pytest and fails on a violation.

| exit status | meaning |
|---|---|
| 0 | every rule holds or has nothing to judge |
| 3 | a rule is violated, and the last line names each violated rule and layer |
| 2 | an input fault: the layout is missing or unreadable, it has no cell of that name, it has several top cells and no `--cell`, an N+ area or a tie has a slanted edge, or `-o` names the layout |
| 1 | a kit or tool fault: a layer is missing from the kit's layer properties, a rule value is missing from the kit's files, PDK_ROOT is unset, or the output cannot be written |

A layout without any N+ Activ is no fault. LU.b then reports that it has nothing to judge.

## Latch-up reach

LU.b requires every point of N+ Activ outside an n-well to lie within 20 µm of a substrate tie. The measurement reads the reach as rule LU_b of the PCell tech file, libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, and takes the layers as the kit's deck defines nact_fet and ptap:

| area | layers |
|---|---|
| N+ Activ | Activ without pSD or nSD.block, outside NWell and PWell.block, with the channel under GatPoly included |
| substrate tie | Activ under pSD, outside NWell and PWell.block |

The deck also cuts the p-well by 1 nm along the edges of DigiSub. The measurement leaves that cut out, since no cell draws DigiSub.

The distance is Euclidean, to the nearest point of any tie, and the measurement finds its true maximum over every N+ area. It cuts each N+ rectangle along every tie edge that crosses it. Within one part, the distance to each tie then runs to one corner of the tie or to one of its sides, and neither has a peak inside the part. The farthest point of a part therefore lies at one of its corners, at a point of one of its edges where two ties are equally far, or at an inside point where three ties are equally far. The measurement solves for each such point and keeps the largest distance. It skips the ties that cannot be the nearest anywhere in a part, since no point of the part lies farther from a tie than its farthest corner does. A point exactly at the reach holds. The method takes Manhattan shapes only, and refuses an N+ area or a tie with a slanted edge. The solver lives in ditto_rung/reach.py, and the ladder's floorplan uses it too on the Activ and the ties that it predicts.

The kit's deck checks less than the rule says. It grows the ties by the reach in steps of 0.5 µm and flags only an N+ area that touches none of them, so an area that reaches a tie with one corner passes there. The measurement holds every point of the area.

## Spacing beside wide lines

Each rule asks for a space beside a line wider than a given width wherever the two run side by side for more than a given length.

| rule | layer | space, µm | beside a line wider than, µm | over a run above, µm | values |
|---|---|---|---|---|---|
| M1.e | Metal1 | 0.22 | 0.3 | 1 | M1_e, M1_e_w, M1_e_cr |
| M1.f | Metal1 | 0.6 | 10 | 10 | M1_f, M1_f_w, M1_f_cr |
| M2.e to M5.e | Metal2 to Metal5 | 0.24 | 0.39 | 1 | Mn_e, Mn_e_w, Mn_e_cr |
| M2.f to M5.f | Metal2 to Metal5 | 0.6 | 10 | 10 | Mn_f, Mn_f_w, Mn_f_cr |
| TM2.bR | TopMetal2 | 5 | 5 | 50 | TM2_bR, TM2_bR_w, TM2_bR_cr |

The values of Metal1 to Metal5 come from the PCell tech file through `kit.rule`. The tech file lacks TM2.bR, so its values come from the rule values that the kit's KLayout deck loads, libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json, through `kit.deck_rule`. A test holds every value that the measurement takes from the tech file to the deck's value of the same name. The kit has no wide-line rule for TopMetal1, so the measurement does not look at that layer. A layout with or without TopMetal1 and TopMetal2 is measured alike.

The measurement follows the deck (5_16_metal1.drc, 5_17_metaln.drc and 5_25_topmetal2.drc) in these points:

- A line is wide where it is wider than the rule's width. The deck finds those parts by shrinking the layer by half the width and growing it back, since a shrink moves both sides of a line and so closes a line of exactly the width. A line of exactly 0.39 µm on Metal2 is therefore not wide, and one of 0.395 µm is.
- Two edges run side by side where the projection of one onto the other is at least 1 nm longer than the rule's run, so a run of exactly 1 µm does not count.
- The space is Euclidean. A space equal to the rule's value holds, and anything less is a violation.
- The rule applies between a wide line and any other metal of the layer, on any net, and also across a notch within one shape.
- On TopMetal2, a line under IND is not a wide line. The deck checks TM2.bR only among its recommended rules, while the measurement always checks it.

It departs from the deck in one point. The deck checks the layer's polygons against its own wide parts, and KLayout then lets the edge of a wide line shield itself, so the deck can pass two wide lines that stand too close. Run on two Metal2 lines 0.5 µm wide and 0.22 µm apart, the kit's deck reports nothing, although M2.e asks for 0.24 µm. The measurement instead checks every edge of the layer against the outline of the wide parts, leaving out the cut where a wide part meets a narrow one, since that cut lies inside the metal. An edge check has no shielding, so a neighbour behind another shape is measured as well. That can only add pairs, never hide one.

To find the worst margin, the measurement searches outward from just past the required space and doubles the search distance until it finds a pair, up to the width plus the height of the cell. Where no edge faces a wide line over the run, the rule has nothing to judge.

## Results

`make rules` on the committed design gave these worst margins, each with its place in the cell.

| rule | rung_ladder8 | rung_bias | rung_gate |
|---|---|---|---|
| LU.b | 0.132 µm at (0.000, -360.110) | 11.288 µm at (8.875, 12.050) | 6.951 µm at (10.915, 36.000) |
| M1.e | 0.590 µm at (16.955, -180.255) | not applicable, since no wide part is longer than 0.6 µm | not applicable, since no wide part faces other metal over a run above 1 µm |
| M3.e | 0.010 µm at (1.225, -304.500) | 0.310 µm at (43.625, 5.325) | 0.310 µm at (42.510, 4.375) |
| M4.e | 0.560 µm at (6.900, -169.325) | 0.560 µm at (-11.450, 33.100) | 0.560 µm at (-4.450, 45.100) |

Every other rule has nothing to judge in any of the cells: none draws a line wider than 0.39 µm on Metal2 or Metal5, a line wider than 10 µm on any metal, or TopMetal2. The ladder's LU.b margin lies on the left edge of the N+ Activ at the bottom of the row, where two body ties on the right stand equally far. Its M3.e margin is a space of 0.25 µm beside a wide Metal3 line.
