Design review record
====================

This page keeps the project's record of the reviews of the plan. For each case it gives what fails, what the design does about it, and which test or run shows it closed. A case whose part is not built yet stands on signoff/pending with the rule that the part must follow.

First review of the plan
------------------------

The first review worked cases with the kit's models on the schematic ladder and with linear network models, before any design work. Its nine findings and their fixes are in the Design review of the architecture. The table gives each finding's failing case in short, what the design does about it, and the test or run that covers it. Where that test comes with a later part, the row names the part, and the item stands on signoff/pending until then.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - finding
     - severity
     - failing case
     - fix
     - test or run
   * - DR-1
     - critical
     - Gate current of units with their gates at vdd gives DNL of 5.6 LSB at ff_hot with perfect matching.
     - Gate current is a budget of the sizing, beside mismatch. The unit study picks polarity, size, gate line, Ir and v_hold.
     - ``make study`` predicts each candidate of the sizing study and sweeps its schematic ladder with gate current at tt, ss_cold and ff_hot (see Sizing the ladder unit). tests/test_predict_spice.py compares the prediction's gate-current term with ngspice at ff_hot for codes 127 and 128, with ratios of 0.881 for NMOS units and 1.014 for PMOS units. Sizing the ladder unit (Findings) gives why the DNL row stays open under ``rung_dac8:spec:dnl*``. The linearity rows come with the top block, under ``rung_dac8:spec:inl*`` and ``rung_dac8:spec:dnl*``.
   * - DR-2
     - critical
     - With pd asserted at ff_hot, 25 units with gates on vdd draw 1.37 µA against 0.5 µA.
     - pd drives the gate line and every switch gate to the off rail.
     - tests/test_netlist.py checks that every switch gate swings between vg and the off rail, so pulling vg to the off rail turns the ladder off. The reference's gateoff device pulls vg to vss while pd is asserted, and the reference alone draws at most 14.3 nA at 85 °C and 1.32 V (The power-down reference, Supply current with pd asserted). The idd_pd row comes with the top block and its supply bench, under ``rung_dac8:spec:idd_pd*``.
   * - DR-3
     - high
     - DNL at the major carry is 2^n epsilon_1, not 2^(n-1) epsilon_1, so epsilon_1 = 0.35 % gives about 0.9 LSB.
     - The sizing bounds epsilon_1 below 0.195 %.
     - tests/test_equations.py checks ``dnl_major_carry`` against the network model at epsilon_1 = 0.35 %, where both give -0.8925 LSB, and shows that 2^(n-1) epsilon_1 would be off by a factor of 2. tests/test_sweep.py sweeps a resistor ladder with epsilon_1 = 0.99 % in ngspice and gets DNL -2.525 LSB at the major carry, which is 2^n epsilon_1 within 0.5 %. The size step takes the mismatch spread from the same network model, and tests/test_predict.py checks that spread against 600 draws of the model.
   * - DR-4
     - high
     - Resistance in the iout exit gives about 124 R_out / R_unit LSB of INL, not 64.
     - The wiring budget is about 2 ohm an output at the lowest R_unit, with equal via stacks in every leg.
     - tests/test_equations.py checks ``wire_inl`` against the network model with 7 ohm in the iout exit of 4 kohm units, 0.218 LSB against 0.217 LSB, close enough to refuse a coefficient of 64. ``make ladder-wiring`` attributes the extracted ladder's error to its nets (see Sizing the ladder unit). With units of 521 Ω at ss_cold, all its wiring moves the major carry by +0.73 LSB, of which the ioutb bus alone gives −0.38 LSB, so the wiring of the legs is not yet matched to that of the series steps. The buses' extracted resistance for the prediction comes with the own extractor, under ``unbuilt:extractor:own_rc``.
   * - DR-5
     - high
     - A 2 mV difference between the held outputs gives INL of 3.3 LSB, and diode-connected receivers give 66 LSB.
     - The receiver must be a regulated virtual ground. The tool computes the allowed output difference for each corner.
     - The size step gives the allowed difference at each corner in the sizing report, 0.097 mV at ss_cold for the chosen unit. tests/test_predict_spice.py sweeps the NMOS case at tt with the outputs apart by its predicted difference of 0.1788 mV, and ngspice gives 0.450 LSB of INL against the 0.5 LSB budget. Twice the difference costs 2.00 times as much. The linearity bench of the top block sweeps with the outputs apart by the allowed difference, under ``rung_dac8:spec:inl*``.
   * - DR-6
     - medium
     - A wake figure measured against the run's own final current passes a reference that never starts.
     - The target is the .op mid-scale current, the transient lasts at least 10 µs, and a run that never settles prints the window length.
     - The start-up open fault, caught by the start and wake rows, comes with the reference, under ``unbuilt:fault:startup_open``.
   * - DR-7
     - medium
     - A lumped model of the output bus predicts 6 LSB for the iout narrow fault where the distributed bus gives 1.1 LSB.
     - The model treats the bus as distributed, and the fault narrows the exit trace, below the rule minimum if it must.
     - tests/test_network.py spreads a bus resistance along the taps and lumps the same resistance at the exit. The distributed bus gives less INL (0.161 LSB against 1.233 LSB for 40 ohm on 4 kohm units), and the lumped figure matches ``wire_inl``. The iout narrow fault comes with the top block's linearity bench, under ``unbuilt:fault:iout_narrow``.
   * - DR-8
     - medium
     - The planned reference runs 15 to 17.5 µA a branch, and the supply reaches 160 µA at ss, 85 °C with bcs passives.
     - The hand model is fitted at the operating point, the resistor is sized from it, and the supply budget takes the worst crossing's factor of 1.41. The size step holds Ir and the reference to 105 µA at tt, 150 µA over 1.41.
     - The hand model includes moderate inversion, the body effect and the drain's pull on VT, and stays within 2 % of the extracted reference at tt, ss_cold and ff_hot (The power-down reference, Hand model). The reference's supply current at ff, 85 °C, 1.2 V is 1.48 times its tt figure, above the 1.41 that the budget took, and the ss, 85 °C, bcs crossing draws 153.5 µA at 1.32 V. The ref_hand row is measured on the top block, under ``rung_dac8:spec:ref_hand*``, and the idd_active row stays open under ``rung_dac8:spec:idd_active*`` (finding R-2 below).
   * - DR-9
     - low
     - The INL peak from resistance in the iout wire falls near code 213, which may not be the paper's shift toward the LSB.
     - The test first states the sense from the text of Fig. 5(c), then checks the shift against the resistor-mismatch profile.
     - tests/test_profiles.py finds the peak at code 213 for 30 ohm in the iout wire, as the review's models did. The 8-bit ladder states the paper's sense as toward code 0, so the model disagrees with the paper's sentence. The test keeps that as a listed miss, and the case stands under ``unbuilt:model:inl_profiles``.

Second review of the plan
-------------------------

The second review worked from the plan and the specification alone, without simulation. Both of its cases hold for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - case
     - failing case
     - rule for the part
     - status
   * - 1
     - The linearity sweep never runs where the gate-current error is largest. That error falls as 1/Ir, and Ir from the rppd reference is lowest with wcs resistors. The ff_hot corner pairs fast, hot devices with bcs resistors and so hides the worst case. A ladder with 0.41 LSB of DNL at ff_hot reaches about 0.55 LSB at ff, 85 °C, 1.32 V with wcs resistors.
     - The sizing study includes ff, 85 °C, 1.32 V with wcs resistors, and the crossing runs include the 256-code linearity sweep there.
     - Not built yet. The sizing study and the linearity bench come later, and the case stands under ``unbuilt:corners:crossings``.
   * - 2
     - The hold difference between the outputs is tried with one sign only. Gate current, mismatch and the hold difference add at some codes for one sign and cancel for the other, so a single-sign sweep can pass a ladder that misses the INL row for a receiver offset of the other sign.
     - The linearity bench sweeps all codes with equal outputs, with iout above ioutb and with iout below it, each by the allowed difference, and reports the worst INL and DNL of the three sweeps.
     - Not built yet. The linearity bench comes later, and the case stands under ``rung_dac8:spec:inl*`` and ``rung_dac8:spec:dnl*``.

Findings of the reference design
--------------------------------

Designing and characterising ``rung_bias`` found these cases, each with a schematic or extracted run that shows it. The figures are from the runs that The power-down reference names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - finding
     - severity
     - failing case
     - fix
     - test or run
   * - R-1
     - high
     - In schematic prototype runs made while designing, whose decks are not kept, a hand model fitted to a diode-connected nmos alone predicted the beta multiplier's current 18 % low at tt and 21 % low at ff_hot. The K devices sit with their drains about 0.3 V above a diode's, which lowers their threshold by about 13 mV at L = 2 µm.
     - The single-device fit also runs the nmos and pmos with the drain held 0.6 V above the source, and the EKV law carries a drain term σ.
     - tests/test_reference.py compares the fit with a second ngspice run at a bias between its steps and a drain between its two conditions. The reference_op bench gives hand_err_pct of 0.65 %, 1.79 % and 0.76 % at tt, ss_cold and ff_hot on the extracted cell.
   * - R-2
     - critical
     - The beta multiplier's Ir rises with temperature and falls with the rppd corner. It is 0.59 times its tt value at ss_cold and 1.55 times at ff_hot. At ff_hot the ladder with its ideal tracking gate line pinches off at 1.41 times the tt Ir (the report's check reads 1.104 against 1), and at ff, 85 °C, 1.2 V the reference alone draws 153.9 µA against the 150 µA idd_active limit.
     - Not fixed yet. The top block must choose the ladder's tt Ir against the reference's spread at every corner, since the higher Ir at ff_hot also lowers the gate-current error that set the 85 µA, and must size its gate line for the highest Ir.
     - The size step reports the ladder's linear region at the reference's Ir for each corner. The idd_active row and the top block stay open under ``rung_dac8:spec:idd_active*`` and ``unbuilt:cell:rung_dac8``.
   * - R-3
     - high
     - In schematic prototype runs made while designing, whose decks are not kept, a first power-down that pulled the mirror's gate to vdd left the four low-VT pair2 devices across the whole supply with VGS = 0. They leaked 39 nA each at ff, 85 °C, 1.32 V, 0.16 µA in all. Start-up load gates on vdd leaked about 11 nA each through the oxide.
     - A PMOS header cuts vint from vdd, so only PMOS devices hold the supply, and the load's gates sit on vint.
     - The reference_pd bench gives 5.5 nA, 3.0 nA and 14.3 nA at tt, ss and ff at 85 °C and 1.32 V on the extracted cell, and the reference_branches bench splits them on the schematic. The idd_pd row comes with the top block, under ``rung_dac8:spec:idd_pd*``.
   * - R-4
     - medium
     - The start bench passes with the start-up injector removed. At tt the core starts from its own leakage after a supply ramp and a pd release, and the .op from the zero-current nodeset finds the running state after gmin stepping.
     - Not fixed yet. The start-up open fault must find a case that tells a working start-up branch from a cut one, and note where leakage alone starts the core.
     - The probe was run once, on a scratch copy of the schematic netlist at tt that is not kept. The fault stands under ``unbuilt:fault:startup_open``.
   * - R-5
     - medium
     - The hand model puts the cascode bias device biasn 34 mV to 45 mV below saturation at ff, 85 °C with 1.08 V and wcs passives, at ss, 85 °C, 1.32 V with bcs passives, and at ff, 85 °C, 1.2 V. Ir moves by under 1 % there.
     - Not fixed yet. The cascode bias branch is to be resized before the top block.
     - The crossing runs with reference_op and start, under ``unbuilt:corners:crossings``.

Review of the second change
---------------------------

The review of the second change to the plan found five cases. This table holds the two that the ladder's layout answers and the one that the gate-line driver answers. The others stand with the parts that they concern.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - finding
     - severity
     - failing case
     - fix
     - test or run
   * - DR-11
     - high
     - The design file allowed 2 Ω in each output's exit, which gives 0.476 LSB of INL and 0.286 LSB of DNL at 521 Ω units, so the INL of the hold case at ss_cold reached 1.26 LSB.
     - The output buses run on TopMetal2, and each pin sits on its bus at the MSB switch's tap, so the ladder's exit holds no wiring. The design file's output_wiring_ohm is that drawn exit, 0 Ω. The route from each pin to the receiver belongs to the top block and must stay below about 0.4 Ω. The exit's DNL joins the DNL budget when the unit is chosen again against all five terms.
     - tests/test_straps.py holds every tap's resistance to its pin to Rs L / W within 5 %, finds each pin on the MSB's landing, and holds the full-scale drop below a tenth of the hold tolerance at every corner (at most 0.081 at ss_cold). The size step reports wiring_inl_lsb of 0 at every corner. The top block's route stands under ``unbuilt:cell:rung_dac8``, and the five-term DNL budget under ``rung_dac8:spec:dnl*``.
   * - DR-12
     - medium
     - The layout-wiring row asked for 0.04 % of R_unit (0.2 Ω), mixing the error of the current split with ΔR / R_unit. An extra ohm in the MSB leg of 521 Ω units gives 0.122 LSB, so 0.1 LSB is about 0.8 Ω.
     - Every unit carries the same terminal straps and taps, so each series step passes two and each leg path four, and the nodes are joined on TopMetal1, where a series step's join less half its leg path's holds 0.108 Ω, by hand and by the own extractor in tests/test_straps.py.
     - ``make ladder-wiring`` on both extractions at tt, ss_cold and ff_hot moves the major carry by at most 0.037 LSB with all wiring, within 0.1 LSB. Single nets move it by up to 1.07 LSB, since a net alone carries its own units' straps and none of the others', so the criterion of 0.05 LSB a net is missed. The 8-bit ladder (Wiring by net) gives the figures and the reason.
   * - DR-13
     - medium
     - No budget counted the gate-line driver. The line takes 12.1, 12.5 and 11.8 pC from 0 V at mid-scale, about 40 pF near the top, so a driver must average 14.5 µA in the 0.86 µs that the reference leaves at ss_cold. Biased from the reference, it would need 24.6 µA at tt and about 36 µA at ff, 85 °C, 1.2 V.
     - ``rung_gate`` drives the line through a PMOS pass device that an amplifier controls, so that its pull-up is not a bias current. Its replica is fed a copy of the reference core, and the size step counts the driver's current, the replica's included, with Ir and the core in its active-current check, 112.3 µA at tt against the design file's 105 µA, which is not met.
     - ``signoff sim signoff/gate_study.toml gate --corner C``, which ``make gate-study`` runs at every corner, puts the gate bench on the extracted cells. The driver charges the line with up to 67.6 to 105.1 µA, eight to fourteen times its quiescent current, and iout holds within half an LSB 0.50 to 0.71 µs after a 2 ns pd edge at the three corners and at most 0.78 µs at the crossings. Its quiescent current at 1.2 V is 8.68, 5.34 and 13.23 µA at tt, ss_cold and ff_hot. The gate-line driver (Benches) gives the figures. The wake row with both pd edges and the supply row are measured on the top block, and stand under ``rung_dac8:spec:wake*`` and ``rung_dac8:spec:idd_active*``.

Findings of the ladder layout
-----------------------------

The first drawn ladder met the DNL row on its schematic and missed it after extraction. The figures are from the runs that The 8-bit ladder names.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - finding
     - severity
     - failing case
     - fix
     - test or run
   * - L-1
     - high
     - The first layout joined its nodes on Metal3 tracks with two Via2 cuts at each terminal, took each terminal on one Metal2 bar, and ran its buses on Metal4. Its DNL at the major carry was +0.452, +0.713 and +0.256 LSB at tt, ss_cold and ff_hot on Magic's netlist, against −0.035, −0.017 and −0.104 LSB on the schematic. The wiring of node a1 alone moved the major carry by −1.36 LSB at tt and that of n2 by +1.21 LSB. The tiler also refused the study's 48 µm by 5 µm units in 8 fingers for LU.b, since one column of side ties reached only 20 µm.
     - Every unit carries the same Metal2 plates, Via1 columns, via stacks and TopVia1 taps. The nodes are joined on TopMetal1 and the buses run on TopMetal2 with each pin on the MSB's tap. Units whose fingers reach past the side ties are drawn in equal groups of fingers with a body tie between groups.
     - ``make ladder-sweep`` gives worst DNL of −0.021, +0.020 and −0.091 LSB on Magic's netlist, and holds both extractions within 0.043 LSB of the schematic at every code and corner. tests/test_straps.py holds the straps of the MSB, LSB and termination units equal within 1 % and fails one with a Via2 cut less. tests/test_tiler.py draws the 48 µm by 5 µm unit in 4 groups clean in the kit's LVS, and tests/test_straps.py clean in signoff's drc and lvs. tests/test_tiler.py and tests/test_floorplan.py apply tests/cases/patches/no_inner_ties.patch to a copy of the package and see the old LU.b refusal.
   * - L-2
     - medium
     - The kit's DRC deck checks the spacing beside wide lines between a layer and its own wide parts, and KLayout lets a wide line's edge shield it there. In a probe run made while writing the measurement, whose layout is not kept, the deck reported nothing on two Metal2 lines 0.5 µm wide and 0.22 µm apart, although M2.e asks for 0.24 µm. Its LU.b check flags only an N+ area that touches none of the grown ties.
     - The project's own measurement checks each edge against the outline of the wide parts, and every point of each N+ area against its nearest tie. The signoff check, which runs the kit's deck, is left as it is.
     - ``make rules``, which ``make test`` runs on both cells, and tests/test_rules.py. The method and the worst margins are in Rule measurements.

Review of the command line
--------------------------

A review of the flow tried every step on a fresh clone as a new user would, with 251 cases of bad input. Most exited 2 or 1 with a message that names the file. The table gives each fault that it found, what the tool now does, and the tests that show it closed. The tests of each row were written before its repair and seen to fail on the code before it, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 32 33

   * - fault
     - failing case
     - fix
     - test
   * - U-1
     - kit-lvs emptied its whole ``--runs`` folder before the run. The GDS and CDL that the folder held were lost, a file of the user's was deleted with exit 0, and ``--runs .`` would have wiped the clone.
     - kit-lvs runs in a folder of its own inside ``--runs``, named after the cell. Every step that runs ngspice or the kit's LVS (fit, reference-fit, sweep, wiring and kit-lvs) gets its run folders from one function, which empties only a folder that an earlier run marked as its own, takes an empty one, and refuses one that holds anything else. A ``--runs`` folder that is an input, holds one, or is the clone's root or a folder above it is refused with exit 2.
     - tests/test_kitlvs.py keeps a foreign file in ``--runs`` and refuses the folder of the GDS and CDL, the project root, the layout file and a folder above the inputs, with ``shutil.rmtree`` guarded so that the old code could not reach the clone. tests/test_runs.py tests the run folders on their own and refuses the netlist's folder, a folder above it, the project and a corner folder with a user's file in sweep, and the project in fit. The ``--runs`` that is the layout file was already refused before the repair. The cases of tests/test_runs.py were written with the repair and not run on the code before it.
   * - U-2
     - ``size -o designs/process_fit.csv`` wrote the report over the committed fit table with exit 0, and so did an output on the limits file or on designs/reference_fit.csv.
     - Every command notes each file that it reads, those named on its command line and those it opens on the way, the kit's files included. The one write function refuses an output that is any of them, through links too, with exit 2.
     - tests/test_cli.py runs size with ``-o`` on each of its three other inputs in a copy of the project, and checks that each file is unchanged and nothing is left. tests/test_runs.py checks the refusal through a symbolic and a hard link.
   * - U-3
     - agreement wrote Markdown over its sizing report with exit 0, crashed with a traceback on a ``--gds`` that is not a layout, and exited 1 for a missing ``--config``.
     - agreement refuses an output on any of its six inputs, and a missing input, before its timed runs, and exits 2 naming a layout that KLayout cannot read.
     - tests/test_agreement.py, with the timed runs replaced by a recorder. The output on the report was refused before the repair too, but only after the timed runs.
   * - U-4
     - extract passed a schematic with iout or vss dropped from its ``.subckt`` line, and the extracted subcircuit lacked that port. An extra port dangled. kit-lvs reported a match for a kit view without iout.
     - extract refuses a port that the schematic's ``.subckt`` line and the layout's labels do not share, with exit 2 and the port's name. kit-lvs compares the view's ports with the layout's labelled pins after its runner ran, and lists each difference as a mismatch with exit 3.
     - tests/test_extract.py drops iout and vss and adds a port. tests/test_kitlvs.py drops iout, adds a port and renames iout.
   * - U-5
     - extract passed a vg label on iref's metal and a layout without its iout label, which lef refuses. Neither extract nor lef refused a port label moved onto an inner net that carries no label of its own.
     - extract reads the labels of the pin purpose as well, keeps every label, and checks after the netlist comparison that each label sits on the net it names. lef matches the layout's devices and nets against the report's devices with the same code, so it refuses a label on the wrong net and a layout unlike its report.
     - tests/test_extract.py and tests/test_lef.py move the iout label onto a3 and n2 on Metal2 and onto a3 on Metal3, in both polarities for lef. tests/test_extract.py adds a second label on iref's net in text and pin purpose, and removes the iout label.
   * - U-6
     - ``netlist --cell rung_bias`` wrote the reference without pair1 or rsource with exit 0, and ``layout`` exited 1 with a KeyError. A gate on a net that no other device uses passed. An edit of ``reference.resistor.l_um`` changed nothing in any step.
     - The report reader rebuilds the reference's device list from the sizes that its devices carry, the pair ratio and the mirror ratio, and holds every device to it in order, so every role is present, every net is the design's and the devices of a matched row are equal. The resistor entry must give the rsource device's width and length. The ladder's devices are held to the nets of their places in the same way. Both refusals exit 2.
     - tests/test_report.py removes pair1 and rsource, moves a gate and a drain to a net of their own, makes one device of a matched row wider or longer, changes a role, adds a device and edits the resistor entry or the device alone, each through netlist and layout of rung_bias. An edit of both reaches the netlist. It also moves a switch gate and a series gate of the ladder.
   * - U-7
     - kit-lvs exited 1 for a missing GDS or schematic, for a file that is not a GDS, an unknown cell and an empty kit view, with only "see runner.log" to go on.
     - kit-lvs checks the layout and the view before its runner starts and exits 2 naming the fault. A runner log that says the netlists do not match gives exit 3.
     - tests/test_kitlvs.py, one test a case. A runner that crashes or prints no verdict still exits 1.
   * - U-8
     - Smaller faults. sweep showed ngspice's "incomplete or empty netlist" instead of its own line before it, such as "Too many parameters for subcircuit type". Some refusals of size did not name the design file. The netlister wrote a ladder whose unit length the tiler refuses. The report reader took keys that the size step does not write. reference-fit called its ``--corners`` file the limits. The report stored absolute paths, so a moved clone's report named files that were gone. The extractor's element order followed the GDS path.
     - The ngspice runner quotes the line that ngspice printed before it gave up, with the lines that continue it. size puts the design file in front of any refusal that lacks it. ditto_rung/floorplan.py predicts each unit's drawn Activ from the kit's rules as the PCell draws it, and gives both refusals of a unit's length, the buses' room and the latch-up reach, to the report reader and so to the netlister and the tiler alike. The report reader refuses an unknown key at every level. The corner reader names the file by its role. The report gives its files relative to its own folder, and the reader resolves them there. The extractor numbers inner nodes by layer and place and lists its elements in node order.
     - tests/test_sweep.py, tests/test_design.py (refusals of size and a report read after its tree was moved), tests/test_report.py (an unknown key at each level), tests/test_reference.py, tests/test_extract.py, which extracts two copies of one layout at different paths, and tests/test_floorplan.py, which holds the predicted Activ to 392 PCells drawn in KLayout and runs the netlister on a unit that the tiler refuses. The cases of the ngspice line, the corners file and the moved report were written with their repairs and not run on the code before them. The ngspice log of the short subcircuit call shows why the old reader missed it: the first line that begins with "error" is the one about the empty netlist.
   * - U-9
     - fit, predict, reference, reference_fit, sizing and sweep imported each other in a loop, and took private names of one another, such as ``sweep._ngspice_fault`` and ``fit._read_wrdata``.
     - The corners and the limits reader, the ngspice runner with its log and data readers, and the sizing report's reader are modules of their own at the bottom of the package. Built right after that change, the sizing report differed from the one before only in the clone's folder that its paths named, the netlists and the LEF were byte-identical, and the GDS differed only in its dates. The tiler now leaves the dates out, so that one report gives the same bytes. The extracted netlist differed in its element order, the fault of U-8. The later repairs of U-6 and U-8 change the report on purpose.
     - tests/test_imports.py finds no loop and no private name taken from another module, and it fails on the tree before the change.
   * - U-10
     - Found while repairing U-8, not by the review. The tiler sampled each unit's far edge every 0.1 µm for the latch-up reach, so it could read a reach up to about 0.05 µm short and draw a unit just past LU.a or LU.b. It also named the first sample past the limit, not the farthest. With series1 at 4.07 µm it said that dummy2 reaches 20.065 µm, where leg1 reaches 20.570 µm.
     - The floorplan takes the reach at the ends of each unit's far edge and at each height where a tie below and a tie above stand equally far, which is where the farthest point of the edge lies, and it names the farthest unit.
     - tests/test_floorplan.py holds the reach to closed forms within 0.5 nm at both limits, in both polarities, and for a long unit on a tapped slot. tests/test_tiler.py refuses the farther of two long units in both orders, which failed on the old tiler.
   * - U-11
     - Found after the repairs, not by the review, by a probe of every command with 739 cases of bad input. agreement's timed runs wrote the own extraction over an ``--own`` that named another input, so the Magic netlist could be overwritten and the table show a false agreement, and a configuration that signoff could not use let ``signoff extract`` delete the Magic netlist. A loop of symbolic links gave a traceback in most commands, and so did limits whose ``spec`` is not a list and a schematic that is not UTF-8. profiles and study wrote their first table before refusing the second. fit and reference-fit exited 2 when ngspice failed. A refused run folder came after others were made, and fit made one before it found the kit missing. wiring made a folder before it found that the report lacks the corner. An output under a file, and reference-fit's output on the limits that its design names, were refused only after the runs. A folder given as a layout was called a missing file. A stop signal left the temporary file of a layout, and Ctrl-C gave a traceback.
     - agreement refuses an ``--own`` that is another input, has signoff validate the configuration and checks that it lists the cell, extracts the layout once, and reads both netlists, all before its timed runs. The path reader refuses a loop of links with exit 2, the corner reader a ``spec`` that is not a list, and extract a schematic that is not UTF-8. Both tables of profiles and of study are checked before either is written. An ngspice failure exits 1. Every run folder of a step is checked before any is made or emptied, after the decks are written, and a run folder that is a symbolic link is refused. Outputs are checked against every file read before the runs and against a file in the way of their folder. A folder given as a file is named so. A stop signal or Ctrl-C removes the output being written and gives one line with exit status 130.
     - tests/test_bad_inputs.py, one case a fault. Each was seen to fail on the code before its repair.

