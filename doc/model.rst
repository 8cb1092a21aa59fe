Real-number model
=================

``model/vga_model.sv`` is a real-number SystemVerilog model of the whole chain for the
sequencer's logic bench and the datasheet. Its input and output are differential volts
and the gain code is the chain's five bits (code 31 is the top gain).

.. code-block:: systemverilog

   `timescale 1ps / 1ps
   module vga_model (input real vin, input logic [4:0] code, output real vout);

It runs on Icarus 13 (``iverilog -g2012``), reads its parameters from a file named by a
plusarg, and takes three module parameters.

.. list-table::
   :header-rows: 1

   * - Plusarg or parameter
     - Meaning
   * - ``+vga_model_params=PATH``
     - parameter file, read at time 0 (missing or garbled: ``$fatal``)
   * - ``+vga_model_seed=N``
     - base seed of the input noise, 1 if not given
   * - ``STEP_PS``
     - time step in ps, 10 by default
   * - ``SEED``
     - the instance's own seed, added to the base seed, 0 by default
   * - ``OFFSET_V``
     - the instance's own output offset in V (a mismatch draw), added to the file's, 0 by default

Each instance also adds a hash of its hierarchical name (``%m``) to its seed, so two
instances never share their noise even with equal ``SEED``.

Equations
---------

At step n the model takes ``vin``, adds input-referred noise of the present code and passes
the sum through the offset loop's high-pass and the chain's low-pass of that code, scaled
to unity at the reference frequency (100 MHz):

.. math::

   x_n = v_{in,n} + \sigma_c\,g_n, \qquad \sigma_c = e_c \sqrt{1 / (2T)}

   H_c(s) = \frac{s}{s + \omega_{hp}} \cdot \frac{\omega_0^2}{s^2 + s\,\omega_0/Q + \omega_0^2},
   \qquad y = \frac{H_c * x}{|H_c(j\,2\pi f_{ref})|}

Two gain stages follow, each limited by a tanh. The front stands for the input stage and
the first cell, the back for the second and third cells and the buffer:

.. math::

   v_1 = L_{1,c} \tanh\!\left(\frac{A_{in,c}\,A_1(v_{ctrl})\,y}{L_{1,c}}\right), \qquad
   v_{out} = L_{2,c} \tanh\!\left(\frac{A_2(v_{ctrl})\,v_1}{L_{2,c}}\right) + V_{os} + V_{os,inst}

Here T is the step, g a standard normal sample (Box-Muller on ``$random``), c the present
code, e_c its noise density, A_in,c the input stage's gain at the code, and L_1,c and
L_2,c the limits at the first cell's output and at the chain's output. A_1 and A_2 are the
first cell's gain and the back's gain, taken from the DAC's level ``vctrl``: between the
levels of two neighbouring codes each is interpolated linearly in dB. Settled at code c the
three gains multiply to the code's gain G_c, so the file's gain column is the gain that the
``ac`` bench reads. The low-pass is discretised by the bilinear transform prewarped at f0,
the high-pass by the plain bilinear transform.

A code change takes effect on the next step. The filters, the noise density, the limits
and the input stage's gain switch at once, as the input stage's switched degeneration
does. The DAC's level moves towards the new code's level as a first-order lag,
v_ctrl += (v_c - v_ctrl)(1 - exp(-T/tau)), so the cells' gains follow the DAC's settling.
For example, a step from code 31 to code 3 drops the level from the supply, and the gain
stays near the top code's until the level falls below code 30's, as in the chain, where the
Rf devices stay off above the replica's level. An unknown code (X or Z bits) prints an
error and holds the last known code. Before the first known code the output is the offset
alone.

Each limit is fitted to a sine. The fundamental of a sine of amplitude A through
L tanh(x/L) falls 1 dB at A = 0.7127 L, where its output amplitude is 0.6352 L
(``fit_model.tanh_1db_output`` computes this from the describing function).

Parameter file
--------------

Plain text, one entry a line. Blank lines and lines starting with ``#`` are skipped, and
every other line must be exactly one of these. Each global is given once and every code
from 0 to 31 once, in any order. The DAC's level must rise with the code.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``reference_hz F``
     - frequency at which the gains hold (100 MHz)
   * - ``offset_v V``
     - static output offset, differential volts
   * - ``dac_tau_s T``
     - time constant of the DAC's settling
   * - ``code N G F0 Q FHP AIN A1 L1 L2 E VCTRL``
     - code N: gain G in dB, low-pass f0 in Hz and Q, high-pass corner in Hz, the input
       stage's and the first cell's gains in dB, the limits at the first cell's output and
       at the output in V, input noise density in V/rtHz, and the DAC's level in V

``model/vga_model_tt.params`` holds the tt corner and is written by ``make model-params``
(its first line says so). The bench writes the file of every corner into its own run
folder as ``vga_model.params``.

Where each parameter comes from
-------------------------------

The ``model`` bench (``model/model_bench.py``) runs at each corner from the blocks' own
netlists and never simulates the closed chain for the fit. Two ngspice runs feed the fit
(``model/fit_model.py``). Every per-code figure comes from a block run at that code, so a
gain step in the input stage shows up in the input stage's own column.

``blocks_ac`` holds three separate benches. Each has its own ``bias_gen`` (unused
outputs into mirror diodes), and all six cells share one ``gain_dac`` driven by DC levels
on its code inputs.

- The front is the 100 ohm source, the input stage, the first cell and the second cell as
  its load. The offset loop's correction pair hangs on s0 as in the chain, with its sense
  held at the cells' common mode.
- The back is a first cell driven at vcm through 100 ohm (noiseless), then the second and
  third cells, the buffer (third cell crossed) and the two 0.5 pF MIM capacitors.
- The return is the offset loop sensing the back's third cell (crossed) and pulling on a
  copy of s0, which is an input stage with its source at rest and a first cell as load.

At every code the run takes an AC sweep from 1 kHz to 10 GHz, the operating point of
``vctrl``, and three ``.noise`` runs over 10 to 400 MHz: the front referred to its
source, and the back at its output and at its first cell's output. After the codes, a
transient steps every code bit from 1 to 0 at 5 ns (code 31 to 0) and records ``vctrl``
with all six Rf gates on it.

``blocks_tran`` drives the front from its source and the back through its first cell,
each with a 100 MHz sine in eight segments of 25 ns, each 1.65 times the one before. The
first segment's amplitude puts 60 mV peak on the first cell's output (front) and on the
chain's output (back), from that code's AC gains. It runs at codes 0, 8, 15, 23, 30 and
31. The back is read from its first cell's output on, so that the second cell sees a real
driver and its drive's common mode moves as in the chain.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run and reduction
   * - gain at 100 MHz, each code
     - product of the node ratios (input stage from the front, first cell from the front,
       second and third cells and buffer from the back) over 1 + T, with T the loop gain
   * - input stage's and first cell's gains
     - the front's s0 over its source and s1 over s0 at 100 MHz
   * - f0, Q, each code
     - least-squares fit of the open-loop product's magnitude down to -4.5 dB, on
       1/|H|^2 - 1 = (1/Q^2 - 2)(f/f0)^2 + (f/f0)^4
   * - high-pass corner, each code
     - -3 dB edge of 1/(1 + T), where T is the return's s0 over the sense voltage times the
       three cells' product
   * - noise density, each code
     - the front's input-referred rms, and the back's output rms less its first cell's
       share (that cell's output rms times the back's gain from there) referred through
       the chain's gain, summed in power and divided by the root of the band
   * - DAC level, each code
     - ``vctrl`` at the operating point
   * - DAC time constant
     - time from the step to 63% of the way to the final level (the level must have
       settled to 1% over the last 5 ns)
   * - limits at codes 0, 8, 15, 23, 30 and 31
     - least-squares fit of L to the compression of every segment 0.05 to 2 dB below the
       first segment's gain, relative to the first segment, so that a first segment that
       is already a little compressed counts too
   * - limits at the other codes
     - geometric interpolation between the two fitted codes around the code
   * - offset
     - operating point of ``blocks_tran`` at code 31, the buffer's output difference less
       its DC gain times its input difference

The corners carry no mismatch, so the offset comes out at picovolts. The chain's offset of
a few millivolts is a mismatch figure (``offset`` bench), which an instance takes through
``OFFSET_V``.

Comparison with the chain
-------------------------

The bench then writes a copy of the file with the noise off and runs the model in Icarus
(``model/model_tb.sv``) at codes 0, 15, 30 and 31 with a 1 mV sine at 100 MHz. It takes
each gain from the fundamentals over 100 to 300 ns. It runs the whole chain (``vga`` with
the drive of ``bench/drive.inc``) in AC at the same codes and prints
``gain_error_cN_db``, the magnitude of the model's gain less the chain's.
``gain_error_db`` is the top code's, for the row ``model_agreement``.

For the 1 dB point at codes 0 and 31 the model first runs a wide stepped sine, which gives
its input amplitude at 1 dB. The chain and the model then both take a 100 MHz sine in nine
segments of 30 ns at 0.1, 0.5, 0.71, 0.84, 1.0, 1.19, 1.41, 2.0 and 4.0 times that
amplitude, and each 1 dB swing is read from its own run as in the ``p1db`` bench (first
segment as the small-signal gain, 10 ns of settling in each segment).
``p1db_error_cN_db`` is the magnitude in dB of the model's swing over the chain's. The
steps are fine around the model's point and coarse beyond it, so a chain that compresses
up to about 10 dB later than the model is still read.

.. list-table::
   :header-rows: 1

   * - Row (project's own)
     - Figure
     - Limit
   * - ``model_gain_code0``, ``model_gain_code15``, ``model_gain_code30``
     - ``gain_error_c0_db``, ``gain_error_c15_db``, ``gain_error_c30_db``
     - at most 0.7 dB
   * - ``model_p1db_code0``, ``model_p1db_code31``
     - ``p1db_error_c0_db``, ``p1db_error_c31_db``
     - at most 1 dB

Results
-------

From ``signoff sim signoff/vga.toml model --corner tt --out build/try/model2``, with the
gain cell's extracted netlist and the other blocks from their schematics. The bench took
361 s of one core, of which 292 s were the two block runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Chain
     - Error
   * - gain at code 0
     - 2.267 dB
     - 2.268 dB
     - 0.0002 dB
   * - gain at code 15
     - 18.549 dB
     - 18.552 dB
     - 0.003 dB
   * - gain at code 30
     - 36.685 dB
     - 36.730 dB
     - 0.045 dB
   * - gain at code 31
     - 37.690 dB
     - 37.701 dB
     - 0.012 dB
   * - 1 dB swing at code 0
     - 0.148 Vppd
     - 0.132 Vppd
     - 0.99 dB
   * - 1 dB swing at code 31
     - 1.365 Vppd
     - 1.390 Vppd
     - 0.15 dB

.. list-table::
   :header-rows: 1

   * - Code
     - L1 (first cell's output)
     - L2 (output)
     - Noise density
     - ``vctrl``
   * - 0
     - 0.346 V
     - 0.184 V
     - 6.68 nV/rtHz
     - 0.514 V
   * - 15
     - 0.435 V
     - 0.250 V
     - 3.19 nV/rtHz
     - 0.732 V
   * - 30
     - 0.682 V
     - 0.481 V
     - 2.51 nV/rtHz
     - 1.018 V
   * - 31
     - 1.245 V
     - 1.080 V
     - 2.50 nV/rtHz
     - 1.800 V

The DAC's time constant came out at 0.84 ns. The upper band edge at the top code is
724 MHz in the model and 725 MHz in the chain, and the lower edge 0.391 and 0.390 MHz.

At code 0 both stages compress, and the chain compresses more at low levels than the two
tanh stages: 0.51 dB below its small-signal gain at 46 mV peak output against the model's
0.36 dB. The model's 1 dB swing is therefore 0.99 dB above the chain's, which just meets
the row at tt.

The other corners come from ``signoff sim signoff/vga.toml model --corner
ss_cold,ff_cold,ss_hot --out build/try/model_a`` and ``--corner
ff_hot,ss_hot_rlow,ff_cold_rhigh --out build/try/model_b``, each corner taking 350 to
409 s of one core.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
     - ss_hot_rlow
     - ff_cold_rhigh
   * - ``gain_error_c0_db``
     - 0.000
     - 0.004
     - 0.000
     - 0.004
     - 0.002
     - 0.002
     - 0.000
   * - ``gain_error_c15_db``
     - 0.003
     - 0.006
     - 0.003
     - 0.013
     - 0.003
     - 0.003
     - 0.005
   * - ``gain_error_c30_db``
     - 0.045
     - 0.032
     - 0.053
     - 0.059
     - 0.014
     - 0.019
     - 0.064
   * - ``gain_error_db``
     - 0.012
     - 0.011
     - 0.013
     - 0.021
     - 0.004
     - 0.009
     - 0.015
   * - ``model_p1db_c0_vppd``
     - 0.148
     - 0.151
     - 0.144
     - 0.100
     - 0.191
     - 0.145
     - 0.123
   * - ``chain_p1db_c0_vppd``
     - 0.132
     - 0.135
     - 0.130
     - 0.090
     - 0.174
     - 0.136
     - 0.107
   * - ``p1db_error_c0_db``
     - 0.99
     - 0.96
     - 0.92
     - 0.86
     - 0.81
     - 0.56
     - 1.18
   * - ``model_p1db_c31_vppd``
     - 1.365
     - 1.218
     - 1.292
     - 1.021
     - 1.689
     - 1.065
     - 1.229
   * - ``chain_p1db_c31_vppd``
     - 1.390
     - 1.177
     - 1.324
     - 1.016
     - 1.683
     - 1.053
     - 1.208
   * - ``p1db_error_c31_db``
     - 0.15
     - 0.30
     - 0.21
     - 0.04
     - 0.03
     - 0.10
     - 0.15
   * - ``model_dac_tau_ns``
     - 0.84
     - 1.01
     - 0.69
     - 1.23
     - 0.75
     - 0.90
     - 0.73
   * - ``model_noise_c0_nv``
     - 6.68
     - 9.42
     - 5.53
     - 6.06
     - 9.03
     - 10.14
     - 6.04
   * - ``model_noise_c31_nv``
     - 2.50
     - 3.33
     - 2.04
     - 2.16
     - 3.18
     - 3.20
     - 2.27
   * - ``bench_s``
     - 361
     - 374
     - 409
     - 404
     - 350
     - 355
     - 407

Every gain row holds at every corner, the worst being 0.064 dB (code 30,
ff_cold_rhigh). The 1 dB point at code 31 is within 0.30 dB everywhere. At code 0 the model's
swing lies 0.56 to 1.18 dB above the chain's, and ``model_p1db_code0`` is missed at
ff_cold_rhigh (1.18 dB). The design notes ("Model's 1 dB point at code 0") give the
three attempts.

Fault
-----

``tests/faults/buffer_on_second_cell.patch`` wires the output buffer to the second cell's
outputs in ``vga``. The chain loses the third cell's gain, and the block-fitted model keeps
it. With the patch applied to a copy of the project, ``signoff sim signoff/vga.toml model
--corner tt`` gave 29.06 dB for the chain against 37.69 dB for the model, so
``gain_error_db`` was 8.63 dB and ``model_agreement`` failed as it should (the rows at
codes 0, 15 and 30 and at the 1 dB point of code 0 failed too).
