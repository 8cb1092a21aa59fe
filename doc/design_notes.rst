Design notes
============

These notes record where the circuit departs from the plan, and each failure met
while the first cut of the chain was built, with its cause and fix. Figures are
from runs of the schematic at the corner named, with ``signoff sim`` while the
design moved and from the last ``signoff run`` for the values it ended at.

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
for the routing until the layout replaces them.

Departures from the plan
------------------------

CMFB reference at X
   Each cell's DDA compares the output common mode with the common mode of its
   own X nodes instead of with ``vcm``. The Rf PMOS sits between X and the
   output, so this holds it at zero DC current whatever the replica's error,
   and the cells need no ``vcm`` at all. ``vcm`` now feeds only the DAC's
   buffer gate. The extra DDA gates add about 10 fF to each X node, which the
   cell's bandwidth absorbs easily. At code 0 the Rf PMOS ties X to the
   output, which lowers the CMFB loop gain there. The ``stability`` bench
   covers that code.

Loop-break pins
   The DDA output (``cmo``) and the gate of the PMOS sources (``cmi``) are
   separate ports of ``gain_cell``, and ``vga.spice`` holds the whole chain as
   ``vga_core`` with those pins and the offset loop's sense inputs brought
   out. ``vga`` closes every loop by wiring alone. The ``stability`` bench
   instantiates ``vga_core`` and opens one loop at a time with a series
   voltage and a shunt current injection, so no loop is measured on a copy of
   the circuit.

Larger load drop
   The cells' loads drop 0.50 V at tt instead of 0.30 V. With 0.30 V the
   PMOS sources of the CMFB ran out of drain voltage on the upward swing, and
   the output 1 dB point was 0.58 Vppd at tt, too little to survive the cold
   corners. R1 is one unit at 0.45 mA (Gm1 tail 36 times the reference),
   the vcm replica carries the same 0.45 mA, and the Gm2 tail is 1.75 mA.

Gain devices at the core's current density
   Gm1 and Gm2 run at about 20 uA/um, the density of the bias core's device,
   so that their gm follows the core's 1/R. Running them at 35 to 47 uA/um
   lost 2.6 dB per cell at ff_hot.

Input pair
   The input pair is nfet_01v8_lvt, which leaves the tail about 0.3 V at ss_cold
   with the 1.1 V input common mode.

DAC replica and code 31
   Codes 30 and 31 share the replica's leaf of the transmission-gate tree, and
   a decoded code 31 pulls ``vctrl`` to vdd through its own PMOS while the top
   switch of the tree opens. Tying a leaf to vdd instead let the upper tree
   nodes sit at vdd and kicked ``vctrl`` by 140 mV on the 15 to 16 step.

Failures met on the way
-----------------------

Output compression at the top code
   Cause: the cell output swung up until the CMFB PMOS sources had 0.1 V left,
   so both halves of the third cell limited at about 0.24 V each.
   Fix: 0.5 V load drop, wider PMOS sources (W=48, L=0.35) and a 1.75 mA Gm2
   tail. The output 1 dB point went from 0.58 to 0.65 Vppd at tt.
   Still open: at ff_cold (0.32 Vppd) and ss_cold (0.48 Vppd). At ff_cold the
   third cell's gain fell from 2.2 to 1.6 with 0.29 Vpp at its input, while its
   outputs swung a symmetric 0.12 V each way, well inside the rails, and
   PMOS sources of twice the width changed nothing. The likely cause is the Gm1
   pair, which sees the cell's whole input outside the feedback loop and has
   the least linear range where the currents are lowest; no run has isolated
   it yet. Source degeneration of Gm1 with a unit resistor is the next attempt.
   It would also make the cell gain closer to a resistor ratio and narrow the
   gain spread over corners.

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
   and with it |Av Asf|, is highest, and the cell over-neutralized to 1.66 dB of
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
   Wider switches or more string current each gained under 10%. No bench of the
   chain measures the settling yet. The string's taper was computed against an
   earlier gain cell. At tt the steps now run from 1.43 to 1.81 dB, the largest
   from code 30 to 31, and the smallest over the corners is 0.64 dB (ss_hot).

Gain under mismatch
   The top gain of 30 mismatch samples at tt spreads from 33.0 to 41.5 dB. In
   the worst sample every cell's common mode sat about 100 mV above nominal,
   which points at a reference current some 20% low. The bias core's resistor
   carries only 75 mV, so a few millivolts of threshold mismatch between its
   two devices moves every current in the chain. The row ``gain_mismatch``
   holds with 5 dB of margin. A larger drop across the core resistor is the
   next step.

Rules for the parts still to come
---------------------------------

Time-gain sequencer
   Its idle and reset code is 31. At a low idle code the offset loop holds the
   OTA's offset divided by a small chain gain at the input stage, and a ramp
   to the top code then amplifies that stored error faster than the loop can
   remove it. Its d_cosim bench also runs with 3 mV of offset at the OTA input
   and checks the output baseline at each step.

Drawn gain cell
   Its configuration of kind analog runs the ``ac`` bench with the extracted
   cell in all three chain positions, with the same passband and peaking limits
   at every corner, since the specification binds those rows on the extracted
   cell. Until then the ``band_high`` and ``peaking`` figures above are the
   schematic's.
