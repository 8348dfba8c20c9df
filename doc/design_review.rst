Design review record
====================

This page keeps the project's record of the reviews of the plan. For each case it gives what fails, what the design does about it, and which test or run shows it closed. A case whose part is not built yet stands on signoff/pending with the rule that the part must follow.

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
