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

At step n the model takes ``vin`` from a delay line, adds input-referred noise of the
present code and passes the sum through the offset loop's high-pass and the chain's
low-pass of that code, scaled to unity at the reference frequency (100 MHz):

.. math::

   x_n = v_{in,n-D_c} + \sigma_c\,g_n, \qquad D_c = \mathrm{round}(d_c / T), \qquad
   \sigma_c = e_c \sqrt{1 / (2T)}

   H_c(s) = \frac{s}{s + \omega_{hp}} \cdot \frac{\omega_0^2}{s^2 + s\,\omega_0/Q + \omega_0^2},
   \qquad y = \frac{H_c * x}{|H_c(j\,2\pi f_{ref})|}

Two gain stages follow, each limited by a tanh. The front stands for the input stage and
the first cell, the back for the second and third cells and the buffer:

.. math::

   v_1 = L_{1,c} \tanh\!\left(\frac{A_{in,c}\,A_1(v_{ctrl})\,y}{L_{1,c}}\right), \qquad
   v_{out} = L_{2,c} \tanh\!\left(\frac{A_2(v_{ctrl})\,v_1}{L_{2,c}}\right) + V_{os} + V_{os,inst}

Here T is the step, g a standard normal sample (Box-Muller on ``$random``), c the present
code, d_c its excess delay and D_c that delay in whole steps, e_c its noise density, A_in,c
the input stage's gain at the code, and L_1,c and L_2,c the limits at the first cell's
output and at the chain's output. A_1 and A_2 are the first cell's gain and the back's
gain, taken from the DAC's level ``vctrl``. The DAC's map is a sawtooth, where the string
climbs back up at each of the input stage's switches and several codes share a tap, so the
cells' gains are tabled against the level and not the code. The model sorts the 32 codes by
their levels and interpolates A_1 and A_2 linearly in dB between neighbouring levels. It
then adds the table's move away from the present code's own level to that code's own A_1
and A_2. Settled at code c the three gains therefore multiply to exactly the code's gain
G_c, even where two codes on one tap have slightly different cell gains in the block runs,
so the file's gain column is the gain that the ``ac`` bench reads. The low-pass is
discretised by the bilinear transform prewarped at f0, the high-pass by the plain bilinear
transform.

The excess delay stands for the phase that the blocks show beyond the model's two filters,
which a second-order low-pass and a first-order high-pass cannot carry. Without it the
model's output would lead the chain's. The delay line holds 4096 steps, so at the default
10 ps step a code may carry up to about 41 ns.

A code change takes effect on the next step. The filters, the delay, the noise density,
the limits and the input stage's gain switch at once, as the input stage's switched
degeneration does. The DAC's level moves towards the new code's level as a first-order lag,
v_ctrl += (v_c - v_ctrl)(1 - exp(-T/tau)), so the cells' gains follow the DAC's settling.
For example, a step from code 31 to code 3 switches the input stage's five steps in at
once and drops the level from the supply to code 3's tap. The cells' gain stays near the
top code's until the level falls below code 30's, as in the chain, where the Rf devices
stay off above the replica's level. An unknown code (X or Z bits) prints an
error and holds the last known code. Before the first known code the output is the offset
alone.

Each limit is fitted to a sine. The fundamental of a sine of amplitude A through
L tanh(x/L) falls 1 dB at A = 0.7127 L, where its output amplitude is 0.6352 L
(``fit_model.tanh_1db_output`` computes this from the describing function).

Parameter file
--------------

Plain text, one entry a line. Blank lines and lines starting with ``#`` are skipped, and
every other line must be exactly one of these. Each global is given once and every code
from 0 to 31 once, in any order. No DAC level may lie below zero, and the fit also refuses
levels that span less than 10 mV. A code line without the delay, a negative delay or one
longer than the delay line is refused.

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
   * - ``code N G F0 Q FHP AIN A1 L1 L2 E VCTRL DELAY``
     - code N: gain G in dB, low-pass f0 in Hz and Q, high-pass corner in Hz, the input
       stage's and the first cell's gains in dB, the limits at the first cell's output and
       at the output in V, input noise density in V/rtHz, the DAC's level in V, and the
       excess delay in s (``delay_s``)

``model/vga_model_tt.params`` holds the tt corner and is written by ``make model-params``
(its first line says so). The bench writes the file of every corner into its own run
folder as ``vga_model.params``.

Where each parameter comes from
-------------------------------

The ``model`` bench (``model/model_bench.py``) runs at each corner from the blocks' own
netlists and never simulates the closed chain for the fit. Every per-code figure comes from
a block run at that code, so a gain step in the input stage shows up in the input stage's
own column.

The bench runs its ngspice decks side by side, up to eight at once, each on one thread.
First come the chain's pulse (``chain_pulse``), the chain's AC (``chain_ac``), the DAC's
step (``dac_step``) and eight ``blocks_ac`` decks, which split the 32 codes between them. Then
each code of the block transients has a ``blocks_tran`` deck of its own. The fit
(``model/fit_model.py``) reads the block decks. After the model's own runs in Icarus, each
code of the 1 dB comparison has a chain transient of its own (``chain_tran``).

``blocks_ac`` holds three benches, the front, the back and the return. Two ``bias_gen``
instances serve them. One biases the front and also feeds the DAC and the return's first
cell, and the other biases the back and also feeds the return's offset loop and input
stage. Outputs that no block takes end in mirror diodes. The cells share one ``gain_dac``
driven by DC levels on its code inputs, and the same levels b2 to b4 switch every input
stage's degeneration, as in ``vga_core``. Every third cell has its Rf gate on vdd as in the
chain, and the other cells follow ``vctrl``.

- The front is the 100 ohm source, the input stage, the first cell and the second cell as
  its load. The offset loop's sense is held at the cells' common mode, and both of the
  input stage's auxiliary gates sit on the loop's ``ref``. That is where the settled loop
  leaves them in a corner without mismatch. The open integrator would rest at the OTA's
  own balance instead, which unbalances the auxiliary pair.
- The back is a first cell driven at vcm through 100 ohm (noiseless), then the second and
  third cells, the buffer (third cell crossed) and the two 0.5 pF MIM capacitors.
- The return is the offset loop sensing the back's third cell (crossed) and driving the
  auxiliary pair (``int`` and ``ref``) of a copy of the front, which is an input stage with
  its source at rest and a first cell as load.

At each of its codes a ``blocks_ac`` deck takes an AC sweep from 1 kHz to 10 GHz, the
operating point of ``vctrl``, and three ``.noise`` runs over 10 to 400 MHz: the front
referred to its source, and the back at its output and at its first cell's output. The
``dac_step`` deck holds the front alone (``model/blocks_front.inc``), so that the DAC drives
the Rf gates of two cells as the chain's ``vctrl`` does, and steps every code bit from 1 to
0 at 5 ns (code 31 to 0), recording ``vctrl``.

``blocks_tran`` drives the front from its source and the back through its first cell,
each with a 100 MHz sine in eight segments of 25 ns, each 1.65 times the one before. The
first segment's amplitude puts 60 mV peak on the first cell's output (front) and on the
chain's output (back), from that code's AC gains. It runs at codes 0, 8, 15, 23, 30 and
31. The back is read from its first cell's output on, so that the second cell sees a real
driver and its drive's common mode moves as in the chain. The back's offset loop drives
an input stage at rest, whose inputs have a 100 ohm source of their own.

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
       ``1/|H|^2 - 1 = (1/Q^2 - 2)(f/f0)^2 + (f/f0)^4``
   * - high-pass corner, each code
     - -3 dB edge of 1/(1 + T), where T is the return's s0 over the sense voltage times the
       three cells' product
   * - noise density, each code
     - the front's input-referred rms, and the back's output rms less its first cell's
       share (that cell's output rms times the back's gain from there) referred through
       the chain's gain, summed in power and divided by the root of the band
   * - DAC level, each code
     - ``vctrl`` at the operating point
   * - excess delay, each code
     - the phase of the blocks' closed-loop product over the model's filters, fitted by
       least squares as a delay against angular frequency over 20 to 800 MHz. A lead of
       1 ps or more stops the fit, and a smaller one counts as no delay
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

The pulse is compared in time. The ``chain_pulse`` deck runs the whole chain at the top
code with the ``pulse`` bench's own drive (``bench/pulse_drive.inc``, a 1 mV differential
pulse 2 ns wide at half height, starting at 10 ns, in 10 ps steps). The model, noise off,
is then driven at the top code by the same source wave, read from the chain's run and
followed linearly between its points. Both outputs are reduced as the ``pulse`` bench
reduces its own: the plateau gain (the output's mean over the later part of the pulse
against the source's), the peak, and the delay between the source's and the output's
half-height crossings. The bench prints ``pulse_gain_error_db`` (magnitude of the model's
plateau gain less the chain's), ``pulse_peak_error_db`` (magnitude in dB of the model's
peak over the chain's) and ``pulse_delay_error_ps`` (magnitude of the model's delay less
the chain's), with both gains and both delays beside them. No row judges these figures
yet.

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

The tables come from the ``model`` bench of the CI run of commit 9669127, at every corner,
with the gain cell's extracted netlist and the other blocks from their schematics, and from
``model/vga_model_tt.params``, which ``make model-params`` wrote on the same netlist. Both
are written by ``doc/model_results.py`` (``make datasheet``).

.. include:: model_results.inc

Every gain row holds at every corner, the worst being 0.27 dB (code 0, ss_hot_rlow), and
the 1 dB point at code 31 is within 0.42 dB (ff_hot). The pulse's delay at half height
agrees within 19 ps (ss_hot), its plateau gain within 0.15 dB and its peak within 0.28 dB.
At code 0 the model's swing lies 0.30 to 2.71 dB above the chain's, so
``model_p1db_code0`` is missed at five corners. The design notes ("Model's 1 dB point at
code 0 on the new front") give the cause as far as it was found and three refits.

On the present string (the tap map in ``circuit/gain_dac.spice``) codes 7, 15 and 23 sit
on taps 10, 17 and 15, counted up from ``vlow``, and code 15 is held on a high tap because
the Rf devices compress most in mid range. A tap still serves codes in several front
states (tap 10 serves codes 7, 13, 16, 21 and 25), and at each front switch the string
climbs back up, for example from tap 8 at code 24 to tap 15 at code 23. The limits at the
codes between the fitted ones (0, 8, 15, 23, 30 and 31) are interpolated across the front
switches, so they are rough there. At code 0 the input-referred noise is about 50 nV/rtHz,
because the input stage's gain there is below one.

Fault
-----

``tests/faults/buffer_on_second_cell.patch`` wires the output buffer to the second cell's
outputs in ``vga``. The chain loses the third cell's gain and its output turns over, while
the block-fitted model keeps both. With the patch applied to a copy of the project (commit
c7db226, before the delay fit's band was widened), ``signoff sim signoff/vga.toml
model --corner tt --samples 0`` gave 26.49 dB for the chain against 35.16 dB for the model,
so ``gain_error_db`` was 8.67 dB and ``model_agreement`` failed as it should. Every other
model row failed too, the pulse's polarity among them. Each pulse is read with its own
polarity, so an inverted chain gives figures that fail rather than a run that stops.
