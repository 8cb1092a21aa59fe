Design notes
============

These notes record where the circuit departs from the plan, and each failure met
while the chain was built and its corners closed, with its cause and fix.
Figures are from runs at the corner named, with ``signoff sim`` while the design
moved and from the last ``signoff run`` for the values it ended at. Until the gain
cell was drawn they are the schematic's; since then every chain bench except the
scaled-Cc rows, ``neutral``, ``neutral_band`` and ``stability`` runs the extracted
cells, and since the input stage and the buffer are drawn those benches run every
block on its schematic.

Schematic conventions
---------------------

Every load, feedback and bias resistor is built from one unit, res_high_po
w=1.41 l=3.2 (about 1.0 kOhm at tt), in series and parallel, so that gains are
resistor ratios times gm R of one kind. Every block receives 25 uA at tt from
``bias_gen`` into its own diode-connected nfet_01v8 and mirrors it locally, so a
second channel can share the bias generator. Junction areas follow the finger
count: with nf fingers of width W/nf and 0.29 um diffusions, the drain has
floor((nf+1)/2) strips and the source floor((nf+2)/2), and ad, as, pd and ps are
those strips' areas and perimeters. Small capacitors under ``* wire loads`` stand
for the routing of the blocks that are not drawn. The gain cell has none, since
its extracted netlist carries its own wiring (see "Failures met in the drawn
cell").

Departures from the plan
------------------------

CMFB reference at X
   Each cell's DDA compares the output common mode with the common mode of its
   own X nodes instead of with ``vcm``. The Rf PMOS sits between X and the
   output, so this holds it at zero DC current whatever the replica's error,
   and the cells need no ``vcm`` at all. ``vcm`` now feeds only the DAC's
   buffer gate. At code 0 the Rf PMOS ties X to the output, which lowers the
   CMFB loop gain there. The ``stability`` bench covers that code. Under
   mismatch the common mode across the Rf PMOS stays within 8.7 mV over 30
   samples at ``ss_hot_rlow`` (``ac`` with 30 samples, run outside CI; the row
   ``x_out_dc`` holds it at 10 mV on the nominal circuit). The first cut's cells
   reached 18 mV there.

Loop-break pins
   The DDA output (``cmo``) and the gate of the PMOS sources (``cmi``) are
   separate ports of ``gain_cell``, and ``gain_dac`` brings out its three loops
   the same way (``vcmb`` and ``feedback`` for the vcm buffer, ``hold`` and
   ``follow`` for the code-0 servo, ``mirror`` and ``sink`` for the vlow
   driver). ``vga.spice`` holds every block but the cells as ``vga_core`` and
   the chain on the cells' schematics as ``vga_schematic_open``, each with
   these pins and the offset loop's sense inputs brought out, and ``vga`` and
   ``vga_schematic`` close every loop by wiring alone. The ``stability`` bench opens one loop at a time with
   a series voltage and a shunt current injection, so no loop is measured on a
   copy of the circuit.

Degenerated gain cell
   Gm1 is an lvt pair (W=48, L=0.15) with half a unit in each source leg to a
   common tail. The pair steers fully only at about 0.3 V of differential
   input, and its transconductance falls to 1/(1/gm + 0.5 unit), so the cell
   gain leans on resistor ratios and loop gain rather than on the bias. The
   plan named split tails with a resistor between them. We tried them first,
   but the two tails' noise is differential there, and cell 1 became 64% of the
   chain's noise. With a common tail its noise stays common mode.

Cell loads and currents
   R1 is 1.5 units at 0.3 mA, R2 one unit, Rf0 three units, and the Gm2 pair
   (W=96, L=0.25) runs on a 2 mA tail. The CMFB's PMOS sources carry about half
   the Gm2 current, against the quarter the plan gives, because the feedback
   stage needs their output resistance for loop gain once R2 is one unit. A
   cell draws about 2.8 mA at tt, against the plan's 4.2 mA.

Band limit
   A MIM across each Rf (2.0 um, 9.2 fF in the drawn cell) puts each cell's
   dominant pole at 1/(2 pi Rf Cf) at the top code, so the chain's band edge
   is a kit resistor times a kit capacitor and tracks over the corners (597 to
   889 MHz, ``ac`` on the extracted cell, CI run of commit 8c7cc82). At the
   lower codes the PMOS lowers Rf and the loop stays damped. Neutralization
   still sets the input capacitance. With Cc scaled to 0.7 and 1.3 the
   chain's worst peaking is 2.17 dB (``ac_cc``, ss_cold, schematic cell, same
   run). The schematic cell's 11.5 fF MIM and its band are under "Band and
   peaking with the drawn node capacitances".

Bias core
   The core runs in strong inversion with a density ratio of 27 (M1 two units
   and M2 sixteen units of W=4, L=1.5, as repeated instances), and its resistor
   of thirteen units carries 0.21 to 0.51 V over the corners. M2 sits in its own
   p-well with its bulk on its source, since body effect took 20 to 40 mV off
   the resistor at the slow corners. A drawn core therefore needs a deep
   n-well under M2. M2's cascode is biased from inside the core, and the
   section "Bias core" below describes it with its start-up.

Input stage
   The plan's input stage has a fixed gain and leaves all gain control to the
   cells. Ours takes most of the range at the front. The lvt pair (W=90,
   L=0.15) runs on split tails of 1.2 mA per side into loads of four units,
   and a symmetric ladder of res_high_po rungs between the two sources is
   switched in five steps of about 4.3 dB by a thermometer decode of b2 to b4.
   The stage's gain is 10.2 dB at codes 24 to 31 and -10.6 dB at codes 0 to 7
   in the tt block runs of the ``model`` bench (``model/vga_model_tt.params``).
   An auxiliary pair (W=30, 0.4 mA per side) on the same loads takes the
   offset correction, so each load carries 1.6 mA whatever the code or the
   correction. At 1.2 mA the pair's gm keeps the input-referred noise at
   4.65 nV/rtHz at ss_hot (``noise``, CI run of commit 8c7cc82). The section
   "Front end and offset range" gives the ladder's trim and the failures met.

Offset loop
   The loop senses the third cell as planned, but it corrects through the
   input stage's auxiliary pair, in front of the switched degeneration, so the
   stored correction scales with the front's gain. Its gates are ``int`` and
   ``ref`` of ``offset_loop``. ``ref`` sits 0.5 V below vdd on a 125 kOhm
   resistor fed with 4 uA from ``iota``, in place of the plan's replica diode,
   because the auxiliary pair needs its gates near the input's common mode,
   which a PMOS diode cannot give at ss_cold. The integrator and the reference
   capacitor are both 13.6 pF to vdd, and each gate is fed from vdd (the OTA's
   PMOS, the resistor), so a ripple on vdd moves both gates together and
   reaches the input loads as common mode only. The integrator therefore
   starts at vdd at power-up, not at vss. Supply rejection is at least
   62.6 dB (``supply``, ff_cold, CI run of commit 8c7cc82). The OTA runs at
   4 uA with a W=6 L=3 mirror, whose pole near 15 MHz lies far above the
   crossover. With the plan's W=20 L=10 mirror the loop lagged by 20 to 30
   degrees near 2 MHz and lifted the passband by 0.9 dB there.

Code-0 servo
   Two Rf-sized PMOS devices in series (the replica, gate on ``vlow``) and
   three parallel strings of eight load units (the reference) each take 21 uA
   from ``vcmb``, so the compared drop is about 56 mV at tt. A two-stage
   amplifier with an 800 um^2 input pair compares their lower ends and
   integrates on a 5.4 pF hold capacitor, and a flipped-voltage follower
   folded into a 1:10 mirror drives ``vlow``, the string bottom, with 5.4 pF
   on it. At ``vlow`` each Rf device then conducts N P / S unit conductances
   (N replica devices, P reference strings of S units), here 2 x 3 / 8 =
   0.75. In the plan code 0 sits at ``vlow``, so the ratio sets the code-0
   gain. Here code 0 has its own tap above ``vlow``, placed for the range at
   ``ss_hot_rlow``, and the ratio sets how high ``vlow`` sits. Below one unit
   ``vlow`` rises, which keeps the driver's sink saturated at ``ss_hot_rlow``
   (``vlow`` 183 mV and the DAC's saturation margin 74.0 mV there). The third 1.8 pF capacitor on ``vlow`` holds the driver's
   phase margin at ``ff_cold_rhigh``, where ``vlow`` sits highest (51.2 deg).
   These are ``stability`` figures from the CI run of commit 8c7cc82, and
   "String taper and DAC headroom" gives the attempts.

DAC replica and code 31
   Codes 30 and 31 share the replica's leaf of the transmission-gate tree, and
   a decoded code 31 pulls ``vctrl`` to vdd through its own PMOS while the top
   switch of the tree opens. Tying a leaf to vdd instead let the upper tree
   nodes sit at vdd and kicked ``vctrl`` by 140 mV on the 15 to 16 step. The
   replica (40 Rf devices wide) has its gate one segment down the string, so
   code 30 sits just below the Rf threshold.

Cell 3 at its top gain
   Only cells 1 and 2 follow ``vctrl``. Cell 3's Rf gate is tied to vdd in
   ``vga``, its code-31 state, so cell 3 stays at its top gain at every code.
   It keeps its Rf PMOS, held off at every code, so all three cells are the
   same drawn cell. The plan drives all six Rf gates from one ``vctrl``, and
   the specification's requirement 1 gives each cell a triode PMOS feedback
   resistor for gain control. Cell 3 carries the largest swing, and it was
   the first stage to compress once its Rf PMOS conducted. The range now
   comes from the front's five steps and the string on cells 1 and 2 (see
   "Front end and offset range", where cell 1 alone on ``vctrl`` gave only
   28.7 dB).

Output buffer's noise filter
   The plan puts the buffer's pole above 2.5 GHz. Each follower is now the
   amplifier of a unity-gain Sallen-Key low-pass with its pole pair near
   1 GHz, which keeps the output noise integrated to 10 GHz under 120 uV at
   the fast, hot crossings where the saturated bias core speeds the cells up.
   It costs the band at ss_hot about 16 MHz (see "Noise filter in the output
   buffer").

Plain-neutralization comparison
-------------------------------

``gain_cell_plain`` is the gain cell without the followers and their sinks,
with a MIM from each input gate to the opposite X node (``inp`` to ``xb`` and
``inn`` to ``xa``). Its Cc follows ``cc_scale`` in the same way as the mended
cell's. It serves only the ``neutral`` bench, which runs two chains side by
side, each with its own 100 Ohm sources, bias current and 0.5 pF load:
``vga_schematic`` (three ``gain_cell_schematic``) and a ``vga_core`` with three
``gain_cell_plain``. Both chains run at codes 31, 30, 15 and 0
with Cc scaled to 0.7, 1.0 and 1.3, and the log prints the first cell's Cc of
each chain at each scale. Peaking here is the largest gain above 100 MHz less
the gain at 100 MHz, worst over the four codes, so that the offset loop's bump
near 1 MHz does not count. A chain's spread is its largest less its smallest
peaking over the three scales.

We started from Cgd of a Gm1 device (10.7 fF) and meant to size the plain Cc at
tt and the top code for the mended chain's peaking. That sizing was done on the
cell as it stood before it was drawn (an 11.5 fF MIM across Rf and estimated wire
loads). At the top code neither chain peaked above 100 MHz, and the plain chain
stayed flat for any Cc from 0.25 to 133 fF. That sweep, and the one at code 0
below, were run by hand in ngspice at tt on a copy of the ``neutral`` deck with
the MIM's side as a parameter, and the copy was not kept. The top code therefore
leaves Cc free, and it stays at Cgd, which is the same MIM as the mended cell's
(w = l = 2.17, 10.76 fF at tt). Both chains peaked most at code 0. There the
plain chain peaked 0.62 dB at tt against the mended chain's 0.98 dB, and its
peaking was least near Cgd. It reached 0.98 dB only with about 35 fF, over three
times Cgd, on the over-neutralized side where the peaking climbs about 0.3 dB per
10 fF, so we did not take that value. The plain cell has followed every later
change of the mended cell's sizes.

.. list-table:: Peaking above 100 MHz, worst of codes 31, 30, 15 and 0 (dB)
   :header-rows: 1

   * - Corner
     - Mended at Cc 0.7 / 1.0 / 1.3
     - Mended spread
     - Plain at Cc 0.7 / 1.0 / 1.3
     - Plain spread
   * - ff_hot
     - 1.097 / 1.160 / 1.216
     - 0.119
     - 0.768 / 0.741 / 0.724
     - 0.044
   * - ss_cold
     - 0.840 / 0.905 / 0.960
     - 0.120
     - 0.544 / 0.548 / 0.569
     - 0.025

The figures are from the last ``signoff run signoff/vga.toml``, at the rows'
two corners. Codes 30 and 31 do not peak in either chain at any scale, so code 0
sets every figure. Both chains use the cells' schematics, since Cc must scale.

The plain cell is the less sensitive to Cc. To first order the mended Cc enters
a cell's input capacitance times \|Av Asf\| - 1 (about 1.4 at tt) and with a
negative sign, the plain one times 1 - Ad (about 0.6). The plain Cc also sits
near the value of least peaking. In exchange the mended chain has the wider
band. At the top code and nominal Cc its upper edge is 1010 and 807 MHz at
ff_hot and ss_cold, against 922 and 711 MHz for the plain chain, from the same
run's tables.

Neutralization sized for band
-----------------------------

Cc was first sized by the formula Cc = Cgd(1+\|Ad\|)/(\|Av Asf\|-1) at the top
code, which gave Cgd itself (10.7 fF). That cancels only the Miller part of Cgd,
while the input capacitance of a cell is mostly its bootstrapped Cgs and its
wiring, so the chain's top-code band rose by only 5.1% over Cc removed (781 to
821 MHz at tt, ``ac_cc`` with Cc scaled to 0.05 and 1, schematic, before the
change). Scaling Cc on the schematic at tt gave 870 MHz at twice and 920 MHz at
three times, but the peaking of codes 0 to 4 rose with it, from 0.93 dB with no Cc
to 1.08, 1.26 and 1.46 dB, on its way past the specification's 1.5 dB.

Two things made the low codes peak. In cells 1 and 2 the gain below code 16 is
too low for the follower to cancel anything (\|Av Asf\| < 1), so Cc only loads
the stage before. Cell 3 always runs at its top gain, and its Cc cancels part of
cell 2's load, which lets cell 2's wide low-code loop peak. We found the second by
removing each cell's Cc in turn at code 0 (tt, on a copy of the ``ac_cc`` deck
run by hand, not kept): without the first two cells' Cc the peaking stayed at
1.39 dB, and without cell 3's too it fell to 0.93 dB. Cc is therefore switched
out below code 16 in every cell, by an NMOS lvt switch in series between the
follower and Cc whose gate is the code's top bit (port ``ccen``). Above code 16
the full Cc is in.

The switch's width was swept at ss_cold with ``neutral_band``: W=4 bought 17.6%,
W=8 19.0% and W=16 17.3%, the narrow one losing to its resistance and the wide
one to its junctions on the follower output. W=8 was kept. A 4.6 um MIM in place
of 4.3 um (``--at cc_scale=1.14``) raised the figure at ss_cold only from 19.0 to
19.2% and at ss_hot_rlow from 18.7 to 20.0%, so the 4.3 um MIM (39.6 fF at tt,
3.7 times Cgd) was kept.

.. list-table:: Top-code band with Cc as built and removed, schematic, ``neutral_band`` at commit 73d9227
   :header-rows: 1

   * - Corner
     - Cc (fF)
     - Band with Cc (MHz)
     - Band without (MHz)
     - Bought
     - 3 fF more
   * - tt
     - 39.6
     - 953.9
     - 780.6
     - 22.2%
     - +1.1%
   * - ss_hot
     - 46.1
     - 764.7
     - 633.7
     - 20.7%
     - +0.8%
   * - ff_cold
     - 33.8
     - 1141.5
     - 938.8
     - 21.6%
     - +1.6%
   * - ss_cold
     - 46.1
     - 815.5
     - 685.0
     - 19.0%
     - +0.7%
   * - ff_hot
     - 33.8
     - 1026.5
     - 847.2
     - 21.2%
     - +1.7%
   * - ss_hot_rlow
     - 33.8
     - 931.9
     - 785.4
     - 18.7%
     - +1.5%
   * - ff_cold_rhigh
     - 46.1
     - 856.0
     - 696.5
     - 22.9%
     - +1.0%

The plain chain, whose Cc stays at Cgd, loses 0.8 to 1.3% of band with its Cc in,
so its neutralization buys nothing at the top code. With the switch, the worst
low-code peaking no longer moves with Cc (0.93 dB at tt and 1.25 dB at ss_cold, at
Cc scaled 0.7, 1.0 and 1.3), and the scaled rows' worst is 1.26 dB at ss_cold
(``ac_cc``, same commit), against 1.51 dB before.

Failures met on the first cut
-----------------------------

Output compression at the top code
   Cause: the cell output swung up until the CMFB PMOS sources had 0.1 V left,
   so both halves of the third cell limited at about 0.24 V each.
   Fix: 0.5 V load drop, wider PMOS sources (W=48, L=0.35) and a 1.75 mA Gm2
   tail. The output 1 dB point went from 0.58 to 0.65 Vppd at tt.
   At ff_cold (0.32 Vppd) and ss_cold (0.48 Vppd) it stayed short. The cause
   and the fix that closed it are under "Compression at the cold corners"
   below.

Gain spread over corners
   Cause: the gain devices ran at a higher current density than the bias core's
   device, so gm R fell at the fast corners.
   Fix: wider Gm1 and Gm2. The cell gain at 100 MHz is 9.1 dB at tt and
   7.5 dB at ff_hot.

Gain near zero at code 0
   Cause: the Cherry-Hooper gain goes as gm2 - Gf, so a strong Rf PMOS drives
   the code-0 gain through zero and back up with the opposite sign. With ideal
   bias currents an Rf PMOS of W=30 put the chain at -45 dB at code 0, close to
   that point.
   Fix: W=20. The chain's range is then 33 to 68 dB over the corners, and the
   largest range (ff_cold) is the one nearest the crossing. The ``monotonic``
   row would show a sign change as a negative step.

X against the output at code 0
   Cause: at code 0 the chain gain to the sense point is about 0.03, so the
   OTA's systematic offset of 3.5 mV at ff_hot asked the correction pair for
   over 100 mV at the input stage and drove it to the end of its range. Cell 1
   then saw tens of millivolts of DC input, 21 mV appeared between X and the
   output, and the Rf PMOS carried DC current.
   Fix: the correction pair's reference is a copy of the OTA's mirror diode at
   the same current, so the integrator rests where the mirror node sits and the
   OTA has no systematic offset. The common mode across the Rf PMOS is now
   1.2 to 5.5 mV over the corners. A random OTA offset is still divided by the
   code-0 chain gain, which is why the sequencer must idle at code 31.

Buffer headroom at the fast, hot, low-supply crossing
   Cause: at ff, 125 C and 1.62 V the cells' common mode falls to 1.08 V, and
   the follower output sat at 0.29 V on a sink whose saturation voltage was
   about 0.25 V.
   Fix: followers of W=120 and sinks of W=240 from a W=4 diode, which lift the
   output to 0.36 V and lower the sink's saturation voltage. The cells' tail
   mirrors were doubled in the same way.

CMFB loop gain below one at code 0
   Cause: the DDA had short channels and a gain of about five, and at code 0
   the Rf PMOS ties X to the output, so the DDA sees only a fraction of the
   output's common-mode error. The loop gain fell to 0.8 at ff_hot.
   Fix: DDA pair and load at L=1, with the load diode sized near the current
   density of the PMOS sources so that its output rests inside its range at
   every corner. The worst CMFB phase margin is 73 degrees (ss_cold), and the
   smallest saturation margin of a DDA device 80 mV (ff_hot).

Peaking at the slow corners
   Cause: Cc was first sized at tt (15 fF). At ss_hot and ss_cold the cell gain,
   and with it \|Av Asf\|, is highest, and the cell over-neutralized to 1.66 dB of
   peaking.
   Fix: Cc of 12 fF, which gives 1.13 dB at worst (ss_hot) and 1.71 dB with Cc
   scaled to 1.3 at ss_cold. The bandwidth stays above 3 GHz.

Bias core tracking at ff_cold
   Cause: in this kit the gm/I of an L=0.15 nfet at ff_cold depends on the finger
   width. A bias core built from a 1.2 um finger ran 30% high at ff_cold, and
   one without a cascode on its resistor side 24% high, through its supply
   dependence.
   Fix: a core device of one 7 um finger like the gain devices, with a cascode
   held by the ``ibias`` diode. In the block's own runs gm R of a Gm1 device
   stays within -4.7 to +5.3% of tt over the five corners. It still falls 12%
   at ff, 125 C and 1.62 V, since the core's outputs move about 19% per volt
   of supply.

DAC settling
   Cause: in the block's own runs, with six gain cells on ``vctrl`` (twice the
   chain's load), the tree's switches and the string's tap resistance gave a
   time constant of 1.9 ns at mid codes at tt and 2.2 ns at ff_hot, against the
   plan's 2 ns. A step from code 0 to 30 also draws about 0.3 pC through the
   replica, so ``vcmb`` dips 150 mV and recovers with the buffer in 3 to 4 ns.
   Fix so far: lvt switches, wider upper tree levels and a 37.5 uA buffer tail.
   Wider switches or more string current each gained under 10%. The
   ``codestep`` bench now measures the settling in the chain (row
   ``dac_settling``, 0.12% of the step 10 ns after it at worst).

Gain under mismatch
   The top gain of 30 mismatch samples at tt spreads from 33.0 to 41.5 dB. In
   the worst sample every cell's common mode sat about 100 mV above nominal,
   which points at a reference current some 20% low. The bias core's resistor
   carries only 75 mV, so a few millivolts of threshold mismatch between its
   two devices moves every current in the chain. The row ``gain_mismatch``
   holds with 5 dB of margin. The strong-inversion core with 0.21 to 0.36 V
   across its resistor (see "Gain tracking at ff_cold" below) brought the
   spread to 37.3 to 38.3 dB.

Failures met while closing the corners
--------------------------------------

Compression at the cold corners
   Cause: a block run of the third cell between its real neighbours at ff_cold
   (``block_cell3``) showed its Gm1 pair limiting first. At 232 mVppd into the
   cell Gm1 swung 72% of its rest current and Gm2 58%, while the CMFB sources
   swung 25% and the followers under 5%. The rest currents at ff_cold were 28%
   under tt.
   Fix: the degenerated Gm1 above. The output 1 dB point is 1.01 to 1.66 Vppd
   over the corners, and 0.55 to 0.63 Vppd at code 30.

Gain tracking at ff_cold
   Cause: the first cut's core ran in weak or moderate inversion with 43 to
   115 mV across its resistor. Its gm/I (16 to 21 per volt) was far from the
   gain devices' (8 to 16 per volt), so the currents fell about 33% at -40 C,
   and the short-channel output resistances took another 2.2 dB a cell.
   Fix: the strong-inversion core and the degenerated cells. The top gain is
   33.1 to 38.1 dB over the corners and crossings, and 37.3 to 38.3 dB over 30
   samples at tt.

Tails and sinks at the slow, hot, low-resistance crossing
   Cause: the constant-gm currents rise where the resistors are low, and the
   vcm replica's sink (-53 mV), the CMFB amplifiers' tails (-12 mV) and the
   offset loop's correction tails (-46 mV) left saturation there.
   Fix: wider reference diodes (W=8 in the cells, W=4 in the input stage), lvt
   followers, a vcm replica built as a scaled Gm1 half circuit, and correction
   tails four times wider. The smallest margin of every tail, sink and source
   is 67 mV (ss_cold).

Offset loop bump
   Cause: the OTA's W=20 L=10 mirror put a pole near 1.1 MHz, and the L=10 pair
   lagged too. Together they cost about 28 degrees near 2 MHz.
   Fix: a W=6 L=3 mirror and an L=5 pair. Twice the OTA current and twice the
   integrator hold the output offset near 10 mV at worst over 30 samples.

Start-up row blind to a chain that never starts
   Cause: a still record passed the settling test.
   Fix: the landing check against the operating point of the same deck.

Servo amplifier at a rail
   Cause: with a pfet_01v8 load (about 1.05 V of threshold at long L) the
   pair went into triode and the servo pulled ``vlow`` to 0.06 V.
   Fix: an lvt load and a second stage.

Range of the vlow driver
   Cause: a plain flipped-voltage follower cannot serve ``vlow`` over 0.2 to
   1.0 V, because the sink's gate voltage caps its input device's drain.
   Fix: the follower folded through a PMOS cascode into a 1:10 mirror.

Servo error at the fast, cold, high-resistance crossing
   Cause: the compared drop is smallest there (25 mV in an early sizing), and
   the first servo amplifier and sinks gave 1.24% of error per sigma.
   Fix: an 800 um^2 input pair and sinks at L=6. The error is 0.67% sigma over
   30 samples (row ``servo_error``).

Code-15 settling
   Cause: a 3.9 kOhm string with three times today's gate load on ``vctrl``
   left the 31 to 15 step 0.57 dB off 10 ns later (a time constant near 2 ns).
   Fix: wider upper tree levels, and for a while two strings in parallel. With
   today's W=16 Rf devices one string settles to 0.12% at worst.

Code 30 too low
   Cause: with wider Rf devices the replica voltage let them conduct, so the
   top step was 2.3 dB and the code-30 compression point 0.34 Vppd.
   Fix: the replica's gate taps the string one segment down, and the replica
   is 40 Rf devices wide. Code 30 then compressed at 0.55 Vppd or more (0.69 Vppd or more
   in the CI run of 8c7cc82).

Phase margin of the vcm buffer
   Cause: the larger replica and input pair brought the buffer down to 44
   degrees.
   Fix: a 0.4 pF compensation capacitor with a 9 kOhm zero resistor. The
   margin is 78 degrees at worst.

Peaking at the middle codes
   Cause: the servo was first sized with W=60 Rf devices for the first cut's
   cell. In the degenerated cell their gate capacitance at X and at the output
   peaked the chain by up to 5.8 dB near 2 GHz at codes 15 to 22.
   Fix: W=16 Rf devices and a code-0 target of one unit conductance. Peaking is
   1.11 dB at worst over every code and corner. At a target of 1.2 units,
   W=13.6 peaked 0.91 dB but left ``vlow`` at 99 mV at ``ss_hot_rlow``, and W=18
   peaked 1.34 dB.

Headroom of the vlow driver's sink
   Cause: with W=15 Rf devices ``vlow`` sat at 134 mV at ``ss_hot_rlow``, and
   the sink that takes the string current (W=40) was 2 mV out of saturation.
   A wider sink cost the driver's phase margin (22 degrees at ff_cold_rhigh
   with W=80).
   Fix: one string instead of two, which halves its current now that the six
   Rf gates load ``vctrl`` four times less, and W=16 Rf devices, which lift
   ``vlow`` to 170 mV. The margin is 57 mV and the driver's phase margin 51
   degrees at worst.

First stage of the vcm buffer at ff_hot
   Cause: with half the string current the buffer's output device (W=64) needed
   less gate drive, which left the first stage's load 45 mV at ff_hot.
   Fix: a W=40 output device.

Code-0 step
   Cause: the Rf inversion charge on a step to code 0 dips the cells' common
   mode, which the CMFB recovers in a few nanoseconds.
   Fix: none needed. The pulse 10 ns after a step reads 0.17 dB from the held
   code's gain at ss_cold, against 0.5 dB.

Failures met in the drawn cell
------------------------------

The drawn cell is judged by ``signoff run signoff/gain_cell.toml`` (DRC, LVS and
its own row ``cell_band``), and the chain's benches run its extracted netlist in
all three places. Magic writes each finger as a device of its own, 207 in the
cell, and a pulse run at tt took 165 s on that netlist against 40 s merged,
both beside other runs. ``make layout`` therefore merges the parallel fingers of the
netlist that ``signoff extract`` writes into one device each with nf fingers
(``layout/merge_fingers.py``), and ``signoff/vga.toml`` names that netlist as
the cell's ``extracted``. signoff holds it to the schematic in LVS and to Magic's
capacitance. On a pulse at tt the two netlists gave 37.693 and 37.692 dB.

``stability`` stays on the cell's schematic in CI, because its saturation
margins read the cells' devices by name. Its loops were run once on the drawn
cell, on a copy of the deck without those margins (not kept), at tt, ff_cold,
ss_cold and ff_cold_rhigh: the worst CMFB phase margin is 61.7 deg at
ff_cold_rhigh, against 63.8 deg on the schematic, and the offset loop's 88.9 deg.

Mirror ratios of the first drawing
   Cause: the first drawing put the large tails in 16 um fingers and the diode
   ``XMB`` in 4 um fingers, against 8 um for all of them in the schematic. LVS
   passed, since the widths add up, but the narrow diode needed more gate
   voltage for its 25 uA and every tail ran about 11% high. The cell's common
   mode fell 48 mV, the Rf PMOS at code 0 lost overdrive against the servo's
   replica, the code-0 gain rose from 2.2 to 6.5 dB at tt, and the range fell
   to 28.5 dB at ss_cold.
   Fix: every tail and sink in 8 um fingers like the diode, over two rows. The
   DDA pairs are drawn in 2 um fingers, so their schematic devices now say
   nf=2. The range is 34.8 to 35.9 dB extracted.

Band and peaking with the drawn node capacitances
   Cause: the extraction gives the loop's nodes far more capacitance than the
   schematic's estimated wires (3 fF at X, 6 fF at the output). The cell's
   wiring is 699 fF in all (``gain_cell.wiring_fF``). The feedback nodes carry
   57 fF on ``xa``, 69 fF on ``outn`` and 8 fF from ``outn`` to ``xa``, which
   lies across Rf like the MIM. About 3.5 fF of the last is the Rf devices' own
   source and drain strips, most of the rest sits in the large devices' strips
   and in the tracks and spines that join them. With the schematic's 11.5 fF
   MIM the upper edge fell from 687 to 558 MHz at ss_hot, under the 600 MHz
   stretch row, while the peaking rose from 1.11 to 1.18 dB at ff_cold.
   Three layout changes were tried on a copy of the script and extracted with
   Magic: tracks and spines at their least widths (0.26 and 0.34 um) took 2%
   off the feedback nodes, a gap of 0.2 um in place of 0.08 um between each
   contact strip and its gates took 2%, and 0.5 um in place of 0.2 um between
   tracks took nothing, so little of it lies between neighbours on one layer.
   None was kept.
   The MIM is the knob. Each step below is a run of ``ac`` at ss_hot and
   ff_cold (and for 2.0 um at every corner) on the extracted cell:

   .. list-table::
      :header-rows: 1

      * - MIM side
        - Upper edge at ss_hot
        - Peaking at ff_cold
      * - 2.25 um (11.5 fF)
        - 558 MHz
        - 1.18 dB
      * - 2.0 um (9.2 fF)
        - 593 MHz
        - 1.36 dB
      * - 1.8 um
        - 621 MHz
        - 1.51 dB
      * - 1.6 um
        - 637 MHz
        - 1.58 dB
      * - 1.2 um
        - 684 MHz
        - 1.79 dB

   The peaking that rises is that of the low codes, where Rf is small and the
   MIM's zero lies far out, so the smaller MIM buys band at the top code only
   by damping the low codes less. Fix: the MIM at 2.0 um, which keeps the
   binding peaking row with 0.14 dB to spare and gives back 35 MHz of band.
   The 600 MHz stretch row stays missed at ss_hot by the extracted cell (590 MHz
   in the last ``signoff run``) and is on the pending list with that figure.

Scaled Cc in LVS
   Cause: the schematic scaled Cc with the kit's widening parameter, which LVS
   cannot evaluate.
   Fix: ``gain_cell`` takes ``cc_scale`` and ``widening`` as its own parameters,
   1 and 0 by default, so the schematic draws 2.17 um for LVS. The wrapper
   ``gain_cell_schematic``, which the scaled-Cc rows, ``neutral`` and
   ``stability`` use, passes the corner's ``cc_scale`` and the kit's widening
   to a local copy of the schematic, and their logs print the first cell's Cc.

Contacts of the first drawing
   Cause: the first drawing spaced the metal-1 contacts of each source and drain
   strip at their own 0.36 um pitch across the whole finger, while the local
   interconnect under them followed the 0.34 um pitch of the diffusion
   contacts, so the end contacts of the tall fingers stood outside it (84 of
   ct.4 in KLayout's deck). Twelve ct.2 spacing errors at the same strips went
   with the same fix.
   Fix: the metal-1 contacts are placed within the local interconnect strip.

Latch-up distance
   Cause: taps at the ends of rows 50 um long left diffusions up to 25 um from
   a tap, which Magic's rules refuse beyond 15 um.
   Fix: a tap stripe along the top and the bottom of every row of transistors.

Failures met in the redrawn blocks
----------------------------------

The gain cell was redrawn by the plan's layout rules, and the input stage and the
output buffer were drawn, each by its own script over ``layout/devices.py``.
The figures below are from ``signoff sim`` runs on the extracted netlists at the
commits named, and from ``signoff run`` of each block's configuration.

Loop nodes spread over the cell
   Cause: the first drawing put the nodes of each feedback loop in five of seven
   rows (57 fF on ``xa``, 69 fF on ``outn``). Fix: five rows, with the Gm1 half,
   Gm2 half, follower and DDA pair of each side in one core row, drawn upside
   down so that its strips meet the resistors' tops, and the loop nodes' tracks in
   the two channels beside it. ``xa`` fell to 46.9 fF. ``outn`` stayed near 70 fF,
   most of it in the Gm2 and PMOS-source strips themselves.

Interleaved pairs crossing the axis
   Cause: Gm2 and the PMOS sources drawn ABBA ran each side's track across the
   axis beside its partner's, and the outputs differed by 12.7%. Fix: the two
   halves of each of these pairs side by side on one shared diffusion, mirrored,
   so that each pair matches by symmetry and not by centroid.

Output coupling across Rf
   Cause: Cf's output spine on the far side of Gm1 ran the output tracks over the
   Gm1 gates, and outn-xa reached 13.6 fF (521.8 MHz at ss_hot). Fix: the spine
   beside the Gm2 half, X's track nearest the row where the output's track would
   cross X's gate stubs, and room between each half's X and output tracks: 10.8 fF.

Strips over the current limit
   Cause: the Gm2 and PMOS-source strips carried 0.30 to 0.315 mA in 0.23 um of
   met1, 1.30 to 1.37 mA/um against 1.036 at 125 C. Sizing every net's straps for
   its largest current then loaded ``outn`` with 94 fF. Fix: 0.32 and 0.34 um
   strips, and the loop nodes' tracks exempted from the net-wide sizing (their
   spines and via arrays still carry the whole branch). ``make current-density``
   passes with 0 of 49 strap layers over the limit.

Shorted dummies in the extraction
   Cause: dummies with both strips on the end strip's net were each given their
   node's whole diffusion by the extraction, on top of the other devices' shares:
   22 um2 more on ``outn``, 147 um2 more on ``t2``, 76 um2 on the input stage's
   ``sa``. Fix: every dummy is an off device, its drain on the end strip's net and
   its gate and outer strip on the rail (the ``outer`` option of the island). The
   chain's band at ss_hot rose from 582.7 to 599.0 MHz (``ac`` at commit e70cafa,
   and on the same cell with its dummies moved to the rail, Cf at 2.0 um).

Cf after the redraw
   With the dummies on the rail and Cc switched out below code 16, the low codes
   had room to peak, and the Cf MIM went from 2.0 to 1.8 um: 617.6 MHz at ss_hot
   and 1.01 dB worst peaking (ss_cold), against 599.0 MHz and 0.89 dB at 2.0 um
   (``ac`` at every corner, commit 45b5484). At 1.6 um, on the cell with shorted
   dummies, ss_cold peaked 1.18 dB.

Drawn gates in the buffer's filter
   Cause: the filter's grounded capacitor is each follower's gate, and the gate
   wiring (17 to 19 fF) took the buffer from 959 to 798 MHz at ss_hot and the
   chain from 581 to 522 MHz. Fix: one vss shield between the gate tracks instead
   of three, and the filter resistors from l=3.2 to l=2.2 (797, 857, 891, 927 and
   966 MHz at ss_hot for l=3.2, 2.8, 2.6, 2.4 and 2.2 on the extraction).

Output noise on the drawn chain
   Cause: with the wider band of the redrawn cell and the larger Cc, and the filter
   at l=2.2, the chain's integrated output noise at ff_hot and 1.62 V reached
   122.6 uV against the row's 120 (``noise``, commit f0606f7). Fix: the filter
   resistors at l=2.8, 119.3 uV (121.0 at l=2.5). It costs the band at ss_hot 609.4
   and 596.3 MHz at l=2.2 and 2.5 against 583.9 MHz at 2.8, so the 600 MHz stretch
   edge is missed there again.

Degeneration bypassed in the drawn input stage
   Cause: the drawn sources ``sa`` and ``sb`` carried about 150 fF against the
   schematic's 4 fF estimate, most of it in the tails' drains, the pair's source
   strips, the widest switch and the shorted dummies. Above a few hundred MHz it
   shorts the degeneration, and the chain's peaking rose from 0.91 to 4.75 dB at
   tt (codes 0 to 7). See "Input stage on its extraction" for the fix.

Input stage on its extraction
-----------------------------

With the first drawing of the input stage in the chain, the peaking of codes 0 to 7
rose to 4.1 to 4.7 dB (``ac`` at tt, 4.75 dB worst). Every node of the ladder
carries capacitance that bypasses the ladder beyond it, and the drawn sources carried
about 150 fF. The ``front`` bench gives the stage's top-code band and, at code 0, its
gain at 1 GHz over its gain at 100 MHz (the rise; 3.30 dB on the schematic). The
chain runs below used the redrawn gain cell of the time and the schematics of the
other blocks.

.. list-table:: Attempts on the drawn input stage (tt)
   :header-rows: 1

   * - Change
     - Stage band (MHz)
     - Rise at code 0 (dB)
     - Chain peaking (dB)
   * - first drawing
     - 2481
     - 7.43
     - 4.75
   * - dummies off on the rail
     - 2759
     - 6.17
     - 3.26
   * - ``sa``, ``sb`` tracks next to their rows, pair strips at the width their
       current needs
     - 2781
     - 5.86
     - 3.00
   * - tails at L=0.25 and half the width (same W/L)
     - 2795
     - 4.17
     - 1.71
   * - widest switch at half its width
     - 2794
     - 3.59
     - 1.33 (1.51 at ss_cold)
   * - with a pole switched across the outputs below code 8
     - 2660
     - 2.11
     - 0.70
   * - widest switch back at W=80, the pole's MIMs at 11 um (kept)
     - 2659
     - 2.32
     - 0.85

The half-width switch was undone because ``front_step_mismatch`` failed with it: the
step at code 24 fell to -0.02 dB at tt and -0.46 dB at ss_cold in 3 of 60 samples. The
pole is two 11 um MIMs joined across the outputs by an lvt switch (W=2) that the
decode's ``sw4n`` closes below code 8, where every degeneration switch is open. With
the switch open about 7 fF stays on each output, which costs about 5% of the stage's
band. The shorter tails have a lower output resistance and a 4% lower mirror current,
and the range fell by about 0.8 dB at tt (32.92 to 32.09 dB). Their saturation margin
is 0.27 V at tt, 0.19 V at ss_hot and 0.11 V at ss_hot_rlow.

The stage's own band stays under the budget's 3 GHz at five corners (2155 MHz at
ss_hot, ``front_band``). The outputs carry about 86 fF of wiring, and removing it on a
copy of the tt netlist gave 3788 MHz, so the fix is a floorplan that takes the loads'
channel away, for example the auxiliary pair in the pair's row.

Aims that no row judges
-----------------------

These are the plan's budgets, not rows, and nothing judges them in CI.

Stage gains over the corners
   The plan budgets each stage within 1 dB of its tt gain. The first cut met it
   in the cells and the buffer, and missed it in the undegenerated input stage
   (1.9 dB down at ff_hot with 1.62 V). The input stage is now degenerated and
   switched with the code, and the stage gains have not been tabulated over the
   corners again on the present front end.

Code-0 gain within 3 dB of tt
   The code-0 gain of the whole chain is 2.16 dB at tt and 0.92 to 2.83 dB at
   the six other corners (``model``, the chain's AC at 100 MHz, runs on the
   netlist of the model's pulse comparison), so the aim holds. Under mismatch at ss_cold the code-0 gain of one sample lay 3.8 dB
   above its nominal value (row ``gain_range_mismatch``, pending).

Correction range of the offset loop
   The plan asks for plus or minus 60 mV at the input stage output. The row
   ``offset_range`` holds plus and minus 20 mV of DC offset at the input at the
   first code of each front state and at code 0, at every corner (worst gain
   change 0.15 dB at ss_cold, worst output offset 9.8 mV at ss_hot_rlow). A
   sweep to the loop's own limit has not been run on the present front end.

Sequencer and model
-------------------

Idle code
   The sequencer's idle and reset code is 31. At a low idle code the offset
   loop holds the OTA's offset divided by a small chain gain at the input
   stage, and a ramp to the top code then amplifies that stored error faster
   than the loop can remove it. The ``sequencer`` bench also runs with 3 mV of
   offset at the OTA input, and the baseline moved at most 2.8 mV at any step
   over the corners.

Code at the operating point
   ``d_cosim`` holds every output at zero during the operating point, before
   the Verilog has run, so a chain wired straight to it solved its operating
   point at code 0, which is the hazard above. The co-simulation wrapper
   presents the code inverted and a kit inverter restores it, so the zeros read
   as code 31.

Time step of the co-simulated run
   A 5 ps step limit stopped with "timestep too small" at 276 ns, in the body
   node of the DAC's ``xmf`` lvt device, at the step from code 15 to 19. The
   bench runs at 40 ps, where the pulse gains agree with 20 ps and 10 ps runs
   within 0.01 dB at tt. A 5 ps run was not compared.

Bit skew at a code step
   The five code bits pass buffers whose rising and falling delays differ, so
   the DAC sees an intermediate code for a fraction of a nanosecond at some
   steps (at tt, 7 to 11 and 15 to 19 pass through code 3 and 23 to 27 through
   code 19, each for under 40 ps, one step of the run). The pulses that followed 18 ns
   later read within 0.29 dB of the AC gain, so we left the bits unaligned.

Model on the new front end
   The ``model`` bench stopped once the front end changed, because its block
   decks still instantiated ``input_stage`` and ``offset_loop`` with their old
   ports. The decks now wire the blocks as ``vga_core`` does. The DC code
   levels b2 to b4 switch every input stage, the offset loop's ``int`` and
   ``ref`` drive the auxiliary pair, and each third cell has its Rf gate on
   vdd. In the front's bench the loop's sense is held, so its integrator has no
   DC feedback and would rest at the OTA's own balance. Both auxiliary gates
   sit on ``ref`` there instead, which is where the settled loop leaves them
   without mismatch.

   The DAC's sawtooth map then broke the model's cell table, which
   interpolated the cells' gains between the levels of neighbouring codes and
   refused a level that did not rise with the code. At tt code 23 sits at
   0.895 V and code 24 at 0.828 V, and codes 7, 11, 15, 19 and 23 share one
   tap. The cells' gains are now tabled against the level over all codes
   sorted by level, and the table's move away from the code's own level is
   added to the code's own gains, so a settled code keeps exactly its gain.

   The back's stepped sine in ``blocks_tran`` shared its first cell's input
   nodes with the 100 Ohm rest source of the input stage behind the back's
   offset loop. The two sources divided the drive and pulled the first cell's
   input common mode from vcm (1.36 V) towards 1.1 V. That input stage now has
   input nodes of its own.

Model's 1 dB point at code 0 on the new front
   With the front's degeneration the chain at code 0 compresses at 0.708 Vppd
   at tt, and the model at 0.928 Vppd, 2.35 dB high (``model`` bench, tt,
   extracted cell). It is 2.33 dB high at ss_cold and 2.63 dB at
   ff_cold_rhigh, so ``model_p1db_code0`` is missed at all three corners run.
   Code 31 and every gain row hold.

   At the chain's 1 dB swing at tt the front block is 0.13 dB below its first
   segment at its output (0.21 Vppd) and the back block about 0.63 dB below
   its first, 0.76 dB together. A stepped sine on the chain at tt, read at
   each stage's output (run by hand in ngspice and not kept), gives the same
   split at 0.64 Vppd: the input stage up 0.04 dB and cells 1, 2 and 3 down
   0.30, 0.44 and 0.14 dB. So the block runs agree with the chain. Their
   first segment (0.12 Vppd at the first cell) is itself about 0.12 dB
   compressed, though, and every stage loses gain nearly in proportion to
   its amplitude, where a tanh loses it with the square. Two tanh limits fitted
   to the chain's own stage drops still left the model 0.55 to 1.80 dB high,
   depending on the segments used.
   The front block's gain also recovers between 0.50 and 0.86 Vppd at its
   output (from 0.47 to 0.18 dB down) before it collapses. A tanh cannot
   follow that, and the least-squares fit put the front's limit at 1.12 V.

   We refitted the tt and ss_cold block runs offline with the bench's own
   fit code and computed the model's 1 dB swing from a sine through the two
   tanh stages (this reproduces the bench's 0.928 Vppd at tt). These refits
   were not run in the bench.

   1. The fit as it stands: 2.35 dB (tt) and 2.33 dB (ss_cold) high.
   2. Only the segments before the front's gain first rises: 1.83 and
      2.31 dB high.
   3. As 2, and only the segments 0.05 to 1 dB down: 1.17 and 1.24 dB high.

   None meets the row, so the fit was left as it was. The next thing to try
   is a smaller first segment, with more segments to keep the top code's
   range, and each limit set so that its tanh gives the block's own drop at
   the model's 1 dB swing, found by iteration.

Model's output limit
   The model's one tanh limit was fitted to the 1 dB point of a block run at the top
   code and used at every code. At code 30 the chain compresses at 0.6 Vppd against
   1.4 Vppd at code 31, because the Rf PMOS then carries signal, so the model compressed
   too late below the top code. The model now has two limits, one at the first cell's
   output and one at the output, each fitted per code from block transients at codes 0,
   8, 15, 23, 30 and 31 and interpolated between them.

Model's 1 dB point at code 0 on the previous front
   With the limits, the model's 1 dB swing at code 0 still came out above the chain's,
   because both stages compress there and the chain compresses more at low levels than
   two tanh stages (tt, whole chain 0.132 Vppd).

   1. Each stage's limit from its own 1 dB point, the back driven by an ideal source
      through 100 ohm: model 0.152 Vppd, 1.26 dB high.
   2. Limits fitted by least squares to every segment 0.05 to 2 dB down, relative to a
      first segment that at code 0 was itself 0.2 dB compressed: 0.149 Vppd, 1.05 dB high.
   3. The back driven through a real first cell and read from that cell's output, so the
      second cell sees the chain's driver: 0.148 Vppd, 0.99 dB high, which meets the row
      at tt by 0.01 dB. Over the seven corners the model lies 0.56 to 1.18 dB high, and
      the row is missed at ff_cold_rhigh (0.123 against 0.107 Vppd).

   The rest of the difference was not found. Candidates are the offset loop and the
   CMFBs under large signals, which the block runs hold or leave out.

Noise of the model
   The noise density was the front's alone at the top code, used at every code. It is now
   taken at every code, and the back adds its share. The back's own first cell is part
   of the front already, so its output noise times the back's gain from there is taken
   off the back's output noise before the two are summed. At tt the density was
   2.50 nV/rtHz at code 31 and 6.68 nV/rtHz at code 0 on the cell-only gain
   control, and it is 3.38 and 49.6 nV/rtHz on the present front, whose
   degeneration sets the input noise at the low codes (``model`` at tt, the
   run that set the delay fit's band).

Model against the pulse bench in time
   The model's gain table and pole pair matched the chain at 100 MHz, but it
   took the pulse bench's 2 ns pulse through with 297 ps of delay at half
   height where the chain takes 674 ps (``model`` at tt, with the chain's own
   run of the pulse bench's drive). The pole pair carries only part of the
   chain's phase: every stage adds its own poles above the band, and together
   they act as a delay. Each code's row now holds that excess delay, fitted
   from the blocks' phase beyond the model's filters, and the model delays its
   input by it in whole steps. Fitted over 20 to 400 MHz, the delays at tt ran
   from 247 ps at code 0 to 357 ps at code 31, since the low codes' degenerated
   front is faster, and the model's half-height delay lay within 10 to 23 ps
   of the chain's at the seven corners. The output buffer's noise filter then
   added a pole pair near 1 GHz, and the model fell 35 ps short at tt. The fit
   now reaches 800 MHz, near the chain's band edge, and the model's delay lies
   within 3 to 19 ps of the chain's at the seven corners, with the plateau gain
   within 0.15 dB and the peak within 0.28 dB (``model``, runs of the commit
   that set the fit's band). Rows of our own hold the three figures and the
   pulse's polarity.

DAC load of the model's step
   The model's DAC time constant came from a step of the DAC in the block
   runs, where it drives the Rf gates of five cells (the front's two, the
   back's first two and the return's), against two in the chain. The step now
   runs on the front alone, whose two cells are the chain's load on ``vctrl``.
   The time constant fell from 1.10 to 0.80 ns at tt and from 2.21 to 1.73 ns
   at ss_cold (``model``, before and after on the same netlist).

Short shots
   The synchroniser's first flop sampled ``shot`` itself, so a shot that ended
   before the next rising edge was lost (8 of 12 phases at 2 ns). The shot now
   sets a capture flop through its asynchronous set, and the synchroniser's
   second flop clears it. The logic bench fires 2 ns shots at 16 phases, and
   with the old input put back by a fault it missed 10 of them.

Capture flop and the reset
   A capture flop with both an asynchronous set (the shot) and an asynchronous
   reset stopped the flow's synthesis, because the SystemVerilog front end of
   Yosys refuses a register with two asynchronous loads. The reset now clears
   the capture on the clock. This is safe because the synchroniser behind it is
   held in reset until two edges after ``rst_n`` rises, by which time the
   capture has been cleared on those edges.

Port delays and the clock tree
   The table inputs were timed against the ideal clock while the tree added
   about 1.1 ns at the slow corner, so hold repair padded the inputs with delay
   cells, and ``rst_n`` was timed as a synchronous input with no synchroniser
   behind it. The port delays now count from the registers' mean clock arrival
   after the tree is built, the flow repairs timing only after reading the SDC
   again on the tree, and ``rst_n`` passes a release synchroniser with a bounded
   path and no removal check from the port. The hold repair then inserted no
   buffer, and the code bits' window, which nothing bounded, is printed by the
   flow (0.65 ns at slow).

Counting the ramp's steps
   The default ramp's last step holds the idle code, so a ramp that dropped a
   step still showed eight code changes within 500 ns and ``sequencer_steps``
   could not fail. The co-simulation wrapper now writes code 30 to step 7, and
   ``steps`` counts the changes before the return to code 31.

Bias core
---------

The core is a strong-inversion beta multiplier. M1 is two units and M2 sixteen
units of W=4 L=1.5, and the PMOS mirror runs M1 at 27/8 of M2's current, so the
density ratio is 27. The resistor of thirteen load units carries 0.31 V at tt,
0.21 V at ss_cold and 0.51 V at ff_hot. M2's drain is held by four lvt cascode
units (W=20 L=0.5) whose gate ``vcasc`` comes from inside the core. A PMOS of
half a mirror unit (12.5 uA at tt) feeds an lvt diode at sixteen times the
cascode's current density, which stands on 34 load units. The resistor tracks
M2's source, and the diode's extra overdrive tracks M2's saturation voltage, so
``vcasc`` sits at 1.11 V at tt (0.97 V at ss_cold, 1.41 V at ff_hot) and M2 keeps
at least 104 mV of saturation margin at every corner. Nothing in the core hangs
on ``ibias`` any more, so the top gain moves by at most 0.17 dB for ``ibias`` at
80 and 120 uA, where the previous core moved it by 1.35 dB at ff_hot.

The mirror devices are W=40 L=1 (eight fingers), eight times the W/L of the
previous W=10 L=2. Its gate has to sit high enough for the cascode at the slow,
hot, low-supply crossing with low resistors, where the core runs at 42 uA and
the whole stack (mirror, cascode, M2 and resistor) must fit in 1.62 V.

Start-up. A fifth cascode unit beside the four, with the same gate and source,
drains into ``sense``, which a 0.5 uA source from ``ibias`` pulls up. While
M2's branch carries no current, ``sense`` stays near vdd, ``alive`` is held low
by a 3 uA sink, and the kick pulls 25 uA out of ``gate_p``. Once M2 conducts
more than about 2.5 uA, the sense unit pulls ``sense`` down to ``drain2``, the
inverter lifts ``alive`` and the kick lets go. The release therefore waits for
current in M2's branch itself. A release on ``gate_n`` would let go as soon as
the kick lifts ``gate_n``, even with the cascode still starved. Note that at
the operating point the sense unit carries exactly the 0.5 uA of its pull-up,
which comes out of the mirror's diode. That is 2% of M2's current and follows
``ibias``, and it is most of what is left of the ``ibias`` dependence.

The outputs keep 24.7 uA at tt against 24.6 uA before, their drains sit within
1.3 mV of where they were, and ``vcm`` sits 5 mV lower (1.357 V). Over the
corners the currents now follow the core, as the plan's budget says (about 0.6
of tt at ss_cold and 1.9 at ff_hot).
The block draws 0.77 mA at tt, as before, of which 0.33 mA
flows through its PMOS devices (the outputs included) and 0.43 mA through the
``vcm`` replica's resistor. That is over the plan's 0.5 mA because of the
replica, and the core itself draws about what the previous one did.

.. list-table:: Output current and core voltages (operating point of the chain, code 31)
   :header-rows: 1

   * - corner
     - output (uA)
     - previous core (uA)
     - source2 (V)
     - drain2 (V)
     - M2 margin (mV)
   * - tt
     - 24.7
     - 24.6
     - 0.31
     - 0.54
     - 156
   * - ss_cold
     - 14.4
     - 16.8
     - 0.21
     - 0.37
     - 104
   * - ff_hot
     - 46.4
     - 35.6
     - 0.51
     - 0.86
     - 235
   * - ss_hot_rlow
     - 41.8
     - 32.5
     - 0.48
     - 0.74
     - 141
   * - ff_hot at 1.62 V
     - 42.2
     - 33.0
     - 0.48
     - 0.76
     - 171

The M2 margins are ``stability.bias_m2_margin_mv`` (bench ``stability``, the
corner named, chain with the gain cell's schematic). The currents come from an
operating-point run of the same chain by hand in ngspice, which was not kept.

.. list-table:: Bias rows of our own
   :header-rows: 1

   * - row
     - bench
     - figure at each corner run
   * - ``bias_tolerance`` (at most 0.3 dB)
     - ``bias_tolerance``
     - tt 0.088, ss_cold 0.172, ff_hot 0.031, ss_hot 0.080, ff_cold 0.079,
       ss_hot_rlow 0.004, ff_cold_rhigh 0.137 dB
   * - ``bias_m2_margin`` (at least 100 mV)
     - ``stability``
     - 104 (ss_cold) to 235 mV (ff_hot) over the seven corners
   * - ``startup_slow_ramp`` (at most 10 us)
     - ``startup_slow``
     - ss_cold 0 us (settled before the 30 us ramp ends)

In the slow ramp at ss_cold the kick pulls ``gate_p`` down once vdd passes
about 0.7 V, 13 us into the ramp, and the chain then follows the supply. With
the kick held off (``XMSN`` gate on vdd, tried by hand and not kept as a fault)
the same bench fails, because the output is still drifting at the end of the
run. The locked ``startup`` row settles in 1.5 to 3.7 us at the seven corners.
Under mismatch (bench ``offset``, 30 samples each) the top gain spreads from
36.8 to 38.6 dB at tt and from 36.9 to 38.7 dB at ff_cold.

Failures met
~~~~~~~~~~~~

M2 in triode
   Cause: the cascode's gate sat on the ``ibias`` diode, which left M2 57 mV
   against a saturation voltage of 120 mV at tt. Every current then followed
   ``ibias``, and the top gain at ff_hot moved from 34.15 to 36.46 dB for 80
   to 120 uA.
   Fix: the lvt cascode on the core-fed diode above, and M2 in the
   saturation lists.

No room at the slow, hot, low-supply crossing
   Cause: the first core with an internal cascode kept the W=10 L=2 mirror and
   eight M2 units. At ss_hot_rlow the core ran at 42 uA, ``gate_p`` sat at
   0.61 V, and M2 (-105 mV), the cascode (-134 mV) and M1's mirror device
   (-39 mV) all left saturation.
   Fix: a mirror of eight times the W/L, and sixteen M2 units at a density
   ratio of 27, so that M2's saturation voltage falls while the resistor
   keeps at least 0.2 V at ss_cold.

Kick held on at the operating point
   Cause: once ``drain2`` rose to 0.77 V at ss_cold, the W=1 L=0.5 inverter
   PMOS had only 0.85 V of gate drive and lost to its 6 uA sink. ``alive``
   stayed low, the kick stayed on and the outputs ran at 49 uA.
   Fix: a W=4 inverter PMOS and an L=8 sink (3 uA).

Chain headroom at the hot, low-supply crossings (not fixed)
   Cause: the chain was tuned on the previous core, whose triode M2 held the
   currents at 1.3 times tt at ss_hot_rlow and at ff_hot with 1.62 V. The
   core now gives 1.7 times tt there, and the cells' Gm1 tails, the
   ``vcm`` replica's sink and the DAC lose headroom. Bench ``stability``:
   ``sat_margin`` is -25 mV at ss_hot_rlow on the schematic cell (``xc1`` tail ``xmt1``; 106 mV
   before) and 17 mV at ff_hot with 1.62 V (93.5 mV before),
   ``dac_sat_margin`` -52 mV (``xmk``; 57 mV before) and ``vlow_margin``
   75 mV (168 mV before) at ss_hot_rlow.
   A core of 32 M2 units, nearer moderate inversion, gave nearly the same
   ratio (1.6 times tt), because at least 0.2 V across the resistor at
   ss_cold keeps the core in strong inversion. The fix belongs to the cells
   and the DAC, which must take the plan's constant-gm currents at these
   crossings.

Front end and offset range
--------------------------

Below the top code the first cut took all its gain control in the cells, behind
the input stage's fixed gain, so the strong returns that low codes serve
compressed early. We measured where, with ``p1db_low`` on the chain (extracted
cell, 100 MHz stepped sine), reading each stage's swing at the chain's output
1 dB point and how far that stage's own gain had fallen there:

======  =======  ============  ============  ============  ============  ========
code    corner   input stage   cell 1        cell 2        cell 3        output
======  =======  ============  ============  ============  ============  ========
15      tt       0.15 / 0.01   0.19 / 0.25   0.24 / 0.32   0.29 / 0.42   0.25
15      ss_cold  0.10 / 0.01   0.13 / 0.23   0.18 / 0.32   0.23 / 0.44   0.20
0       tt       0.48 / 0.09   0.31 / 0.50   0.21 / 0.26   0.14 / 0.15   0.13
0       ss_cold  0.36 / 0.09   0.23 / 0.51   0.15 / 0.25   0.10 / 0.14   0.087
======  =======  ============  ============  ============  ============  ========

Each entry is the stage's output swing in Vppd and its own gain drop in dB.
Two things limit. At code 0 cell 1's Gm1 pair takes nearly 0.5 Vppd from the
input stage. At mid codes every cell compresses at its output by itself,
because the Rf PMOS sits near its threshold and the output swing modulates its
gate-source voltage. A design run of codes 28, 26, 24 and 21 at tt gave 0.60,
0.49, 0.42 and 0.34 Vppd. A few dB of string travel from the top costs the
whole margin.

The input stage therefore now takes most of the range. Each side has its own
tail (1.2 mA), and a symmetric ladder of res_high_po rungs sits between the two
sources. Five lvt switches short the ladder at its rungs. The outermost closed
switch sets the degeneration, so a thermometer decode of b2 to b4 (kit-free
transistor gates in the block) opens one more rung at codes 23, 19, 15, 11 and
7. No DC current flows in the ladder, so a switch moves no bias point. The
rungs were trimmed on the chain so that each front step is about 4.3 dB at tt
(4.28, 4.29, 4.25 and 4.54 dB, then 3.45 dB for the last). Gain comes out at the
front, so the input-referred linear range grows as the gain falls.

The DAC then replays each front step as a sawtooth. Codes 31 to 24 walk the
string down from vdd, and at each front switch the string steps back up by
the front step less one code step, so a tap feeds several leaves. The map was
picked on a table of chain gain against front state and tap at tt:

=========  ============  ==================
codes      front state   string taps
=========  ============  ==================
31 to 24   0             vdd, 29, 28, 27, 25, 24, 23, 22
23 to 20   1             26, 24, 23, 22
19 to 16   2             26, 25, 23, 22
15 to 12   3             26, 25, 23, 22
11 to 8    4             26, 25, 24, 23
7 to 0     5             26, 24, 23, 22, 21, 19, 18, 17
=========  ============  ==================

Only cells 1 and 2 now follow ``vctrl``. Cell 3 has its Rf gate on vdd, which
is its code-31 state, because it carries the largest swing and was the first to
compress once its Rf PMOS conducted. This departs from the plan's single
``vctrl`` for all six devices. With cell 3 fixed, each tap moves the gain by
about 0.8 dB at tt, so the code steps mix one-tap and two-tap moves.

The offset loop now corrects in front of the switch. An auxiliary pair inside
``input_stage`` at the input pair's current density (0.4 mA per side) drains
onto the same loads, and the two halves share the loads' 1.6 mA per side, so
cell 1's input common mode does not move with the code or the correction. Its
source ladder is twelve times the main one in every state (a fixed part plus
twelve times each rung, switched by the same nets), so the stored correction
scales with the front's gain. Its gates are ``int`` and ``ref`` of
``offset_loop``, which keeps the OTA and integrator. The correction pair and
its tails moved out. ``ref`` sits 0.5 V below vdd on a 125 kOhm resistor fed
by 4 uA from ``iota``, and it carries the same 13.6 pF to vdd as ``int``. Both
gates are thus fed from vdd with equal capacitance. The plan's replica diode was
not kept, since the auxiliary pair needs its gates near the input's common
mode, which a PMOS diode cannot give at ss_cold.

Results, all with ``signoff sim`` on the chain with the extracted cell
(``stability`` on the schematic cell, as always):

===========================  ============================  ================================================================
bench                        corners                       figure
===========================  ============================  ================================================================
``p1db_low``                 tt, ss_cold                   code 15: 0.76 and 0.62 Vppd
``p1db_low``                 tt, ss_cold                   code 0: 0.66 and 0.45 Vppd
``ac``                       every corner and crossing     top gain 30.7 to 35.8 dB, range 30.8 to 32.0 dB
``ac``                       every corner and crossing     smallest step 0.11 dB (ss_hot_rlow), largest 2.36 dB (ff_hot)
``ac``                       every corner and crossing     peaking at most 1.14 dB (ss_hot), band at least 594 MHz (ss_hot)
``front_steps``              every corner and crossing     front step 0.13 (ss_hot_rlow) to 1.89 dB (ss_cold)
``front_steps``, 30 samples  tt, ss_cold                   smallest front step 0.52 and 0.55 dB
``offset_range``             every corner and crossing     gain within 0.13 dB, output offset at most 9.1 mV
``noise``                    ss_hot                        4.67 nV/rtHz, 119.9 uV integrated
``supply``                   tt, ff_hot, ss_cold           at least 63.2 dB
``stability``                ss_hot, ss_hot_rlow, ss_cold  saturation margin at least 92.9 mV, offset loop 87.7 deg
``codestep``                 ss_cold                       31 to 0 and 31 to 15: 0.12 dB, vctrl within 0.16%
===========================  ============================  ================================================================

Only ``offset_range``, ``stability`` and ``codestep`` ran on the final 125 kOhm reference.
``ac``, ``front_steps``, ``noise`` and ``supply`` ran with 140 kOhm and
``p1db_low`` with the first 20 kOhm reference, before the reference was
trimmed. The reference moves only the auxiliary pair's bias.

Failures met
   Degeneration boosts the top of the band. The tails' drains, the pair's
   sources and the switches put about 160 fF on each source node, which
   bypasses the ladder above a few hundred MHz. Alone, the input stage rose
   6 dB from 100 MHz to 1 GHz with six steps and 1.4 dB with four. We stopped
   at five steps and kept the switches small, and the chain's worst peaking is
   1.0 dB at tt at code 0. A larger last rung (600 instead of 373 Ohm a half)
   took the chain to 1.72 dB and was dropped. Neutralizing capacitors from each
   input to the opposite output made it worse, because the boost comes from the
   sources, not from Cgd.

   The offset loop ran out of room. With ``ref`` from 25 uA of the constant-gm
   current in 20 kOhm, ``int`` needed 231 mV above ``ref`` at ss_cold for
   +20 mV at the input and met the OTA's upper limit (19 mV at the output).
   With 30 kOhm the drop spread from 0.55 V (ss_cold) to 1.0 V (ff_hot), where
   ``int`` met its lower limit. A drop from ``iota``, which follows the bench's
   bias current, holds the range at every corner. At 140 kOhm (0.56 V at tt)
   ``ref`` fell to 0.93 V at ss_hot and the auxiliary tails kept only 35 mV
   of saturation margin. At 110 kOhm ``int`` met its upper limit at
   ``ss_hot_rlow`` (17.4 mV at the output), and 125 kOhm holds both.

   Cell 1 alone on ``vctrl`` spans only 7.9 dB, and with five front steps the
   range came to 28.7 dB, so cells 1 and 2 both follow the string.

Misses
   The output 1 dB point at code 0 and ss_cold stays under 0.5 Vppd (row
   ``compression_code0``). Cells 1 and 2 compress there at their own taps.
   Three attempts on the front gave 0.42 (four front steps), 0.447 (five
   steps) and 0.450 Vppd (last rung enlarged, which failed peaking), with the
   offset loop's reference then at 20 kOhm; the final front, reference and
   string give 0.380 Vppd (``p1db_low``, ss_cold, extracted cell), and the
   string's own three attempts are in "String taper and DAC headroom".

   The largest code step was 2.36 dB at ff_hot with the string tapered for
   three cells; the retapered string below brings it to 1.87 dB.

   The stretch band edge is 596.6 MHz at ss_hot (``ac``, extracted cell),
   because the input pair now carries 1.2 mA of its side's 1.6 mA.

String taper and DAC headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The string's taps were placed again for the new front end, and the code-0 servo
was given room at the slow, hot, low-resistance crossing.

We measured the chain's gain at 100 MHz against ``vctrl`` at every corner, with
``vctrl`` of cells 1 and 2 forced from a source in a copy of the ``ac`` deck (run
by hand in ngspice, not kept), and read ``vlow`` and ``vrep`` from an operating
point of the same deck. Two things came out of it. The front state only adds a
constant to the gain (within 0.03 dB over ``vctrl``), so each code's gain is the
cells' gain at its tap plus its front state's offset. And each resistor's ends
add about 1.3 um to its length (1.22 um at ss_hot, 1.45 um at ff_hot), fitted
on the tap voltages. A 0.5 um segment therefore moved the gain by about 0.8 dB
at tt, which is why the old string could only offer one-tap and two-tap moves.
A model of the taps from these curves predicted the ``ac`` bench's steps within
0.02 dB at ss_hot_rlow.

The front steps differ over the corners (the last one is 2.39 dB at ss_hot_rlow
and 3.6 dB at ss_cold), and the string replays them with the PMOS law. The cells'
gain per volt varies least over the corners between about half and three
quarters of the way from ``vlow`` to ``vrep``, and most near the top, where the
slow, cold curve flattens early. The replays were therefore moved there. Each
segment is now two resistors in parallel, twice as long, which halves the
smallest tap spacing. Twenty taps remain, the unused ones below code 0 are one
segment, and the string's resistance is unchanged, so code 30's tap and the
settling stay as they were.

==============  ============  ==========================================
codes           front state   string taps
==============  ============  ==========================================
31 to 24        0             vdd, 20, 19, 18, 16, 13, 10, 8
23 to 20        1             15, 12, 10, 8
19 to 16        2             15, 13, 11, 10
15 to 12        3             17, 14, 10, 7
11 to 8         4             14, 11, 9, 6
7 to 0          5             10, 9, 7, 6, 4, 3, 2, 1
==============  ============  ==========================================

Code 0's tap sits 0.355 of the way up (in effective length at tt), so that the
range keeps about 1.2 dB for mismatch at ss_hot_rlow. Code 15 stays on tap 17,
0.735 of the way up. The Rf devices compress most in mid range, where they
carry the feedback but have little overdrive, and with code 15 at 0.64 of the
way up the code-15 1 dB point fell to 0.48 Vppd at ss_cold.

The servo now holds each Rf device at 0.75 unit conductances at ``vlow``
(two stack devices against three strings of eight units). ``vlow`` rises, which
keeps the sink XMK saturated at ss_hot_rlow. Code 0 sits on its own tap above
``vlow``, so the ratio no longer fixes the code-0 gain. Since ``vlow`` also rises
at ff_cold_rhigh (to 0.93 V), where the driver's phase margin was already
46 deg, a third 1.8 pF capacitor went onto ``vlow``.

Results of the second attempt with ``signoff sim`` (chain with the extracted
cell, ``stability`` on the schematic cell):

==================  ==============================  ====================================================
bench               corners                         figure
==================  ==============================  ====================================================
``ac``              every corner and crossing       steps 0.34 (ss_hot_rlow) to 1.87 dB (ff_hot, code 31 to 30)
``ac``              every corner and crossing       range 31.21 (ss_hot_rlow) to 33.22 dB
``ac``              every corner and crossing       peaking at most 1.19 dB (ss_hot), band at least 597 MHz (ss_hot)
``offset``          ss_hot_rlow, 30 samples         range at least 30.17 dB
``offset``          ss_cold, 30 samples             range 27.09 to 35.43 dB, two samples under 30 dB
``p1db_low``        ss_cold                         code 15: 0.548 Vppd, code 0: 0.380 Vppd
``front_steps``     every corner and crossing       front step 0.34 (ss_hot_rlow) to 1.69 dB (ss_cold)
``front_steps``     tt, ss_cold, 30 samples         smallest front step 0.67 and 0.56 dB
``codestep``        ss_cold                         31 to 0 and 31 to 15: 0.040 dB, ``vctrl`` within 0.16%
``stability``       ss_hot_rlow, ff_cold_rhigh      ``vlow`` 183 mV, DAC saturation margin 74.0 mV (ss_hot_rlow)
``stability``       ss_hot_rlow, ff_cold_rhigh      vlow driver 51.2 deg (ff_cold_rhigh), servo 54.5 deg, buffer 81.4 deg
==================  ==============================  ====================================================

``stability``, and ``front_steps`` over the corners and at tt under mismatch,
ran with code 0 at 0.377, before the range fix below, which moved only code 0's
tap and kept the string's resistance.

Before these changes the same benches, on this branch's 125 kOhm offset
reference, gave 2.19 dB for the largest step at ff_hot (code 31 to 30), a step
of -0.34 dB and a range of 30.55 dB at ss_hot_rlow (``ac``), and 0.542 and
0.391 Vppd for codes 15 and 0 at ss_cold (``p1db_low``). The largest step
now comes from code 30, whose tap follows the replica. The lower string current
that comes with the higher ``vlow`` brought it from 2.19 to 1.87 dB.

Attempts
   Steps. First, a search over the old string's lengths and map stalled at steps
   from -0.10 to 2.12 dB, because a 0.5 um segment was too coarse near the
   replays. Second, the doubled string with the replays low gave 0.42 to 1.62 dB
   at ss_hot_rlow but a code-15 1 dB point of 0.48 Vppd at ss_cold. Third, the
   same with code 15 held on a high tap, which is the string above.

   Headroom. At 0.8 units (two strings of five) ``vlow`` sat at 162 mV at
   ss_hot_rlow and the DAC's saturation margin was 50.4 mV. At 0.75 units it is
   183 mV and 73.7 mV, but the vlow driver fell from 46.2 to 40.0 deg at
   ff_cold_rhigh. The third capacitor on ``vlow`` brought it to 50.5 deg.

Failures met
   Range under mismatch. With code 0 at 0.377 of the way up the range was
   30.74 dB at ss_hot_rlow, and one sample of 30 (``offset``) fell to 29.65 dB.
   Code 0 moved down to 0.355, which adds about 0.5 dB at every corner, and
   the worst sample is now 30.17 dB.

Misses
   The code-0 1 dB point stays well short of 0.5 Vppd at ss_cold (row
   ``compression_code0``). It was 0.391 Vppd before, and it is 0.380 Vppd with
   code 0 at 0.355, 0.382 at 0.377, and 0.385 with code 0 raised by another
   0.3 dB (range 30.44 dB at ss_hot_rlow, tried and not kept). Under 0.01 Vppd
   per dB of code-0 gain is all the string can offer, and code 0's gain is fixed
   by the range at ss_hot_rlow. The servo at
   0.75 units also lifts ``vlow`` more at ss_hot_rlow (by 108 mV) than at
   ss_cold (by 52 mV), which leaves code 0 slightly lower at ss_cold for the
   same range. The limit is in the cells' compression at code 0, not in the
   string.

   The range under mismatch at ss_cold (row ``gain_range_mismatch``) is
   27.09 dB at worst, with two samples of 30 under 30 dB. The code-0 gain of
   the worst sample is 3.8 dB above the nominal one. Before these changes the
   same bench gave 28.39 dB at worst with eight samples under 30 dB, so the
   spread was there already. The samples are not comparable one by one, since
   the string's instances changed. Its source is traced in "Range under
   mismatch" below.

Not run
   ``servo_error`` under mismatch,
   ``stability`` at the other corners, ``p1db``, ``p1db_low`` at corners other
   than ss_cold, ``codestep`` at corners other than ss_cold, ``codestep_front``,
   and the full ``signoff run``.

Range under mismatch
~~~~~~~~~~~~~~~~~~~~

The code-0 gain spread under mismatch comes from the common mode that the Rf
devices see. Their sources sit on the cells' outputs, while the servo and the
string refer every tap to ``vcmb``, the DAC's copy of ``vcm``. Any difference
between a cell's output common mode and ``vcmb`` adds straight to the Rf
device's gate-source voltage. At ss_cold each cell's code-0 gain moves by about
0.043 dB per millivolt of it.

We traced it in copies of the ``offset`` deck of the run folders (ss_cold, 30
samples, extracted cell), which printed the operating point and each stage's
gain at code 0. A ``.param MC_MM_SWITCH=0`` line inside one block's subcircuit
removes that block's mismatch and leaves the other blocks' draws in place. With
it in every block, the deck gives the nominal code-0 gain of 0.92 dB again.

* In the worst sample (27, range 27.09 dB) ``vcm`` came out 49 mV high. The
  bias core's ``vcm`` replica carried 18% less current than nominal, because
  its output mirror XMO8 sat 5.8 mV above the core's diode XMP2 in threshold
  (12% less current) and the replica's own mirror XMVD to XMVS lost another 9%. The
  cells' outputs did not follow, so cells 1 and 2 each gained 2.2 dB at code 0.
* With only the bias core's mismatch, that sample's code-0 gain rose by 2.4 dB
  and its top gain fell by 1.1 dB. With every block's mismatch but the bias
  core's, its range was 30.47 dB.
* Over the 30 samples ``vcmb`` varied by 17.5 mV (sigma) and the two cells'
  output common modes by 15.2 and 14.7 mV. Between each cell and ``vcmb`` the
  spread was 17.8 and 16.7 mV. The servo itself held ``vcmb`` less code 0's
  ``vctrl`` to 3.7 mV (sigma).

Part of each cell's spread is shared with ``vcm``, since all of them hang on the
bias core's current. The rest comes from the cells' own tail mirrors and the
bias core's output mirrors, which the DAC cannot see. The attempts below gave
the DAC its own copy of a cell's common mode (``vcmr``) from a Gm1 half circuit at 1/24 of a
cell's Gm1 tail current, on the DAC's long bias mirror and with 18 load units
for R1. Alone, this copy ran 32 mV below ``vcm`` at ff_hot, because it lacks the short tails' loss
of current there. Half of the buffer's input device therefore sits on ``vcm``
and half on ``vcmr``, so ``vcmb`` is their mean. On the draws of the second
attempt below, the spread between the mean of the cells' common modes and the
reference was 14.9 mV against ``vcm``, 11.1 mV against ``vcmr`` and 11.0 mV
against the mean. The 11 mV that remain belong to the cells.

Results of the second attempt with ``signoff sim`` (chain with the extracted
cell, ``stability`` on the schematic cell):

======================  ==========================  ======================================================
bench                   corners                     figure
======================  ==========================  ======================================================
``offset``, 30 samples  ss_cold                     range 28.93 to 33.68 dB (sigma 1.11), three samples under 30
``offset``, 30 samples  ss_hot_rlow                 range 30.43 to 32.15 dB (sigma 0.39)
``ac``                  tt, ss_cold, ss_hot,        range 31.35 (ss_hot_rlow) to 32.81 dB, steps 0.34
                        ff_cold, ff_hot,            (ss_hot_rlow) to 1.94 dB (ff_hot, code 30 to 31)
                        ss_hot_rlow, ff_cold_rhigh
``ac``                  the same                    peaking at most 1.20 dB (ss_hot), band at least 596.6 MHz (ss_hot)
``front_steps``         tt, ss_cold, ff_hot,        front step 0.34 (ss_hot_rlow) to 1.75 dB (ss_cold)
                        ss_hot_rlow
``p1db_low``            tt, ss_cold, ff_hot,        code 15: 0.790, 0.553, 1.047 and 0.630 Vppd
                        ss_hot_rlow
``p1db_low``            tt, ss_cold, ff_hot,        code 0: 0.661, 0.380, 1.246 and 0.998 Vppd
                        ss_hot_rlow
``stability``           tt, ss_cold, ff_hot,        buffer 80.5 deg (ss_hot_rlow), servo 48.9 deg (ff_hot),
                        ss_hot_rlow                 ``vlow`` driver 79.6 deg (tt)
``stability``           tt, ss_cold, ff_hot,        ``vlow`` 179.8 mV (ss_hot_rlow), DAC saturation margin
                        ss_hot_rlow                 56.6 mV (ss_cold)
======================  ==========================  ======================================================

Against the design without the copy, ``ac`` gave a range of 31.21 dB and a largest step of
1.87 dB, and ``p1db_low`` gave 0.548 and 0.380 Vppd at ss_cold. ``vcmb`` now sits
a few millivolts off its old value at each corner (from -3.0 mV at ff_hot and
ss_hot_rlow to +6.1 mV at ff_cold_rhigh), which moves each tap by as much.

Attempts
   First, ``vcmr`` alone as the buffer's input (sink W=48, diode W=4). The
   ``offset`` bench gave at least 30.12 dB at ss_cold and 30.34 dB at
   ss_hot_rlow over 30 samples, but ``vcmr`` sat 32 mV below ``vcm`` at ff_hot,
   and the step from code 30 to 31 grew to 2.75 dB there (``ac``).

   Second, the mean of ``vcm`` and ``vcmr``, with the sink at W=46 and the diode
   at W=7 so that ``vcmr`` stays within 6 mV of ``vcm`` at ff_hot and
   ss_hot_rlow. The range was at least 28.93 dB at ss_cold (three samples under
   30 dB, sigma 1.11 against 1.55 before) and 30.43 dB at ss_hot_rlow.

   Third, the second with the input stage's last rung lengthened from 5.43 to
   6.3 um (and the auxiliary rung with it), which took about 0.4 dB more out
   of codes 7 to 0 at every corner. The range was at least 29.31 dB at ss_cold
   (one sample under 30 dB) and 30.68 dB at ss_hot_rlow, and the peaking rose to
   1.38 dB at ss_hot (an 8 um rung gave 1.69 dB). The step across the front
   switch from code 7 to 8 grew to 2.09 dB at ff_cold_rhigh, against 0.60 dB at
   ss_hot_rlow. Moving code 7 one tap up mended the first and reversed the
   second (-0.01 dB), and no tap lies between, so the rung went back.

   The second attempt was then not kept. Its copy's sink XMTR, which follows
   a cell's Gm1 tail, sat 59 mV out of saturation at ss_hot_rlow and 20 mV out
   at ff_hot with 1.62 V (``stability`` with XMTR among the tails), where the
   cells' own tails sit 25 mV out and 21 mV in, and the copy draws 24 uA more.
   It would have made the pending ``sat_margin`` rows worse for a row that it
   does not meet either, so the DAC stays as it was before these attempts.

   The samples of the first run and of the attempts are not comparable one by
   one, since the DAC's new instances shift the later draws. The second and
   third attempts share their draws.

Misses
   The row ``gain_range_mismatch`` still fails at ss_cold, at 27.09 dB in the
   worst of 30 samples as built (28.93 dB with the second attempt, not kept).
   With the output buffer's noise filter, whose new devices also shift the
   samples' draws, the CI run of 9669127 gives 29.38 dB, one sample under
   30 dB. The cells' own common-mode
   spread (about 11 mV on the mean of cells 1 and 2) and the top gain's spread
   are out of the DAC's reach. Lowering code 0 further costs the code-0 1 dB
   point, a longer last rung costs peaking and the front switch's step, and at
   ff_hot the step from code 30 to 31 has 0.06 dB left. A mend needs the cells'
   common mode at the servo, or larger tail and bias output mirrors.

Not run
   ``offset`` under mismatch at other corners, ``servo_error`` under mismatch,
   ``codestep`` and ``codestep_front``, ``p1db``, ``noise``, ``supply``, the
   crossings of ``ac``, and the full ``signoff run``.

Joining the front end and the bias core
---------------------------------------

The front end was tuned on the previous bias core, whose triode M2 held the
currents at about 1.3 times tt at the slow, hot, low-supply crossings. With
the saturated core the chain carries the full constant-gm currents there, about
1.7 times tt, and three own rows that the joined chain met before now miss at
``ss_hot_rlow`` and at ``ff_hot`` with 1.62 V (bench and corner named, chain
with the extracted cell except ``stability``, which runs the schematic).

Saturation margins
   Cause: at ``ss_hot_rlow`` every cell's Gm1 tail ``xmt1`` leaves saturation
   (``xc1`` -25 mV, ``xc3`` -19 mV, ``xc2`` -7 mV), and so does the ``vcm``
   replica's sink (-13 mV), because a larger current both lowers the cells'
   common mode (a larger drop in the loads) and raises their pairs' gate-source
   voltage. ``sat_margin`` is -25 mV there and 17 mV at ``ff_hot`` with 1.62 V.
   The three attempts on the core's current law are in "Bias core" (1.7, 1.6
   and 1.45 times tt). The compression, gain and band rows still hold there
   (``p1db`` at ``ss_hot_rlow``: 0.89 Vppd at code 31, 0.71 at code 30).
   Not fixed: the tails belong to the drawn cell, which is redrawn for its
   band and current next, and the rows stay on the pending list.

Integrated output noise
   Cause: the faster cells widen the noise bandwidth at the hot crossings.
   ``noise_integrated`` reads 123.9 uV at ``ss_hot_rlow`` and 128.5 uV at
   ``ff_hot`` with 1.62 V against 120. A differential MIM across the input
   stage's loads was tried at two sizes: 0.2 pF gave 121.7 and 126.9 uV, and
   0.8 pF gave 115.7 and 122.0 uV but puts a pole near 400 MHz on the input
   stage, which the band cannot afford. Fixed by a noise filter in the
   output buffer, below.

Noise filter in the output buffer
   We split the output noise of the ``noise`` deck at ``ss_hot_rlow`` by
   device and by band (a copy of the deck with the noise analysis's
   per-device summary, 1 MHz to 10 GHz). Of the output noise power, 43% lies
   below 400 MHz, 18% from 400 to 600 MHz, 25% from 600 MHz to 1 GHz and 13%
   above 1 GHz. By block, cell 1 gives 50%, the input stage 39% (its input
   pair alone 24%), cell 2 9%, cell 3 2%, the buffer 0.15% and the offset
   loop 0.07%, and the share above 1 GHz is the same front noise carried by
   the chain. The buffer's own noise plays no part. At ``ss_hot`` the same
   front noise gives 119.5 uV because the band ends at 597 MHz there and
   only 4% lies above 1 GHz, while ``ss_hot_rlow`` and ``ff_hot`` with
   1.62 V reach 803 and 785 MHz and pass the 0.6 to 1 GHz part.

   Fix: each buffer follower now closes a unity-gain Sallen-Key low-pass
   (two res_high_po units in series into the gate, a MIM from their midpoint
   to the follower's output, the follower's own gate capacitance as the
   grounded capacitor). The buffer alone then has a pole pair near 1 GHz
   that falls at 40 dB per decade above, and it rises by a few tenths of a
   dB near 500 MHz, which fills the chain's own droop at ``ss_hot``. So the
   hot crossings lose their 0.6 to 1 GHz noise while the ``ss_hot`` edge
   moves little. Reading the stored spectra through an ideal single pole,
   one that gives the same noise at ``ff_hot`` with 1.62 V would put the
   ``ss_hot`` edge near 550 MHz. On the deck copy, a differential MIM across
   the follower gates or a third resistor unit cost far more band
   (``ss_hot`` under 530 MHz).

   The first size, a 0.12 pF MIM (8 um), met both noise rows, but the
   buffer alone peaked by 0.67 dB at ``ss_cold`` and lifted the chain's
   peaking there from 0.94 to 1.37 dB against 1.5. The MIM is therefore
   7 um (about 90 fF). The buffer then peaks by 0.46 dB at ``ss_cold`` and
   0.22 dB at tt, the chain peaks less than it did before at tt and
   ``ss_hot``, and the ``ss_hot`` edge loses 16 MHz. The figures below come
   from ``signoff sim`` with ``--samples 0``, the chain with the extracted
   cell except ``stability``, ``ac_cc`` and ``pulse_cc`` (schematic).
   Peaking is the worst over the codes (code 0 in every run), and ``ac_cc``
   and ``pulse_cc`` give the worse of Cc scaled by 0.7 and 1.3.

   ===========================  ==============  ======  =======  =====
   Figure                       Corner          Before  0.12 pF  90 fF
   ===========================  ==============  ======  =======  =====
   ``noise.vn_out_uv`` (uV)     ss_hot_rlow     123.9   114.7    114.4
   ``noise.vn_out_uv`` (uV)     ff_hot, 1.62 V  128.5   118.6    118.2
   ``noise.vn_out_uv`` (uV)     ss_hot          119.5   115.6    115.1
   ``noise.vn_out_uv`` (uV)     tt              96.7    93.6     93.0
   ``noise.vn_out_uv`` (uV)     ff_hot          118.3   111.7    110.9
   ``noise.vn_out_uv`` (uV)     ss_cold         84.9    83.6     83.1
   ``noise.vn_out_uv`` (uV)     ff_cold         84.0    80.7     80.1
   ``noise.vn_out_uv`` (uV)     ff_cold_rhigh   80.8    79.2     78.6
   ``ac.f_high_mhz``            tt              730.9   722.5    711.1
   ``ac.f_high_mhz``            ss_hot          596.6   586.7    580.8
   ``ac.f_high_mhz``            ss_hot_rlow     803.1   718.6    711.5
   ``ac.f_high_mhz``            ff_hot          829.9   782.8    764.2
   ``ac.f_high_mhz``            ss_cold         619.1   633.2    623.4
   ``ac.f_high_mhz``            ff_cold_rhigh   636.2   651.8    639.9
   ``ac.f_high_mhz``            ff_cold         889.3   863.3    841.5
   ``ac.peaking_db``            tt              1.10    1.12     0.91
   ``ac.peaking_db``            ss_hot          1.19    1.22     1.03
   ``ac.peaking_db``            ss_hot_rlow     0.88    0.34     0.28
   ``ac.peaking_db``            ff_hot          0.71    0.47     0.33
   ``ac.peaking_db``            ss_cold         0.94    1.37     1.15
   ``ac.peaking_db``            ff_cold_rhigh   0.52    1.00     0.74
   ``ac.peaking_db``            ff_cold         0.85    0.78     0.57
   ``ac_cc.peaking_db``         ss_cold         2.17    1.73     1.51
   ``ac_cc.peaking_db``         ff_hot          1.81    0.58     0.39
   ``pulse.ring_pct``           tt              1.17    1.12     1.13
   ``pulse.ring_pct``           ff_cold_rhigh   1.30    1.23     1.25
   ``pulse_cc.ring_pct``        ff_hot          1.11    1.07     1.08
   ``pulse.delay_ps``           tt              674     885      870
   ``p1db.vout_ppd``            ss_hot_rlow     0.887   0.883    0.883
   ``p1db.vout_ppd_code30``     ss_hot_rlow     0.721   0.718    0.718
   ``stability.cmfb_pm_deg``    ss_hot_rlow     69.5    69.1     69.2
   ``stability.dcoc_pm_deg``    ss_hot_rlow     87.8    87.8     87.8
   ===========================  ==============  ======  =======  =====

   Both noise rows are met. The gain rows at 100 MHz (``ac`` and ``pulse``)
   move by less than 0.07 dB, and ``sat_margin`` stays at -24.8 mV at
   ``ss_hot_rlow`` (pending, from the cells' tails). The ``ss_hot`` edge was
   already under the 600 MHz stretch and moves 16 MHz further from it. The
   filter adds about 0.2 ns of delay, and no row judges delay. The
   ``model`` bench with the 7 um MIM at tt and ``ss_hot_rlow`` meets every
   model row it met before (``model_agreement`` 0.06 dB at
   ``ss_hot_rlow``, ``model_p1db_code0`` 2.55 dB there, as pending), and
   ``supply.psrr_db`` stays at 64.2 dB at tt, 63.0 dB at ``ss_hot_rlow`` and
   63.4 dB at ``ff_hot`` with 1.62 V. Not run with the filter: every row
   under mismatch, ``codestep``, ``power``, ``startup`` and ``offset``.

The code step across the front switches (30 transients of 25 ns) took about
35 minutes at ``ss_cold`` as one deck, against a 30-minute bound, so it is
split into three decks that run side by side (``codestep_front``,
``codestep_front_mid`` and ``codestep_front_low``, one row each).

Benches that could not measure in the CI run
   The CI run of commit 8c7cc82 stopped two benches at some corners. The
   ``model`` fit found no segment compressed by 0.05 to 2 dB at ff_hot and
   ss_hot_rlow, where the front at code 0 rises by up to 1 dB and then falls
   3.7 dB within one step of its stepped sine. The fit now takes the first
   segment past the span on its own when none lies in it, and a block that
   stays within 0.05 dB over its whole sweep gets the smallest tanh limit that
   its sweep allows, the one that would drop its last segment by 0.05 dB. The
   block runs of both corners then fit at every code (checked offline on their
   tables). ``p1db_low`` stepped its
   sine to 346 mV differential peak, and at ss_hot, ff_hot and ss_hot_rlow code
   15 fell by only 0.57 to 0.92 dB there, since the retapered string holds code
   15 on a high tap and the front is degenerated. The sweep now runs two
   segments further, to 779 mV.

Failures met in the first whole run on the drawn blocks
-------------------------------------------------------

The CI run of the drawn cell, input stage and buffer (commit 2e0533f) ended after
105 minutes with the chain's sign-off failed. Each failure below is taken from
what that run printed; the fixes were checked by ``signoff sim`` at the corner
named.

Saturation margins read by schematic names on extracted blocks
   Cause: ``stability`` reads the saturation margin of each device by its
   schematic name, and ran the input stage and the buffer extracted, whose
   devices Magic names by number; every row of the bench gave no value at every
   corner. Fix: the input stage and the buffer have schematic wrappers under their
   own names, as the gain cell had, and ``vga_schematic_open`` runs every block on
   its schematic through ``vga_core_schematic``. The offset loop, the DAC and the
   bias moved into ``vga_control``, which both cores share. ``stability`` is
   therefore a schematic bench, and ``stability_drawn`` reads the loop margins on
   the extraction. The rows that scale Cc, ``neutral`` and ``neutral_band`` now run
   the schematic input stage and buffer too.

The top bit too slow at ss_cold
   Cause: the cells' Cc switches (see "Neutralization sized for band") put six gates on
   the b4 pin, 142 fF at ss_hot in all, through which the sequencer bench's kit
   buffer took over 1 ns between a fifth and four fifths of the supply at ss_cold,
   which the bench reads as no logic level. Fix: the DAC drives ``ccen`` from its
   own two-inverter buffer; the pin carries 36 fF at ss_cold, and the sequencer at
   ss_cold meets its three rows (0.176 dB, 8 steps, 0.58 mV).

The ladder fault on a drawn stage
   Cause: the fault that draws the third rung at the unit's length patched the
   schematic only, and signoff refused the stage's extraction as not of that
   schematic. Fix: the patch changes the layout script's rung too, and the fault's
   build draws and extracts the blocks again.

The model bench killed at ff_cold
   Cause: with eight decks at once at each of seven corners, 56 ngspice runs of
   up to 0.5 GB each were alive at once, and one was killed (exit -9). Fix: three
   decks at once. The bench also keeps each deck's log and tables in
   ``build/model_cache`` under the hash of the deck's text with every included
   file's text in place, and takes a deck whose hash it has already run from
   there. A planted fault in the chain's top level changes the chain's decks and
   not the blocks', so its rerun takes the fifteen block decks from the clean run
   and runs the chain's four again (the bench took 1293 s of processor time at tt
   with eight decks at once and 1452 s with three, of which the chain's decks are
   about 150 s). A second run of the bench at tt on one build took all its decks
   from the cache and printed the same figures.

Run time of the sign-off
------------------------

Since the input stage and the buffer are drawn, the chain's benches run three extracted
blocks, and in the closing clean-clone run on commit 0947151 they ran about twice as long
as before. That run did not end within this work: after 57 minutes the chain's rows were
still running, one deck of the model bench at tt and at ss_cold had passed the bench's own
600 s limit, and the sequencer's run at tt had used its 15 minutes. signoff's ``patience``
is therefore 2 in ``signoff/vga.toml``, which doubles every tool's time-out, and the model
bench allows a deck 1800 s. Neither moves a limit of any row. The same run showed that two
of the sequencer's early pulses (2 to 10 ns after a step, printed only) cannot be read as
pulses at ss_hot. The pulse after the steps to codes 3 and 11 rides on the settling of
the input stage's switched output pole, which those steps switch in and out. The bench now
says so in its log for such a step and prints the other steps' early figures. The
clean-clone run of ``.ci/run`` on commit 6dab68c (empty HOME, 8 cores) passed with
these changes in 40 minutes, against the 30-minute aim (``ci_run_time``): the chain's rows
took 1877 s and its planted faults 403 s.


The CI run of the built front end took 94 minutes and failed, because the
planted fault ``buffer_on_second_cell`` had not finished after 60 minutes. A
fault run reruns its row's bench at every corner of that row, one corner after
another, and the per-code model bench took about 10 minutes a corner. Four
changes bring the run back toward its 30-minute aim. They move the figures they
touch by less than 0.2%, or by less than 0.005 dB.

The model bench runs its decks side by side, eight at once, each ngspice on one
thread. ``blocks_ac`` is split by code into eight decks, with the DAC's step and
the chain's AC beside them, and each block transient and each chain transient
is a deck of its own. At tt the bench took 89 s with six decks at once against 334 s with the same
decks run in turn, and printed the same figures to the last digit shown.

The stepped-sine transients of ``p1db`` and ``p1db_low`` take 50 ps steps
instead of 20 ps, which is still 200 points a period at 100 MHz. ``p1db`` at tt gave 1.4098 Vppd at code 31 and 0.9882 at code 30 with
50 ps, against 1.4086 and 0.9865 with 20 ps (100 ps gave 1.4108 and 0.9909,
which moves the code-30 figure by 0.45%, so 50 ps was kept). The model's own block and chain
transients take 100 ps, since it compares the model with its own chain run:
at tt, with the output buffer's noise filter, the model's 1 dB errors read
2.415 and 0.198 dB against 2.381 and 0.161 dB with 50 ps, and the fitted
limits moved by 0.2%. The pulse transients (``pulse``, ``pulse_cc`` and the
model's chain pulse) take 20 ps instead of 5 ps: ``pulse`` at tt gave 35.074 dB
and 1.134% of ringing against 35.079 dB and 1.134% with 10 ps (before the
filter, 10 ps and 5 ps agreed to 0.001 dB). The code-step transients
take 10 ps instead of 5 ps: ``codestep`` at ss_cold read 0.0409 dB and a
``vctrl`` error of 0.159%, against 0.0400 dB and 0.159%, and the three front
switch decks at ss_cold read 0.046, 0.040 and 0.024 dB against 0.050, 0.036
and 0.023 dB with 5 ps in the CI run of 8c7cc82 (limit 0.5 dB).

The servo's error under mismatch was read by ``stability``, whose 30 samples
each ran every loop's AC sweeps (about 60 s a sample) for one operating-point
figure. The new bench ``servo`` takes that operating point alone (about 2 s a
sample) and gives the same figure (0.0011577% at ff_cold_rhigh without
mismatch on both benches).

The longest benches come first in the configuration, so that the run does not
end on one of them.

Two runs of ``.ci/run`` on clean clones with an empty HOME then took 28 min
35 s (commit 9669127: 19.6 min for the chain's rows, 7.7 min for its planted
faults) and 30 min 57 s (commit 841c4d5, which changed documents only: 20.1
and 9.6 min). The fault that plants the buffer on the second cell reruns the
model bench at every corner, about 85 s each, and is the longest of the faults.
The aim is met only narrowly, so it stands on the pending list.
