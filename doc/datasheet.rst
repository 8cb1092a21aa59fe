meiro-gain datasheet
====================

meiro-gain is an inductorless variable-gain amplifier for the receive channel of an
automotive time-of-flight LiDAR sensor, on SKY130 (sky130A, 1.8 V devices). It takes the
differential pulse from the sensor's transimpedance stage, 100 Ohm per side at 1.1 V common
mode, and drives the column ADC's sampling capacitors, 0.5 pF per side. A 5-bit code sets
the gain over about 35 dB, and the top gain at code 31 is 33.9 to 38.1 dB over the
corners. The passband runs flat from below 1 MHz to 590 MHz or more. The chain works from
1.62 to 1.98 V and from -40 to 125 C and draws 28 mW at 1.8 V. A time-gain sequencer in
SystemVerilog steps the code after each laser shot, and a real-number SystemVerilog model
stands in for the chain in logic simulations.

Design
------

The chain is a resistively loaded input stage, three Cherry-Hooper gain cells and a
source-follower output buffer. The gain code acts in two places. The input stage's two
sources are joined by a ladder of res_high_po rungs, and five switches decoded from
``b2`` to ``b4`` open one more rung at codes 23, 19, 15, 11 and 7, so the front's gain
falls in five steps of about 4.3 dB, each set by a resistor ratio, and its linear range
grows as its gain falls. Between those codes the first two cells' feedback resistors move
the gain. Each is a fixed unit in parallel with a triode PMOS, whose common gate ``vctrl``
comes from a resistor-string DAC whose tree steps back up the string at each front
switch, so the gain rises with the code in steps of at most 2 dB. The third cell's PMOS
stays off at every code, because that cell carries the largest swing. Code 31 turns the
first two cells' PMOS off as well, so the top gain rests on resistor ratios, and the
lowest string tap sits at a conductance that a servo copies from a resistor. A constant-gm
bias core, started by the 100 uA into ``ibias``, keeps every gm at a multiple of 1/R over
the corners, and its currents do not follow ``ibias``.

The input capacitance of each cell is cancelled by a cross-coupled MIM capacitor Cc that
is driven from the cell's in-phase output through a source follower. Because the
capacitor works against the whole cell gain rather than the small gain to the input
device's drain, it need not equal the gate-drain capacitance it cancels, and layout
parasitics and process spread move it little. A differential-difference amplifier holds
each cell's output common mode at that of its own X nodes, so the Rf PMOS carries no DC
current and a code change moves no bias point.

An offset loop (a microamp five-transistor OTA with a MIM integrator) senses the third
cell's output and drives an auxiliary pair inside the input stage. That pair runs at the
input pair's current density on the same loads, and its sources are degenerated and
switched with the main pair's, so the stored correction scales with the front's gain and
the loads' current stays fixed. The loop makes the chain a high-pass below about 1 MHz.
The output buffer is an NMOS follower pair with current sinks. One gain cell is drawn
(``layout/gain_cell.py``), and every chain figure below except the rows that scale Cc,
the neutralization comparison and the loop margins is taken with its extracted netlist in
all three places.

.. image:: gain_cell_layout.png
   :width: 40%

Ports
-----

.. list-table:: ``vga``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``inp``, ``inn``
     - in
     - differential pulse, common mode 1.1 V, source 100 Ohm per side
   * - ``outp``, ``outn``
     - out
     - to the sampling capacitors, 0.5 pF per side, common mode about 0.5 V
   * - ``b0`` to ``b4``
     - in
     - gain code, 1.8 V CMOS, ``b4`` the most significant bit, code 31 the top gain
   * - ``ibias``
     - in
     - 100 uA into the pin, which starts the bias core
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V

The subcircuit takes its ports in this order. A positive input step (``inp`` above
``inn``) gives a positive output step. The sequencer's ports are in "Time-gain
sequencer", section "Ports".

Operating conditions
--------------------

Each range below is held by a row at every corner of the table that follows, in the CI
run named in "Results".

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Held by
   * - input common mode
     - 1.0 to 1.3 V: the top gain moves by at most @CM_SHIFT@ dB against 1.1 V
       (@CM_CORNER@); below about 1.0 V the input stage's tails leave saturation at the
       slow, hot corners
     - own row ``input_common_mode`` (at most 0.5 dB), bench ``common_mode``
   * - output common mode
     - @OUT_CM_LOW@ V (@OUT_CM_LOW_CORNER@) to @OUT_CM_HIGH@ V (@OUT_CM_HIGH_CORNER@),
       printed as ``out_cm_v``; the ADC's input must accept this range
     - bench ``common_mode``, no row
   * - DC offset at the input
     - +-20 mV: at codes 31 and 0 the gain stays within @OFS_GAIN@ dB of its
       offset-free value and the output offset within @OFS_OUT@ mV
     - own rows ``offset_range_gain`` (0.5 dB) and ``offset_range_output`` (15 mV),
       bench ``offset_range``
   * - bias current into ``ibias``
     - 80 to 120 uA: the top gain moves by at most @BIAS_SHIFT@ dB (@BIAS_CORNER@)
     - own row ``bias_tolerance`` (at most 0.3 dB), bench ``bias_tolerance``
   * - power
     - @POWER_TT@ mW at tt and @POWER_FF@ mW at ff_hot, where the constant-gm currents
       are largest (1.98 V, 125 C); the specification's 40 mW holds at tt
     - locked row ``power`` at tt, own stretch row ``power_ff_hot``, bench ``power``

Operating corners
-----------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - vdd
     - Temperature
     - Resistors and capacitors
   * - ``tt``
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ``ss_hot``
     - slow
     - 1.62 V
     - 125 C
     - high
   * - ``ff_cold``
     - fast
     - 1.98 V
     - -40 C
     - low
   * - ``ss_cold``
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ``ff_hot``
     - fast
     - 1.98 V
     - 125 C
     - low
   * - ``ss_hot_rlow``
     - slow
     - 1.62 V
     - 125 C
     - low
   * - ``ff_cold_rhigh``
     - fast
     - 1.98 V
     - -40 C
     - high

The last two are crossings of our own, where the gain is lowest and the DAC's servo has
least room. Some rows also run at ``ff_hot`` with 1.62 V.

Results
-------

Every figure below comes from one run of ``signoff run signoff/vga.toml`` in CI, on a
clean clone of the commit whose circuits, benches and logic this datasheet describes
(c08e599, 2026-12-22). The run ended ``SIGNOFF PASS`` with 48 of 48 row items passed. The
600 MHz stretch edge is missed at ss_hot, which gates nothing, and the three planted
faults of this configuration were caught. Each cell holds the worst value at that corner
(over the 30 mismatch samples where the row has them). ``make datasheet`` remakes the
tables and plots from the last run's folder with ``doc/datasheet.py``. The logic and flow rows have no corner, and the table files them
under tt.

.. include:: datasheet_results.inc

The netlist column says which circuit the figure comes from. "Extracted cell" means the
whole chain with the drawn gain cell's extracted netlist (Magic, capacitance only) in all
three places and the other blocks as schematics with junction areas and estimated wire
loads. "Schematic" means every block as a schematic. The model row compares the
real-number model, fitted from block runs, with the whole chain on the extracted cell.
signoff's own report labels the extracted-cell rows "on the schematic", because the other
blocks are undrawn (see "Open items").

Gain law
--------

The gain at 100 MHz rises with the code at every corner, in steps of 0.6 to 1.3 dB. The
table holds the ``ac`` bench's gain of each code at tt and the least and greatest over the
seven corners.

.. image:: plots/gain_law.png

.. include:: datasheet_gain_law.inc

Curves
------

.. image:: plots/response.png

The frequency response at five codes, tt. The low edge comes from the offset loop, and the
upper edge from the MIM across each feedback resistor, which keeps the noise bandwidth near
the passband.

.. image:: plots/noise.png

The input-referred noise density at the top code from ``.noise``, with the source resistors
noiseless, at tt and at the slow hot corner where the specification takes it.

.. image:: plots/compression.png

The fundamental at 100 MHz against the input amplitude at the top code. The slow cold
corner compresses first.

.. image:: plots/pulse.png

The response to a 1 mV, 2 ns differential pulse at the top code, at tt and at the corners
of lowest and highest gain.

Time-gain sequencer
-------------------

``gain_sequencer`` steps the code through eight steps of a code and a dwell after each
shot and holds code 31 between shots. After reset it runs the default ramp, codes 3, 7, 11
and so on up to 31 with 60 ns each. Its ports, timing and checks are in "Time-gain
sequencer", and its run on the whole chain in "Sequencer on the whole chain".

.. image:: plots/sequencer.png

In the ``sequencer`` bench the RTL runs in Icarus inside ngspice's ``d_cosim`` on a
200 MHz clock and drives the whole chain through kit buffer cells. A 1 mV, 2 ns pulse
arrives 18 to 32 ns into each step. At tt step 0 starts 11.6 ns after the shot and step k
at 56.6 ns + 60 ns (k - 1), so all eight steps land within 420 ns and the ramp ends at
476.6 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - Pulse gain at tt (dB)
     - AC gain at tt (dB)
   * - 0
     - 3
     - 5.16
     - 5.18
   * - 1
     - 7
     - 9.32
     - 9.34
   * - 2
     - 11
     - 13.78
     - 13.81
   * - 3
     - 15
     - 18.50
     - 18.55
   * - 4
     - 19
     - 23.39
     - 23.50
   * - 5
     - 23
     - 28.36
     - 28.53
   * - 6
     - 27
     - 33.23
     - 33.43
   * - 7
     - 31
     - 37.69
     - 37.70

Over the seven corners every run stepped eight times, and the worst pulse lay 0.29 dB
under its code's AC gain (ss_cold), against the specification's 1.5 dB. With 3 mV in
series with the offset OTA's input, the output baseline moved at most 2.78 mV from its
value before the shot (ff_hot). The short dips of the decoded code at some steps are the
skew between the five bits' buffers, whose rising and falling delays differ, so the DAC
sees an intermediate code for under 40 ps, one step of the run.

The self-checking bench around the model found no failure and the Icarus reset test no
unknown output. Through the stock OpenROAD flow on sky130hd at 200 MHz with a 5% derate,
the sequencer routes with no violation, and its worst slacks are 0.231 ns (setup) and
0.244 ns (hold) at the slow corner and 1.288 ns and 0.133 ns at the fast one.

Real-number model
-----------------

``model/vga_model.sv`` holds each code's gain, a pole pair and the offset loop's high-pass
for each code, a tanh output limit fitted to the 1 dB point, white input noise of the
density that ``.noise`` gives for the front (an estimate, since ngspice has no periodic
noise analysis) and a static output offset. The ``model`` bench fits them from block runs
at each corner and compares the model's top-code gain with the whole chain's.

Its top-code gain lay within 0.021 dB of the whole chain's at every corner (ss_cold),
against the specification's 0.7 dB, and its upper band edge within 6 MHz (tt: 723.5 MHz
against 725.4 MHz). The noise density that it carries is 2.0 to 3.2 nV/rtHz over the
corners, about 4% under the whole chain's figure, because only the input stage and the
first cell are in the block run. With the output buffer planted on the second cell's
outputs, the chain fell 7.7 to 8.8 dB under the model at every corner, so the row caught
that fault.

The model's limits are stated in "Real-number model". Its output limit is fitted at the
top code only, and it compresses too late at lower codes (the chain reaches its 1 dB
point at 0.6 Vppd at code 30). It changes the code at once, without the DAC's settling,
and its offset is that of a circuit without mismatch.

Open items
----------

Two items stay open in ``signoff/pending``. The stretch row for a 600 MHz upper edge
is missed at ss_hot with the drawn cell (590 MHz). The schematic met it, and the cause and
the five capacitor sizes tried are in "Design notes", section "Failures met in the drawn
cell". signoff's report calls the chain rows "on the schematic" while the blocks other
than the gain cell are undrawn, although those rows run the extracted cell; that item is
a tool row. Only the gain cell is drawn. The input stage, DAC, offset loop, buffer and
bias are schematics with estimated wire loads.
