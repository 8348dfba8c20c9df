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
     - ``make study`` predicts each candidate of the sizing study and sweeps its schematic ladder with gate current at tt, ss_cold and ff_hot (see Sizing the ladder unit). tests/test_predict_spice.py compares the prediction's gate-current term with ngspice at ff_hot for codes 127 and 128, with ratios of 0.881 for NMOS units and 1.014 for PMOS units. No candidate that the tiler draws closes the DNL budget at ff_hot, and the best misses it by 0.033 LSB, so the DNL row stays open under ``rung_dac8:spec:dnl*``. The linearity rows come with the top block, under ``rung_dac8:spec:inl*`` and ``rung_dac8:spec:dnl*``.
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
