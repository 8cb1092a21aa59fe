Sequencer on the whole chain
============================

The command bench ``sequencer`` runs the time-gain sequencer's RTL
(``gain_sequencer``) in ngspice's ``d_cosim`` code model, with Icarus Verilog as
the digital simulator, and lets it drive the gain code of the whole transistor
chain. At each corner it checks that the code steps through the default ramp
after a shot, that a small pulse at every step sees the gain of its code, and how
far the output baseline moves at each step when the offset loop holds 3 mV of
offset. It is started by ``python3 bench/sequencer.py`` from ``signoff/vga.toml``
and by hand with ``make sequencer CORNER=tt``.

Co-simulation
-------------

The clock, reset and shot are analog sources with 100 ps edges, each through
50 Ohm into an ``adc_bridge``. The bridges go into the wrapper
``sequencer_cosim`` (``bench/sequencer_cosim.sv``), which holds
``gain_sequencer``. Its table write port is idle but for one write, five clock
edges after ``rst_n`` rises (three after the sequencer leaves reset), which
gives step 7 code 30 in place of 31. The default ramp ends on the idle code 31,
where a step that was never taken would not show, so the bench's ramp ends on
a code of its own. The code comes back out
through a ``dac_bridge`` and two kit cells per bit into the DAC's inputs
``b0`` to ``b4``. The cells run from their own supply ``vddd``, as in
``bench/drive.inc``.

.. list-table::
   :header-rows: 1

   * - Stage
     - Model
     - Setting
   * - control inputs
     - ``adc_bridge``
     - one threshold at half supply (``in_low`` = ``in_high``), 50 ps delay
   * - sequencer
     - ``d_cosim``, ``simulation="ivlng"``
     - 350 ps output delay, of the order of a kit flip-flop's clock to output
   * - code outputs
     - ``dac_bridge``
     - 0 V to supply, 100 ps edges
   * - code drivers
     - ``sky130_fd_sc_hd__inv_1``, then ``sky130_fd_sc_hd__buf_2``
     - from ``vddd``

The delays and edges are the same at every corner. The bridges use a single
threshold because a bridge with two thresholds outputs an unknown while its
input is between them, and Verilog counts both 0 to x and x to 1 as rising
edges, so the sequencer would see two clock edges per cycle.

The wrapper presents the code inverted (``code_n``), and the kit inverter
restores it ahead of the buffer. This is needed because ``d_cosim`` holds every
output at zero during the operating point, before the Verilog has run. With the
code taken straight through, the chain's operating point would be solved at
code 0, and the offset loop would then start from the error that the low code
stores, which is the hazard that the idle code 31 avoids. Inverted, the zeros
read as code 31, which is the reset code.

The vector ports map in the order written, the first node to the most
significant bit, so ``[drst dshot dclk]`` gives ``controls[2]`` = ``rst_n``,
``controls[1]`` = shot and ``controls[0]`` = clock, and
``[dn4 dn3 dn2 dn1 dn0]`` takes ``code_n[4]`` first.

Every ngspice run holds a single analysis, because the Icarus simulation
inside ``d_cosim`` cannot be started a second time (an ``op`` ahead of the
``tran`` leaves the transient without its digital model). The RTL is compiled
with ``iverilog -g2012`` into the run's folder at every corner.

Timing
------

.. list-table::
   :header-rows: 1

   * - Event
     - Time
   * - clock
     - 200 MHz, first rising edge at 1 ns
   * - reset released
     - 10 ns (low from the start)
   * - shot
     - 40 ns, high for 20 ns
   * - step 0 (code 3)
     - 11.6 ns after the shot
   * - step k (codes 7 to 27, then 30)
     - 56.6 ns + 60 ns (k - 1) after the shot
   * - return to code 31
     - 476.6 ns after the shot
   * - early pulse at step k
     - 3 ns + 1 ns k after the step's expected start
   * - pulse at step k
     - 26 ns + 2 ns k after the step's expected start
   * - end of the run
     - 545 ns

The code moves two clock edges after the first edge that samples the shot,
plus the delays of the bridges and cells. Step 0 is three cycles short, so
every later step starts within one cycle of k times 60 ns after the shot.

The early pulses fall 2.4 to 9.4 ns after the code reaches the DAC's inputs,
while ``vctrl`` is still settling (its time constant is up to 2 ns), and the
later ones after it has settled.

The pulses are 1 mV differential, 2 ns at half height with 0.3 ns edges, at
1.1 V common mode through 100 Ohm per side, as in ``bench/pulse_drive.inc``.
Each later pulse starts at least 26 ns after its code step, where the DAC has
settled (bench ``codestep``), and the response of each pulse is over at least
5 ns before the next pulse's window and 15 ns before the next step. The second
transient, on ``vga_offset``, carries the later pulses only.

Measurement
-----------

The bit waveforms at ``b0`` to ``b4`` are read at half supply. Bits that cross
within 1 ns of each other make one step, so the skew between the bits of one
change gives no extra step. A bit that sits between a fifth and four fifths of
the supply for longer than that fails the run. The figure ``steps`` counts the
code changes within 500 ns of the shot up to the return to the idle code 31,
which is no step of the ramp. A ramp that lost a step therefore reads 7.

Each pulse's gain is its output plateau over its source plateau
(``pulse_figures`` of ``bench/measure.py``). It is compared with the gain at
100 MHz of the code found at that step, from an AC run of the same chain with
the code set through the same kit buffers from DC levels. A step whose code has
no AC gain fails the run, so a swapped bit order cannot pass. A run by hand at
tt with the ``d_cosim`` output vector written in reverse order stopped with
step 0 read as code 24.

The second transient repeats the sequence on ``vga_offset``, which is built
from ``vga`` with a 3 mV source between ``s3n`` and the offset loop's input
``senp``. Its baseline is the mean differential output from 10 ns after each
code step to 1 ns before the step's pulse, less the mean over the 15 ns before
the shot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``steps``
     - code changes at ``b0`` to ``b4`` within 500 ns of the shot, before the return to code 31
   * - ``gain_error_db``
     - largest magnitude of pulse gain less AC gain over the eight steps
   * - ``code_stepK``, ``start_stepK_ns``
     - code and start of step K, after the shot
   * - ``gain_stepK_db``, ``ac_gain_stepK_db``, ``gain_error_stepK_db``
     - pulse gain, AC gain and their difference at step K
   * - ``early_delay_stepK_ns``, ``early_gain_error_stepK_db``
     - start of the early pulse after step K, and its gain less the AC gain
   * - ``early_gain_error_db``
     - largest magnitude of the early pulses' gain errors, printed only
   * - ``baseline_before_mv``
     - output baseline before the shot, 3 mV offset
   * - ``baseline_stepK_mv``, ``baseline_mv``
     - baseline at step K less that before the shot, and its largest magnitude

The transient runs with a 40 ps step limit. At tt the pulse gains at 40 ps,
20 ps and 10 ps agree within 0.01 dB. A run at 5 ps stopped at 276 ns with a
time step too small in the DAC (at the step from code 15 to 19), so 5 ps was
not compared.

Results
-------

From ``signoff sim signoff/vga.toml sequencer --corner tt --out
build/try/seq``, with the extracted gain cell and the other blocks from their
schematics. The three ngspice runs took 88 s. The bench found the eight steps
with codes 3 to 27 and 30 in order, step 0 at 11.6 ns and step 7 at 416.6 ns
after the shot.

.. list-table::
   :header-rows: 1

   * - Step
     - Code
     - Pulse / AC gain (dB)
     - Early pulse after the step (ns)
     - Early pulse less AC gain (dB)
     - Baseline (mV)
   * - 0
     - 3
     - 5.16 / 5.18
     - 2.42
     - +0.83
     - 2.62
   * - 1
     - 7
     - 9.32 / 9.34
     - 3.41
     - -0.08
     - 2.57
   * - 2
     - 11
     - 13.78 / 13.81
     - 4.42
     - -0.07
     - 2.46
   * - 3
     - 15
     - 18.50 / 18.55
     - 5.41
     - -0.08
     - 2.26
   * - 4
     - 19
     - 23.39 / 23.50
     - 6.41
     - -0.11
     - 1.87
   * - 5
     - 23
     - 28.36 / 28.53
     - 7.41
     - -0.15
     - 1.11
   * - 6
     - 27
     - 33.23 / 33.43
     - 8.42
     - -0.19
     - -0.24
   * - 7
     - 30
     - 36.60 / 36.73
     - 9.42
     - -0.13
     - -1.71

``gain_error_db`` was 0.20 dB, ``steps`` 8 and ``baseline_mv`` 2.62 mV, with
the baseline at -2.68 mV before the shot. The early pulse of step 0, 2.4 ns
after the step from code 31 to 3, reads 0.83 dB high, because ``vctrl`` is
still on its way down from the supply and the gain has not yet fallen to
code 3's. From step 1 on, the early pulses read within 0.06 dB of the late
ones, so the steps of four codes settle within about 3 ns. The other corners
were not run with this version of the bench. The version before it (pulses
18 ns after each step, step 7 at code 31) ran at the seven corners of
``signoff/vga.toml`` with ``gain_error_db`` of 0.09 to 0.29 dB and
``baseline_mv`` of 2.54 to 2.78 mV.

With 3 mV of offset the output sits near -2.7 mV at code 31 before the shot,
and at the low codes it falls to near zero, so the baseline moves by about
2.6 mV. We read this as the loop moving its correction during the low codes
towards the larger value that their lower gain needs, which the higher codes
then amplify.
