Time-gain sequencer
===================

``gain_sequencer`` (``rtl/gain_sequencer.sv``) steps the VGA's 5-bit gain code
after each laser shot, so that late and weak returns see more gain. It holds a
table of eight steps, each a code and a dwell in clock cycles, and runs through
it once per shot. Between shots it holds the idle code 31, the top gain, which
is also its reset code, so the offset loop settles at top gain. The clock is
200 MHz (5 ns).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``
     - in
     - 200 MHz clock
   * - ``rst_n``
     - in
     - reset, active low, asserted asynchronously and released on ``clk``
   * - ``shot``
     - in
     - laser shot, asynchronous, rising edge counts, 2 ns or wider at any phase
   * - ``table_write``
     - in
     - writes ``table_code`` and ``table_dwell`` to step ``table_step`` of the shadow table
   * - ``table_step[2:0]``
     - in
     - step to write
   * - ``table_code[4:0]``
     - in
     - gain code of that step
   * - ``table_dwell[7:0]``
     - in
     - dwell of that step in clock cycles (0 counts as 1)
   * - ``code[4:0]``
     - out
     - registered gain code to the DAC, 31 is the top gain
   * - ``busy``
     - out
     - high while a sequence runs

Timing
------

The rising edge of ``shot`` sets a capture flop through its asynchronous set, so
a shot that no clock edge falls within is kept. The capture passes two
synchroniser flops and an edge detector, and the second synchroniser flop clears
it on the clock. The shot wins over the clear while it is high, so a long shot
gives one sequence, and a shot that starts while the clear is still on (within
about three cycles of the end of the one before) joins that one. The first code
of a sequence appears on the third rising edge after the shot's rising edge. Step 0 lasts its dwell less three cycles (at least
one), which gives back the synchroniser's latency, so step k starts k dwells
after the shot to within one cycle. Every later step lasts its own dwell. After
the last step the code returns to 31 and ``busy`` falls.

``rst_n`` resets every register at once and is released through two flops on
``clk``, so the sequencer leaves reset on the second rising edge after ``rst_n``
rises. The capture flop has the shot as its only asynchronous input, so the
reset clears it on the clock; the synchroniser behind it is held in reset until
then.

After reset the table holds the default ramp: codes 3, 7, 11 and so on up to 31,
with 12 cycles (60 ns) each. As an example, take a shot that rises at 0 ns with
the first sampling edge at 2 ns.

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - Starts at
   * - 0
     - 3
     - 12 ns
   * - 1
     - 7
     - 57 ns
   * - 2
     - 11
     - 117 ns
   * - 3
     - 15
     - 177 ns
   * - 4
     - 19
     - 237 ns
   * - 5
     - 23
     - 297 ns
   * - 6
     - 27
     - 357 ns
   * - 7
     - 31
     - 417 ns
   * - idle
     - 31
     - 477 ns (``busy`` falls)

The code thus steps eight times within 500 ns and the ramp ends within 480 ns
of the shot, whatever the shot's phase against the clock. Note that the last
step's code equals the idle code, so the end of the default ramp shows only on
``busy``.

A shot during a sequence restarts it at step 0. Writes land in a shadow copy of
the table, and each shot loads the active table from the shadow, so a write
during a sequence never changes that sequence.

Testbench
---------

``bench/logic/sequencer_tb.sv`` runs the sequencer in Icarus (``iverilog
-g2012``) with its code driving the chain's real-number model ``vga_model``. A
cycle-level reference written in the testbench is compared with ``code`` and
``busy`` in the middle of every clock cycle. Beside it, each scenario checks the
times and values of the code changes seen at the outputs:

- the reset state, code 31 and ``busy`` low,
- the default ramp after 40 shots at seeded phases against the clock: codes,
  the step times above, eight steps within 500 ns, the end within 480 ns and
  idle code 31 afterwards,
- a second shot during step 3, which must restart the ramp at step 0,
- table writes while idle, which must not move the code, and writes during a
  sequence, which take effect only at the next shot,
- a table with zero dwells, including step 0,
- shots one clock wide at seeded phases,
- 2 ns shots at 16 phases spread evenly over the clock period (156 ps, 469 ps
  and so on to 4844 ps after a rising edge), each of which must start a
  default ramp with the step times above.

The reference takes a shot's rising edge, however short the shot is, and
starts its sequence three edges later.

For the gain, the testbench places one doublet on ``vin`` in each step (up, then
down by twice as much, 200 ps edges, about 4 ns per half) so that the offset
loop keeps no charge from one step to the next. Each doublet starts 10 ns into
its step, where the model's DAC has settled (its time constant is 0.80 ns at
tt, the ``dac_tau_s`` of ``model/vga_model_tt.params``, which is the tt run of
``make model-params``). The output level is sized to 0.1 V from the code's gain.
The measured gain, from the difference of the two halves' mean output over 2 ns each, must
lie within 1 dB of the level expected from the same parameter file that the
model reads (the code's gain, the offset loop's corner for the droop, the gains
ahead of the first limit and the two limits). This runs on two default ramps and
on one written table that starts at code 0.

Every failed check prints a line starting with ``FAIL`` and counts, and the
testbench ends with ``failures = N``. It also prints ``short_shot_phases``, the
number of phases of the 2 ns shots, and ``missed_short_shots``, the number of
them that started no sequence. Both have rows of the project's own
(``logic_short_shot_phases`` at least 12, ``logic_short_shots`` at most 0).

``bench/logic/reset_tb.sv`` holds two copies of the sequencer whose registers
start unknown. One is reset with its clock stopped, the other with its clock
running through the reset, and all inputs are held at defined levels. Every bit
of ``code`` and ``busy`` is checked for x or z at every clock edge from the first
edge in reset, through a whole default ramp after the release, and the
testbench prints ``unknown_outputs = N``.

``bench/logic/run_logic.sh`` compiles and runs both and prints the four figures.
It is the command of the ``logic`` bench in ``signoff/vga.toml`` (``make logic``
runs it by hand). The model source and its parameters are
``model/vga_model.sv`` and ``model/vga_model_tt.params``, which the variables
``VGA_MODEL_SOURCE`` and ``VGA_MODEL_PARAMS`` can replace.

The fault ``tests/faults/sequencer_restart_dropped.patch`` takes a shot only
while idle. The restart checks and the cycle comparison catch it. The fault
``tests/faults/shot_sampled_on_clock.patch`` feeds the synchroniser from the
shot input itself, as the sequencer did before the capture flop. Run by hand
through ``signoff sim signoff/vga.toml logic``, it missed 10 of the 16 short
shots (every phase before 3 ns, where the 2 ns shot ends before the next edge)
and gave 178 failures.

Flow
----

``flow/run_flow.sh`` takes the RTL through the kit's stock
OpenROAD-flow-scripts on sky130hd (``flow/config.mk``, constraints in
``flow/constraint.sdc``), with every output under ``$SIGNOFF_DIR`` (``make
flow`` uses ``build/flow``). The flow repairs the slow corner (ss, 100 C,
1.60 V) and the fast corner (ff, -40 C, 1.95 V) together, with a hold margin of
0.1 ns. The constraints give a 5 ns clock with a 5% derate, late and early.

The table inputs come from registers of the macro's user on the same clock, and
the code goes to the DAC, so the port delays count from the mean clock arrival
at the sequencer's registers once the tree is built (``at_mean_arrival`` of
``/opt/signoff/sdc.tcl``, which adds a ``-reference_pin``), and from the ideal
clock before it. The table inputs arrive 2 ns late and 0.2 ns early. The code
and ``busy`` must arrive between the clock edge and 2 ns after it
(``set_output_delay`` -max 3 ns and -min 0). Because the budgets move with the
tree, the flow skips the timing repair of its CTS step and runs it in
``flow/post_cts.tcl``, after reading the SDC again on the built tree. The shot
and ``rst_n`` have no clock. Their paths to the capture flop's set pin and to
the reset synchroniser are bounded to 1.5 ns with no hold or removal check, so
OpenSTA's ``check_setup`` lists them as inputs without an input delay, which is
expected.

After the flow, the script times the final layout once per corner, with that
corner's Liberty alone and the flow's extracted parasitics, and reads the
detailed router's DRC report and the antenna checker's summary. It also prints
the earliest (min) and latest (max) arrival of each code bit at its port,
counted from the clock edge at ``clk``, so the tree's latency is in both. The
window ``code_window_ns`` is the latest less the earliest over the five bits,
the worse of the two corners, and it has a row of the project's own
(``flow_code_window``, at most 1 ns). LVS is not run from the flow.

Results from ``make flow``, which took about 4 minutes. ``signoff sim
signoff/vga.toml flow --out build/try/flow`` gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Routing and antenna violations
     - 0
     -
   * - Worst setup slack
     - 0.175 ns
     - 1.391 ns
   * - Worst hold slack
     - 0.380 ns
     - 0.133 ns
   * - Code bits' arrival, earliest to latest
     - 2.182 to 2.833 ns
     - 0.791 to 0.984 ns
   * - ``code_window_ns``
     - 0.650 ns
     - 0.193 ns

The flow's hold repair inserted no buffer. The five bits agree within 7 ps at
either end of the window, so the window is the spread between the early and the
late timing of one bit (clock to output of a rising against a falling code bit,
and the 5% derates on 2.5 ns), not skew between bits.

The worst setup path at the slow corner runs from ``table_step`` through the
shadow table's write decode, with the input's 2 ns counted from the tree's
arrival. The worst hold check at the slow corner is the removal of the reset at
the table registers, from the reset synchroniser's second flop.
