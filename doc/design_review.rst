Design review
=============

The plan was reviewed before any circuit existed, with only the specification
and the plan in hand, and a second time later from the same two documents. The
first cut of the chain was then reviewed from its runs at every corner, and the
plan's changes after it from the plan and the first cut's netlists. Each finding
below is a case that failed on paper or in a run, with the fix that the design
took and the test or run that now covers it. Severity is as the review gave it. A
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
       20 to 24 dB and \|Av Asf\| wanders from 1.1 to 3.0.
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
     - Own row ``sat_margin`` (missed, pending), the smallest saturation
       margin of every OTA and DDA device, tail, sink and source, from
       ``stability``; rows ``offset_loop_margin``, ``offset`` and
       ``gain_mismatch``.
   * - R3
     - A correction reference taken from the OTA's mirror node adds a
       proportional path with a loop gain of about 1.5, which lifts the lower
       band edge to 3 to 14 MHz.
     - serious
     - The reference gate ``ref`` hangs on no node of the OTA. It sits 0.5 V
       below vdd on a 125 kOhm resistor fed with 4 uA from ``iota``, and it
       carries the same 13.6 pF to vdd as the integrator. The loop gain is
       measured opened at the sense point, so every path is inside it.
     - Rows ``band_low`` (at most 1.41 MHz, ff_cold) and
       ``offset_loop_margin`` (at least 86.7 deg), CI run of commit 8c7cc82.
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
     - No device injects into the loads any more. The correction is an
       auxiliary NMOS pair inside ``input_stage`` (W=30, 0.4 mA per side, the
       input pair's current density) on the same loads, behind a source
       ladder twelve times the main one and switched with it. Its gates are
       ``int`` and ``ref``, each with 13.6 pF to vdd.
     - Rows ``band_low``, ``startup`` and ``offset``; own rows
       ``offset_range_gain`` and ``offset_range_output``.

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
     - The ``sequencer`` bench runs the RTL in d_cosim on the whole chain,
       a second time with 3 mV in series with the OTA input. The own row
       ``sequencer_baseline`` holds the baseline's shift at every step to
       15 mV (2.8 mV worst, ff_hot), and ``logic_reset`` the reset code.
   * - S2
     - The passband and peaking rows are judged on the schematic cell, so
       layout parasitics at X and at Cc could move them past their limits
       unseen.
     - serious
     - The gain cell is drawn, and the chain's benches run its extracted
       netlist in all three places at every corner and crossing. Its own
       configuration holds DRC, LVS and the cell's band.
     - ``signoff run signoff/gain_cell.toml``; rows ``band_low``,
       ``band_high``, ``peaking``, ``gain_top``, ``gain_range``,
       ``monotonic``, ``compression``, ``function`` and ``ring`` on the
       extracted cell; findings L1 to L5 below.
   * - S3
     - Fast transistors at 125 C and 1.62 V, a crossing that no corner takes,
       leave the buffer and the cells with least headroom; the plan budgeted
       headroom at ss_cold only.
     - serious
     - Buffer followers twice as wide and sinks mirrored from a wider diode,
       which lifted the output from 0.29 to 0.36 V there and lowered the sinks'
       saturation voltage; the cells' tail mirrors were widened the same way.
       The cells' load drop stays, since the cold corners need its swing.
     - Own rows ``function_ff_low_supply``, ``compression_ff_low_supply``,
       ``sat_margin_ff_low_supply`` and ``noise_integrated_ff_low_supply``
       (ff_hot at 1.62 V), and the corner ``ss_hot_rlow`` (slow transistors,
       low resistors), where every row runs.
   * - S4
     - Peaking was taken only above 100 MHz. An offset loop with a damping of
       0.5 still passes the 45 degree row but lifts the gain by 3.3 dB near its
       crossover, around 1 to 2 MHz, where the figure never looks.
     - serious
     - Peaking is the largest gain anywhere in the sweep (from 1 kHz) less the
       gain at 100 MHz, in ``ac`` and ``ac_cc``. The offset loop was reshaped
       so that its bump is at most 0.21 dB.
     - Rows ``peaking`` and ``peaking_cc``; tests with a bump near 1.4 MHz in
       either order of codes.

Review of the first cut
-----------------------

The whole chain on transistors was run at every corner, at two crossings and
with supply ripple, and its netlists and scripts were read.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The output 1 dB point was 0.32 Vppd at ff_cold and 0.39 to 0.48 at the
       other cold corners, because the constant-gm core lets the currents fall
       where mobility is high and a pair's linear range shrinks with them.
     - serious
     - A block run of the third cell found its Gm1 pair limiting first (72% of
       its rest current swung at 232 mVppd in, against 58% for Gm2). Every
       cell now has an lvt Gm1 pair degenerated by half a unit per leg to a
       common tail. The output 1 dB point at the top code is 0.837 Vppd or
       more (ss_cold, CI run of commit 8c7cc82).
     - Row ``compression`` at every corner and ``compression_ff_low_supply``;
       own row ``compression_code30`` (0.688 Vppd or more, ss_cold).
   * - F2
     - The top gain spread from 29.9 to 40.7 dB over the corners and from
       33.0 to 41.5 dB over 30 samples at tt, since the core's resistor
       carried 75 mV and its weak-inversion gm/I did not follow the gain
       devices'.
     - serious
     - Degenerated cells whose gain leans on resistor ratios, and a
       strong-inversion core with 0.21 to 0.51 V across its thirteen-unit
       resistor, repeated W=4 L=1.5 devices and an lvt cascode on M2 (H2).
       Top gain 32.4 (ss_hot_rlow) to 35.6 dB over the corners, and 34.6 dB
       in the worst of 30 samples at tt (CI run of commit 8c7cc82).
     - Rows ``gain_top``, ``gain_mismatch`` (tt) and the own row
       ``gain_mismatch_ff_cold`` (30 samples at ff_cold, at least 28 dB).
   * - F3
     - A ripple on vdd reached the output as a differential signal at about
       1.6 V per volt (34 dB input-referred), because one correction gate was
       held to vss by the integrator and the other to vdd by its diode.
     - serious
     - The integrator and the reference capacitor both return to vdd, and
       both are 13.6 pF, so both gates follow vdd alike. Each gate is fed
       from vdd, ``int`` by the OTA's PMOS and ``ref`` by its 125 kOhm
       resistor. Rejection is 62.6 dB or more (ff_cold, CI run of commit
       8c7cc82).
     - Own rows ``supply_rejection`` (every corner) and
       ``supply_rejection_ff_low_supply``, at least 50 dB at 1, 10 and
       100 MHz.
   * - F4
     - The DAC's Miller-compensated vcm buffer had no stability row.
     - serious by the specification's check
     - Its loop, and the new servo's and vlow driver's, are opened in the
       chain by break pins of ``gain_dac``.
     - Own rows ``dac_buffer_margin``, ``dac_servo_margin`` and
       ``vlow_driver_margin``, at least 45 degrees at every corner.
   * - F5
     - Peaking looked only above 100 MHz and missed the offset loop's bump of
       0.85 to 0.93 dB near 1.4 MHz.
     - moderate
     - As S4 above: whole-sweep peaking, and a smaller, faster OTA mirror that
       cut the bump to 0.21 dB or less.
     - Rows ``peaking`` and ``peaking_cc``; tests with a low-frequency bump in
       either order of codes.
   * - F6
     - With slow transistors at 125 C, 1.62 V and low resistors the range was
       27.4 dB, and with fast transistors, -40 C and high resistors the code-0
       gain fell to -52 dB near its sign change, because the code-0 Rf
       conductance followed the PMOS while gm2 followed 1/R.
     - serious
     - The code-0 servo in ``gain_dac`` sets the string bottom ``vlow`` so
       that a two-device replica stack of the Rf PMOS matches three strings
       of eight res_high_po units, 0.75 unit conductances per Rf device.
       Code 0 has its own tap above ``vlow``, placed for the range at
       ss_hot_rlow. The range is 31.2 (ss_hot_rlow) to 33.2 dB over the
       corners (CI run of commit 8c7cc82).
     - Corners ``ss_hot_rlow`` and ``ff_cold_rhigh`` of our own, where every
       row runs; own rows ``gain_range_mismatch`` (missed, pending; 30
       samples at ss_cold and ss_hot_rlow), ``vlow_margin`` and
       ``sat_margin`` (missed, pending) at the crossings.
   * - F7
     - The start-up figure judged each signal against its own last sample, so
       a chain that never started, or latched, passed with 0 us.
     - serious
     - ``startup`` runs ``op`` first in the same deck, and the script fails
       unless the output difference, each cell's common mode, the integrator
       and the core's gate end within 10, 50, 50 and 20 mV of it.
     - Row ``startup``; tests in which a still record at a rail, or a latched
       integrator, fails and a settled one passes.
   * - F8
     - The 4 mV pulse drove the output near its 1 dB point, so the pulse gain
       read 1.0 to 2.1 dB under the small-signal gain.
     - serious
     - A 1 mV pulse. Its output peak is at most 80 mV, under a third of the
       smallest 1 dB amplitude (0.51 V).
     - Rows ``function_tt``, ``function``, ``ring``, ``model_agreement`` and
       ``sequencer_gain``, all on 1 mV.
   * - F9
     - The chain reached 3.1 to 3.9 GHz, a noise bandwidth about ten times the
       counted band.
     - serious
     - A MIM across each Rf sets each cell's band as a kit resistor times a
       kit capacitor. Upper edge 687 to 1033 MHz with 11.5 fF on the
       schematic, and 590 to 876 MHz with 9.2 fF on the drawn cell.
     - Own rows ``noise_integrated`` (every corner) and
       ``noise_integrated_ff_low_supply``, at most 120 uV rms; row
       ``band_high_stretch``.
   * - F10
     - The scaled-Cc runs scaled Cc by 0.727 and 1.270, because the kit widens
       the MIM before taking its area.
     - minor
     - One side of each Cc is scaled with the kit's widening taken out. The
       logs print 9.104, 13.006 and 16.908 fF at ss_cold.
     - Rows ``peaking_cc`` and ``ring_cc``, with the Cc printed in each log.

Review of the plan's changes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A servo amplifier of 2 to 3 mV offset sigma on a 40 mV drop would set
       the code-0 conductance 5 to 7% off per sigma and take up to 4 dB off
       the range in 30 samples.
     - serious
     - An 800 um^2 input pair in weak inversion and 240 um^2 sinks at L=6; the
       servo's own error is 0.63% sigma at ff_cold_rhigh, where the drop is
       smallest (CI run of commit 8c7cc82).
     - Own rows ``servo_error`` (sigma of 30 samples, at most 1%) and
       ``gain_range_mismatch`` (missed, pending).
   * - G2
     - A step from code 31 to 0 dumps the Rf gates' charge on a held ``vlow``
       and the code-0 gain reads high through the whole ramp.
     - serious
     - ``vlow`` comes from a folded flipped-voltage follower with 5.4 pF,
       whose input the servo sets through its hold capacitor. The third of
       the three 1.8 pF capacitors also holds the driver's phase margin at
       ff_cold_rhigh, where ``vlow`` sits highest.
     - Own rows ``code_step`` (0.04 dB at ss_cold, at most 0.5),
       ``dac_settling`` and ``vlow_driver_margin``.
   * - G3
     - An input-referred noise integral to 10 GHz grows without bound above
       the band edge.
     - serious
     - The row holds the output noise over 1 MHz to 10 GHz divided by the gain
       at 100 MHz.
     - Own rows ``noise_integrated`` and ``noise_integrated_ff_low_supply``.
   * - G4
     - A larger tail at the same gm buys linear range only with overdrive,
       which the slow, hot, low-supply crossing cannot give.
     - moderate
     - Degeneration instead (F1). Split tails with a resistor between them
       were tried and dropped, because their two tails' noise is differential.
     - Row ``compression``; ``sat_margin`` (missed, pending) at
       ``ss_hot_rlow``.
   * - G5
     - Whole-sweep peaking would hide the cells' Cc spread in ``neutral``
       behind the offset loop's bump.
     - moderate
     - The ``neutral`` spreads take the largest gain above 100 MHz, less
       the gain at 100 MHz.
     - Bench ``neutral``, stretch rows ``spread_mended`` (0.119 dB at ff_hot,
       0.120 dB at ss_cold) and ``spread_plain`` (0.044 dB at ff_hot, 0.025 dB
       at ss_cold), from the last ``signoff run``.

Review of the drawn cell
------------------------

The drawn cell was read against its schematic, and its extracted netlist was run
in the chain at every corner and crossing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The first drawing put the diode in 4 um fingers and the large tails in
       16 um fingers. LVS passes on the summed widths, but every tail runs
       11% high, the code-0 gain rises 4.3 dB at tt and the range falls to
       28.5 dB at ss_cold.
     - serious
     - Every tail and sink in 8 um fingers like the diode; the DDA's schematic
       devices take the drawn nf=2.
     - Rows ``gain_range`` and ``x_out_dc`` on the extracted cell at every
       corner.
   * - L2
     - The drawn nodes carry 57 fF on X and 69 fF on the output against the
       3 and 6 fF estimated, and 8 fF from output to X. The upper edge falls
       to 558 MHz at ss_hot, and a MIM small enough to give the band back
       lets the low codes peak 1.79 dB at ff_cold.
     - serious
     - The MIM across Rf at 2.0 um (9.2 fF), the largest band for which the
       peaking keeps a margin. The 600 MHz stretch row stays missed at
       ss_hot.
     - Rows ``band_high``, ``band_high_stretch`` and ``peaking`` on the
       extracted cell, row ``cell_band`` of the cell's own configuration,
       the MIM sweep in the design notes.
   * - L3
     - The scaled Cc in the schematic named the kit's widening parameter,
       which LVS cannot evaluate.
     - moderate
     - ``cc_scale`` and ``widening`` are the cell's own parameters with plain
       defaults; the wrapper ``gain_cell_schematic`` passes the corner's
       values.
     - LVS of ``signoff/gain_cell.toml``; the Cc printed in the logs of
       ``ac_cc``, ``pulse_cc`` and ``neutral``.
   * - L4
     - Taps at the row ends left diffusions 25 um from a tap, beyond the
       15 um latch-up distance.
     - moderate
     - Tap stripes along the top and bottom of every row of transistors.
     - DRC in Magic's full rules.
   * - L5
     - signoff lifts the schematic that the wrapper includes to the top
       level, so a deck holding both the wrapper and the drawn cell would
       define ``gain_cell`` twice and take either.
     - moderate
     - No deck mixes them: the rows on the extracted cell use ``vga``, the
       scaled-Cc rows, ``neutral`` and ``stability`` use ``vga_schematic``,
       ``vga_schematic_open`` or the wrapper alone.
     - The Cc printed by ``ac_cc``, ``pulse_cc`` and ``neutral`` exists only
       in the schematic, so a run on the drawn cell would stop there.

Review of the built specification
---------------------------------

With every row of the specification signed off, the built chain was run
outside the project's benches at the top code and below it, with the bias
current off nominal and with a DC offset at the input, and its drawn cell, its
model and its logic were read against their runs. Each finding was checked by
a run or by reading the netlist or the script. The plan's answer to them was
reviewed in turn (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Below the top code the chain compresses far under 0.5 Vppd: at code 0
       the output 1 dB point is 0.14 Vppd at tt and 0.10 at ss_cold, at code
       15 it is 0.25 and 0.20, because all gain control sits in the cells
       behind the input stage's fixed 13 dB.
     - serious
     - Gain control moved to the front: a switched source-degeneration
       ladder in the input stage takes five front steps of about 4.3 dB,
       each set by a resistor ratio; the string steps back up at each switch;
       cell 3 stays at its top gain.
     - Own rows ``compression_code0`` (missed, pending),
       ``compression_code15`` and
       ``compression_code30`` at every corner, ``gain_step_max``,
       ``front_step``, ``front_step_max``, ``front_step_mismatch``; the
       stage swing table in the design notes; fault
       ``front_rung_unit_length``.
   * - H2
     - The bias core's M2 is in triode (57 mV across it against 120 mV of
       saturation voltage at tt), so the top gain follows ``ibias``: 34.15,
       35.49 and 36.46 dB for 80, 100 and 120 uA at ff_hot.
     - serious
     - An lvt cascode whose gate sits on a core-fed diode; M2 in 16 units at
       a density ratio of 27.
     - Own rows ``bias_tolerance`` (at most 0.3 dB for 80 and 120 uA at every
       corner) and ``bias_m2_margin``; the core's devices in ``sat_margin``.
   * - H3
     - The offset loop holds only 5 to 10 mV of input offset at ss_cold; at
       +20 mV the gain falls to 13 dB.
     - serious
     - The correction moves into an auxiliary pair of the input stage at the
       main pair's current density, on the same loads and switched alike.
     - Own rows ``offset_range_gain`` and ``offset_range_output`` with
       +-20 mV at codes 31 and 0, at every corner.
   * - H4
     - The drawn cell's feedback loop spreads over seven rows: 57 fF on
       ``xa`` and 69 fF on ``outn`` against 3 and 6 fF estimated, and the band
       falls to 590 MHz at ss_hot.
     - serious
     - Redrawn in five rows with each loop's nodes over one core row, the
       output spine beside the Gm2 half, dummies off on the rail, and the Cf
       MIM at 1.8 um.
     - Stretch row ``band_high_stretch`` on the extracted chain at every
       corner and crossing; the loop nodes' capacitances printed by the cell's
       ``caps`` bench.
   * - H5
     - One via2 cut carries the Gm2 tail's 2 mA, 4.2 times the kit's 90 C
       limit per cut.
     - serious
     - Via arrays and strap widths sized for each branch at 1.8 times tt and
       the kit's limits taken to 125 C.
     - ``make current-density`` in the tests (``layout/current_density.py``
       with the cell's table of branch currents); fault
       ``via_array_dropped``.
   * - H6
     - Every diffusion edge finger of the drawn pairs belongs to one side, so
       the kit's length-of-diffusion model gives 4 to 6 mV of offset that no
       extracted run carries.
     - serious
     - A dummy finger on the same diffusion ends every matched island, an off
       device with its outer strip on the rail, listed in the schematic.
     - The layout script's test that both halves of every matched pair see
       the same diffusion distances; LVS with the dummies.
   * - H7
     - The drawn halves differ: ``xa`` 57.0 against ``xb`` 52.9 fF, and some
       couplings twentyfold.
     - moderate
     - The B half drawn as the mirror image of the A half, common-mode nets
       on the axis or as mirrored pairs, partner tracks never adjacent.
     - Own row ``pair_balance`` of the gain cell's configuration (each pair
       within 5%); fault ``partners_on_own_lanes``.
   * - H8
     - Cc sized to Cgd buys 9 to 10% of band, and ``neutral`` compares two
       cells that their Cc barely moves.
     - serious
     - Cc at 3.7 times Cgd (39.6 fF at tt), switched out below code 16 by the
       code's top bit, because it peaked the low codes.
     - ``neutral_band`` with stretch rows of the band bought (aim 20%),
       the plain chain's and the change for 3 fF more; the scaled-Cc rows.
   * - H9
     - A 2 ns shot between clock edges is lost: 8 of 12 phases started no
       sequence.
     - serious
     - The shot sets a capture flop asynchronously, and the synchroniser's
       second flop clears it.
     - Own rows ``logic_short_shots`` and ``logic_short_shot_phases`` (2 ns
       shots at 16 phases); fault ``shot_sampled_on_clock``.
   * - H10
     - The model is right only at the top code (code 30: chain 0.61 Vppd,
       model 1.39), shares one noise seed over instances, has no offset, no
       DAC settling and a fixed 10 ps step.
     - moderate
     - Limits and noise per code, a seed and an offset per instance, the
       DAC's settling and the step as parameters, the front's gain per code,
       and each code's excess delay, so that the model also agrees with the
       ``pulse`` bench in time.
     - Own rows ``model_gain_code0``, ``model_gain_code15``,
       ``model_gain_code30``, ``model_p1db_code0`` (missed, pending),
       ``model_p1db_code31``, ``model_pulse_gain``, ``model_pulse_peak``,
       ``model_pulse_polarity`` and ``model_pulse_delay``.
   * - H11
     - The flow times the inputs against an ideal clock (38 hold buffers on
       the inputs), bounds no code-bit window (2.19 to 2.88 ns at slow), and
       ``rst_n``'s release has no synchroniser.
     - moderate
     - Port delays on the clock tree's arrival, a max and min delay on the
       code outputs, and a two-flop synchroniser on the release.
     - Own row ``flow_code_window`` (at most 1 ns); the locked flow rows;
       ``logic_reset``.
   * - H12
     - ``sequencer_steps`` cannot tell 7 steps from 8, no cosim pulse falls
       within the DAC's settling, the power at ff_hot and the common-mode
       ranges are not stated, the loop margins are read on the schematic and
       finger geometry is checked by nobody.
     - minor
     - The cosim ramp ends on code 30 and an early pulse follows each step;
       the power at ff_hot and the input common-mode range are rows; the
       margins on the extraction and the finger geometry are pending.
     - Locked ``sequencer_steps``; own rows ``power_ff_hot`` (stretch) and
       ``input_common_mode``; pending rows ``margins_extracted`` and
       ``finger_geometry``.
   * - H13
     - With one ``vctrl`` on all six Rf gates, as in the plan, cell 3 carries
       the largest swing and was the first stage to compress once its Rf
       PMOS conducted. On the first cut at code 15 and tt, cell 3 had lost
       0.42 dB at the chain's 1 dB point, against 0.25 and 0.32 dB for
       cells 1 and 2 (the stage swing table in the design notes).
     - serious
     - Cell 3's Rf gate is tied to vdd in ``vga``, so cell 3 stays at its
       top gain at every code and only cells 1 and 2 follow ``vctrl``. Cell 3
       keeps its Rf PMOS, held off at every code, so the three cells remain
       one drawn cell. The range comes from the input stage's five front
       steps and the string on cells 1 and 2. This departs from the plan's
       single ``vctrl`` for all six Rf gates, and from the specification's
       requirement 1, under which each cell has a triode PMOS feedback
       resistor for gain control.
     - Own rows ``compression_code0`` (missed, pending),
       ``compression_code15`` and ``compression_code30``; rows
       ``gain_range`` (31.2 dB at worst, ss_hot_rlow) and ``monotonic``; own
       row ``gain_step_max`` (1.87 dB at worst, ff_hot), CI run of commit
       8c7cc82.
   * - P1
     - A front gain step behind the offset correction would leave 62 mV at
       ``s0`` for the loop's 350 ns after a switch with 20 mV at the input.
     - serious
     - The correction is made by the auxiliary pair, in front of the switch.
     - Own row ``code_step_front``: steps across each front switch with
       +20 and -20 mV at the input, at ss_cold.
   * - P2
     - A 10 dB front step replayed by the string's PMOS law errs by about
       1 dB and could reverse a code step at some corner.
     - serious
     - Front steps of at most 5 dB, each set by a resistor ratio.
     - Own rows ``front_step`` at every corner and ``front_step_mismatch``
       over 30 samples.
   * - P3
     - Correction tails five times larger would lower ``s0`` by 60 mV at
       ss_cold and take cell 1's headroom.
     - serious
     - The auxiliary pair shares the input stage's tail budget, so each load
       carries 1.6 mA at every correction.
     - Own row ``sat_margin`` (missed, pending) with the new devices listed.
   * - P4
     - An nfet_01v8 cascode would need a gate near 1.3 V at ss_cold and 1.62 V,
       and a kick released on ``gate_n`` can let go with M2's branch dead.
     - serious
     - An lvt cascode on a core-fed diode; the kick is released on a sense
       copy of M2's branch current.
     - Own rows ``startup_slow_ramp`` (30 us ramp at ss_cold) and
       ``bias_m2_margin``; locked ``startup``.
   * - P5
     - Standby would kick the baseline at wake: the restarting correction
       tails move ``ref`` about eight times as far as ``int``.
     - serious
     - Pending with the second channel.
     - Pending row ``second_channel_standby``.
