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
     - asynchronous reset, active low
   * - ``shot``
     - in
     - laser shot, asynchronous, any width that one rising clock edge samples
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

``shot`` passes two synchroniser flops and an edge detector. The first code of a
sequence appears on the third rising edge, counting the first edge that samples
``shot`` high as the first. Step 0 lasts its dwell less three cycles (at least
one), which gives back the synchroniser's latency, so step k starts k dwells
after the shot to within one cycle. Every later step lasts its own dwell. After
the last step the code returns to 31 and ``busy`` falls.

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
- shots one clock wide at seeded phases and 2 ns wide across an edge.

For the gain, the testbench places one doublet on ``vin`` in each step (up, then
down by twice as much, 200 ps edges, about 8 ns per half) so that the offset
loop keeps no charge from one step to the next. The output level is sized to
0.1 V from the code's gain. The measured gain, from the difference of the two
halves' mean output, must lie within 1 dB of the level expected from the same
parameter file that the model reads (``gain_db``, the offset loop's corner
``fhp_hz`` for the droop, and ``limit_v``). This runs on two default ramps and
on one written table that starts at code 0.

Every failed check prints a line starting with ``FAIL`` and counts, and the
testbench ends with ``failures = N``.

``bench/logic/reset_tb.sv`` holds two copies of the sequencer whose registers
start unknown. One is reset with its clock stopped, the other with its clock
running through the reset, and all inputs are held at defined levels. Every bit
of ``code`` and ``busy`` is checked for x or z at every clock edge from the first
edge in reset, through a whole default ramp after the release, and the
testbench prints ``unknown_outputs = N``.

``bench/logic/run_logic.sh`` compiles and runs both and prints the two figures.
It is the command of the ``logic`` bench in ``signoff/vga.toml`` (``make logic``
runs it by hand). The model source and its parameters are
``model/vga_model.sv`` and ``model/vga_model_tt.params``, which the variables
``VGA_MODEL_SOURCE`` and ``VGA_MODEL_PARAMS`` can replace.

The fault ``tests/faults/sequencer_restart_dropped.patch`` takes a shot only
while idle. The restart checks and the cycle comparison catch it.

Flow
----

``flow/run_flow.sh`` takes the RTL through the kit's stock
OpenROAD-flow-scripts on sky130hd (``flow/config.mk``, constraints in
``flow/constraint.sdc``), with every output under ``$SIGNOFF_DIR`` (``make
flow`` uses ``build/flow``). The flow repairs the slow corner (ss, 100 C,
1.60 V) and the fast corner (ff, -40 C, 1.95 V) together, with a hold margin of
0.1 ns. The constraints give a 5 ns clock with a 5% derate, late and early.
Table inputs and the reset release come from registers on ``clk`` (2 ns late,
0.2 ns early), and outputs feed a register on ``clk`` (1 ns). The shot has no
clock, so its path to the first synchroniser flop is bounded to 1.5 ns with no
hold check. OpenSTA's ``check_setup`` therefore lists ``shot`` as an input
without an input delay and the synchroniser's D pin as unconstrained, which is
expected.

After the flow, the script times the final layout once per corner, with that
corner's Liberty alone and the flow's extracted parasitics, and reads the
detailed router's DRC report and the antenna checker's summary. LVS is not run
from the flow.

Results from ``signoff sim signoff/vga.toml flow --out build/flow_run2``,
which took 3 minutes:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Routing and antenna violations
     - 0
   * - Worst setup slack, slow
     - 0.231 ns
   * - Worst hold slack, slow
     - 0.244 ns
   * - Worst setup slack, fast
     - 1.288 ns
   * - Worst hold slack, fast
     - 0.133 ns

The worst setup path at the slow corner runs from ``table_step`` through the
shadow table's write decode. At the fast corner it is the shot's bounded path.
