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
``gain_sequencer`` with its table write port tied idle. The code comes back out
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
   * - step k (codes 7 to 31)
     - 56.6 ns + 60 ns (k - 1) after the shot
   * - pulse at step k
     - 18 ns + 2 ns k after the step's expected start
   * - end of the run
     - 545 ns

The code moves two clock edges after the first edge that samples the shot,
plus the delays of the bridges and cells. Step 0 is three cycles short, so
every later step starts within one cycle of k times 60 ns after the shot. The
last step holds code 31, which is also the idle code, so the ramp's end is no
step of its own and exactly eight steps are expected.

The pulses are 1 mV differential, 2 ns at half height with 0.3 ns edges, at
1.1 V common mode through 100 Ohm per side, as in ``bench/pulse_drive.inc``.
Each one starts at least 18 ns after its code step, where the DAC has settled
(bench ``codestep``), and its response is over long before the next step.

Measurement
-----------

The bit waveforms at ``b0`` to ``b4`` are read at half supply. Bits that cross
within 1 ns of each other make one step, so the skew between the bits of one
change gives no extra step. A bit that sits between a fifth and four fifths of
the supply for longer than that fails the run. The figure ``steps`` counts the
code changes within 500 ns of the shot.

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
     - code changes at ``b0`` to ``b4`` within 500 ns of the shot
   * - ``gain_error_db``
     - largest magnitude of pulse gain less AC gain over the eight steps
   * - ``code_stepK``, ``start_stepK_ns``
     - code and start of step K, after the shot
   * - ``gain_stepK_db``, ``ac_gain_stepK_db``, ``gain_error_stepK_db``
     - pulse gain, AC gain and their difference at step K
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

From one run of ``signoff sim signoff/vga.toml sequencer --corner
tt,ss_hot,ss_cold,ss_hot_rlow,ff_hot,ff_cold,ff_cold_rhigh -j 2``, with the
extracted gain cell and the other blocks from their schematics. The bench
found the eight steps of the ramp at every corner, with the codes 3 to 31 in
order, step 0 at 11.5 to 11.7 ns and step 7 at 416.6 to 416.7 ns after the
shot. The simulation time is that of the three ngspice runs of one corner, two
corners at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``steps``
     - ``gain_error_db``
     - step 0, pulse / AC (dB)
     - step 7, pulse / AC (dB)
     - ``baseline_before_mv``
     - ``baseline_mv``
     - step 7 baseline (mV)
     - simulation (s)
   * - ``tt``
     - 8
     - 0.20
     - 5.16 / 5.18
     - 37.69 / 37.70
     - -2.68
     - 2.62
     - -2.24
     - 97
   * - ``ss_hot``
     - 8
     - 0.18
     - 3.60 / 3.63
     - 36.33 / 36.34
     - -2.63
     - 2.57
     - -1.57
     - 95
   * - ``ss_cold``
     - 8
     - 0.29
     - 5.31 / 5.34
     - 37.59 / 37.60
     - -2.63
     - 2.57
     - -1.99
     - 95
   * - ``ss_hot_rlow``
     - 8
     - 0.10
     - 1.24 / 1.26
     - 33.87 / 33.88
     - -2.60
     - 2.54
     - -1.55
     - 100
   * - ``ff_hot``
     - 8
     - 0.09
     - 3.07 / 3.11
     - 35.49 / 35.49
     - -2.85
     - 2.78
     - -2.00
     - 96
   * - ``ff_cold``
     - 8
     - 0.24
     - 5.21 / 5.22
     - 37.59 / 37.60
     - -2.74
     - 2.77
     - -2.77
     - 103
   * - ``ff_cold_rhigh``
     - 8
     - 0.27
     - 5.78 / 5.80
     - 38.06 / 38.05
     - -2.74
     - 2.67
     - -2.33
     - 100

The pulses read up to 0.29 dB below their code's AC gain. The difference is
largest at codes 23 and 27 (steps 5 and 6) and within 0.02 dB at code 31. With
3 mV of offset the output sits near -2.7 mV at code 31 before the shot, and
at the low codes it falls to near zero, so the baseline moves by about 2.6 mV.
Back at code 31 in step 7 it ends 1.6 to 2.8 mV beyond its value before the
shot. We read this as the loop moving its correction during the low codes
towards the larger value that their lower gain needs, which code 31 then
amplifies.
