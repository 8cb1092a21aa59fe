Design review
=============

The plan was reviewed before any circuit existed, with only the specification
and the plan in hand, and a second time later from the same two documents. Each
finding below is a case that failed on paper, with the fix that the design took
and the test or run that now covers it. Severity is as the review gave it. A
finding on a part not built yet keeps its case on the pending list in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With tails as fixed mirrors of ``ibias``, each stage's gm R falls about
       2.7 dB at ff_hot and rises 2.4 dB at ss_cold, so the top gain drops to
       20 to 24 dB and |Av Asf| wanders from 1.1 to 3.0.
     - serious
     - Constant-gm core in ``bias_gen`` built from the load's unit resistor.
       The gain devices run at the core device's current density, so gm tracks
       1/R (see the design notes).
     - Rows ``gain_top``, ``function`` and ``gain_range`` at every corner,
       ``startup``, and the gain of every code printed by ``ac``
       (``gain_code_NN``).
   * - R2
     - A pfet_01v8 mirror puts the offset OTA's pair drains near 0.3 V against
       the 0.64 V they need at ss_cold, so the OTA gain is about one and the
       worst of 30 samples reaches 60 mV.
     - serious
     - pfet_01v8_lvt mirror and a long-channel NMOS pair in strong inversion;
       the same for each CMFB amplifier.
     - Own row ``sat_margin`` (smallest saturation margin of every OTA and
       DDA device, above 50 mV at ss_cold and ff_hot, from ``stability``),
       rows ``offset_loop_margin``, ``offset`` and ``gain_mismatch``.
   * - R3
     - A correction reference taken from the OTA's mirror node adds a
       proportional path with a loop gain of about 1.5, which lifts the lower
       band edge to 3 to 14 MHz.
     - serious
     - The reference gate sits on its own diode, a copy of the mirror diode at
       the same current. The loop gain is measured opened at the sense point,
       so every path is inside it.
     - Rows ``band_low`` and ``offset_loop_margin``.
   * - R4
     - A pfet_01v8 Rf device keeps only 0.06 to 0.19 V of overdrive at code 0
       and ss_cold, so the range there falls to 15 to 28 dB.
     - serious
     - pfet_01v8_lvt for the six Rf devices and for the DAC's replica.
     - Row ``gain_range`` at every corner.
   * - R5
     - The DAC string drawn from the vcm replica pulls every cell output 90 to
       330 mV below X, so the Rf PMOS conducts at code 31 and carries up to
       0.3 mA of DC at code 0.
     - serious
     - The DAC copies vcm with its own buffer, and only that buffer's gate
       hangs on vcm. Each cell's CMFB now compares its output with its own X
       common mode, so no replica error reaches the Rf device at all.
     - Own row ``x_out_dc``: common-mode difference between X and the output
       of every cell at codes 0 and 31, under 10 mV at every corner, from
       ``ac``. Rows ``gain_top`` and ``function``.
   * - R6
     - With ``vctrl`` at the replica's threshold voltage at code 31, the Rf
       PMOS conducts on signal peaks and the output 1 dB point falls to 0.23
       to 0.46 Vppd.
     - serious
     - Code 31 pulls ``vctrl`` to vdd; the string top serves code 30.
     - Row ``compression``; ``p1db`` also prints ``vout_ppd_code30``.
   * - R7
     - A PMOS injection device pulling 0.2 mA into the input stage load from
       vdd has only 0.3 V across it and runs in triode.
     - minor
     - Degenerated NMOS correction pair pulling from the load nodes with about
       1 V across it, with its gate counted in the integrator capacitance.
     - Rows ``band_low``, ``startup`` and ``offset``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sequencer idles at a low code, where the offset loop holds the OTA
       offset divided by a small chain gain at the input stage. A ramp to code
       31 then amplifies that stored error, about 190 mV at the third cell for
       a 3 mV offset, and the loop is too slow to remove it before the late
       returns.
     - serious
     - The sequencer's idle and reset code is 31, so the loop settles at top
       gain. A run outside CI with 3 mV in series with the OTA input showed
       the case: settled at code 0, then stepped to 31, the third cell stood
       at 330 mV after 100 ns and 98 mV after 500 ns.
     - Pending: the sequencer and its d_cosim bench, which must also run with
       3 mV of OTA offset and check the baseline at each step.
   * - S2
     - The passband and peaking rows are judged on the schematic cell, so
       layout parasitics at X and at Cc could move them past their limits
       unseen.
     - serious
     - A configuration of kind analog for the drawn gain cell, whose ``ac``
       bench puts the extracted cell in all three chain positions with the
       same band and peaking limits at every corner.
     - Pending: ``gain_cell_layout`` and ``band_extracted``.
   * - S3
     - Fast transistors at 125 C and 1.62 V, a crossing that no corner takes,
       leave the buffer and the cells with least headroom; the plan budgeted
       headroom at ss_cold only.
     - serious
     - Buffer followers twice as wide and sinks mirrored from a wider diode,
       which lifted the output from 0.29 to 0.36 V there and lowered the sinks'
       saturation voltage; the cells' tail mirrors were widened the same way.
       The cells' load drop stays, since the cold corners need its swing.
     - Own rows ``function_ff_low_supply`` and ``compression_ff_low_supply``
       (ff_hot at 1.62 V).
