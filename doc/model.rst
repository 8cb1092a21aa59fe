Real-number model
=================

``model/vga_model.sv`` is a real-number SystemVerilog model of the whole chain for the
sequencer's logic bench and the datasheet. Its input and output are differential volts
and the gain code is the chain's five bits (code 31 is the top gain).

.. code-block:: systemverilog

   `timescale 1ps / 1ps
   module vga_model (input real vin, input logic [4:0] code, output real vout);

It runs on Icarus 13 (``iverilog -g2012``) and needs two plusargs.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - ``+vga_model_params=PATH``
     - parameter file, read at time 0 (missing or garbled: ``$fatal``)
   * - ``+vga_model_seed=N``
     - seed of the input noise, 1 if not given

Equations
---------

The model advances every 10 ps. At step n it takes ``vin``, adds input-referred noise and
passes the sum through the offset loop's high-pass and the chain's low-pass of the present
code:

.. math::

   x_n = v_{in,n} + \sigma\,g_n, \qquad \sigma = e_n \sqrt{1 / (2T)}

   H(s) = \frac{s}{s + \omega_{hp}} \cdot \frac{\omega_0^2}{s^2 + s\,\omega_0/Q + \omega_0^2}

   u = k\,(H * x), \qquad k = \frac{10^{G/20}}{|H(j\,2\pi f_{ref})|}

   v_{out} = L \tanh(u / L) + V_{os}

Here T is the 10 ps step, g a standard normal sample (Box-Muller on ``$random``), e the
noise density in V/rtHz, G the code's gain in dB at the reference frequency (100 MHz), L
the output limit and V_os the static output offset. The scale k puts the response exactly
on G at 100 MHz, so the file's gain column is the gain that the ``ac`` bench reads. The
low-pass is discretised by the bilinear transform prewarped at f0, the high-pass by the
plain bilinear transform. A density of 0 turns the noise off.

A new code takes effect on the next step. The filter states are kept, so the output moves
on from where it was, but the DAC's own settling (``codestep`` bench) is not modelled. An
unknown code (X or Z bits) prints an error and holds the last known code. Before the first
known code the output is the offset alone.

The limit is fitted to a sine. The fundamental of a sine of amplitude A through
L tanh(x/L) falls 1 dB at A = 0.7127 L, where its output amplitude is 0.6352 L
(``fit_model.tanh_1db_output`` computes this from the describing function). The static
point, tanh(a)/a at -1 dB, lies at a = 0.6125 and would put L 16% too high.

Parameter file
--------------

Plain text, one entry a line. Blank lines and lines starting with ``#`` are skipped, and
every other line must be exactly one of these. Each global is given once and every code
from 0 to 31 once, in any order.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``reference_hz F``
     - frequency at which the gains hold (100 MHz)
   * - ``limit_v L``
     - tanh output limit, differential volts
   * - ``noise_v_rthz E``
     - input-referred white noise density, V/rtHz
   * - ``offset_v V``
     - static output offset, differential volts
   * - ``code N G F0 Q FHP``
     - code N: gain G in dB, low-pass f0 in Hz and Q, high-pass corner in Hz

``model/vga_model_tt.params`` holds the tt corner and is written by ``make model-params``
(its first line says so). The bench writes the file of every corner into its own run
folder as ``vga_model.params``.

Where each parameter comes from
-------------------------------

The ``model`` bench (``model/model_bench.py``) runs at each corner from the blocks' own
netlists and never simulates the closed chain for the fit. Two ngspice runs feed the fit
(``model/fit_model.py``).

``blocks_ac`` holds three separate benches. Each has its own ``bias_gen`` (unused
outputs into mirror diodes), and all cells share one ``gain_dac`` driven by DC levels on
its code inputs. The run sweeps every code from 1 kHz to 10 GHz.

- The front is the 100 ohm source, the input stage, the first cell and the second cell as
  its load. The offset loop's correction pair hangs on s0 as in the chain, with its sense
  held at the cells' common mode.
- The back is a first cell driven at vcm through 100 ohm, then the second and third cells,
  the buffer (third cell crossed) and the two 0.5 pF MIM capacitors.
- The return is the offset loop sensing the back's third cell (crossed) and pulling on a
  copy of s0, which is an input stage with its source at rest and a first cell as load.

``blocks_tran`` is the second cell driven at vcm through 100 ohm, the third cell, the buffer
and the sampling capacitors at the top code. The offset loop's sense sits on s3. A 100 MHz
sine steps up by 1.3 every 30 ns, from 10 mV to 303 mV peak.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run and reduction
   * - gain at 100 MHz, each code
     - product of the node ratios (input stage from the front, first cell from the front,
       second and third cells and buffer from the back) over 1 + T, with T the loop gain
   * - f0, Q, each code
     - least-squares fit of the open-loop product's magnitude down to -4.5 dB, on
       1/|H|^2 - 1 = (1/Q^2 - 2)(f/f0)^2 + (f/f0)^4
   * - high-pass corner, each code
     - -3 dB edge of 1/(1 + T), where T is the return's s0 over the sense voltage times the
       three cells' product
   * - noise density
     - ``.noise`` of the front at the top code with the source resistors noiseless,
       integrated over 10 to 400 MHz and divided by the root of the band
   * - limit
     - 1 dB point of the ``blocks_tran`` sine (as ``bench/measure.py p1db``), turned into L
   * - offset
     - operating point of ``blocks_tran``, the buffer's output difference less its DC
       gain times its input difference

The noise density is an estimate from ``.noise`` of the front alone. The second and third
cells and the buffer add to it in the chain, by about 4% in density at ss_hot (see below).
The corners carry no mismatch, so the offset comes out at picovolts to nanovolts. The chain's
offset of a few millivolts is a mismatch figure (``offset`` bench).

The bench then writes a copy of the file with the noise off and runs the model in Icarus
(``model/model_tb.sv``) at the top code with a 1 mV sine at 100 MHz. It takes the gain
from the fundamentals over 100 to 300 ns. Last, it runs the whole chain (``vga`` with the
drive of ``bench/drive.inc``) at the top code in an AC run and prints ``gain_error_db``,
the magnitude of the model's gain less the chain's. The row ``model_agreement`` takes it.

Results
-------

From ``signoff sim signoff/vga.toml model --corner tt,ss_hot,ff_cold,ss_cold,ff_hot,ss_hot_rlow,ff_cold_rhigh -j 2``,
with the gain cell's extracted netlist. The chain's figures come from the bench's own AC run
of the whole chain at the top code (``chain_ac``), and the model's edges from its fitted
response. Each corner took 66 to 82 s of one core.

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
   * - ``gain_error_db``
     - 0.011
     - 0.012
     - 0.012
     - 0.021
     - 0.004
     - 0.009
     - 0.016
   * - ``model_gain_db`` (Icarus, 1 mV)
     - 37.69
     - 36.33
     - 37.59
     - 37.58
     - 35.48
     - 33.87
     - 38.04
   * - ``chain_gain_db`` (whole chain)
     - 37.70
     - 36.34
     - 37.60
     - 37.60
     - 35.49
     - 33.88
     - 38.05
   * - ``model_range_db``
     - 35.4
     - 35.5
     - 35.3
     - 35.6
     - 35.0
     - 35.2
     - 35.4
   * - ``model_min_step_db``
     - 0.95
     - 0.91
     - 0.80
     - 0.57
     - 0.85
     - 0.85
     - 0.77
   * - ``model_f_high_mhz``
     - 724
     - 591
     - 872
     - 638
     - 794
     - 771
     - 632
   * - ``chain_f_high_mhz``
     - 725
     - 591
     - 877
     - 641
     - 799
     - 777
     - 636
   * - ``model_f_low_mhz``
     - 0.391
     - 0.267
     - 0.513
     - 0.368
     - 0.325
     - 0.277
     - 0.410
   * - ``chain_f_low_mhz``
     - 0.390
     - 0.266
     - 0.512
     - 0.367
     - 0.324
     - 0.277
     - 0.409
   * - ``model_f0_mhz``
     - 858
     - 700
     - 1040
     - 748
     - 951
     - 881
     - 781
   * - ``model_q``
     - 0.61
     - 0.60
     - 0.60
     - 0.61
     - 0.60
     - 0.63
     - 0.59
   * - ``model_noise_nv`` (front)
     - 2.42
     - 3.24
     - 1.97
     - 2.10
     - 3.07
     - 3.07
     - 2.21
   * - ``block_p1db_vppd``
     - 1.39
     - 1.17
     - 1.33
     - 1.02
     - 1.68
     - 1.05
     - 1.21
   * - ``model_limit_v``
     - 1.09
     - 0.92
     - 1.05
     - 0.80
     - 1.32
     - 0.83
     - 0.95
   * - ``bench_s``
     - 71
     - 81
     - 82
     - 78
     - 66
     - 67
     - 76

The whole chain's ``noise`` bench at ss_hot gave 3.38 nV/rtHz over 10 to 400 MHz, which
is 4% above the front's 3.24. The fitted pair puts the model's upper edge within 1% of the
chain's at every corner. Above the edge the chain falls faster than a single pair. At tt
and the top code it is 6.3 dB further down than the model at 1.5 GHz. At code 0 the chain
peaks by about 1.2 dB between 1 and 1.5 GHz, which the pair follows to 0.2 dB up to 2 GHz.

The limit is the top code's. The chain's ``p1db`` bench at tt gave 1.389 Vppd at code 31,
against 1.386 Vppd from ``blocks_tran``, but only 0.607 Vppd at code 30, where the string
top rather than vdd holds the Rf PMOS off. Below the top code the model compresses too late,
by a factor of about two in swing at code 30, and its limit must not be read as the chain's
there.

Fault
-----

``tests/faults/buffer_on_second_cell.patch`` wires the output buffer to the second cell's
outputs in ``vga``. The chain loses the third cell's gain, and the block-fitted model keeps
it. At tt the bench gave 29.06 dB for the chain against 37.69 dB for the model, so
``gain_error_db`` was 8.6 dB and ``model_agreement`` failed as it should.
