Crossings of the ranges
=======================

The specification's ranges allow combinations that no locked corner takes. We run
each block's own bench (``pulse`` for the input stage, the gain cells and the
buffer, ``ac`` for the DAC, ``offset`` for the offset loop and ``startup`` for the
bias core) once at each of them with ``make crossings``, outside CI. Two of the
crossings, ``ss_hot_rlow`` and ``ff_cold_rhigh``, are also corners of
``signoff/vga.toml``, so CI holds every row there. The fast, hot, low-supply
crossing is held in CI by the rows ``function_ff_low_supply``,
``compression_ff_low_supply``, ``sat_margin_ff_low_supply``,
``supply_rejection_ff_low_supply`` and ``noise_integrated_ff_low_supply``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ``ss_cold``
     - ss, 1.62 V, -40 C, high (slow and cold)
   * - ``ff_hot`` at 1.62 V
     - ff, 1.62 V, 125 C, low (fast and hot at low supply)
   * - ``ss_hot_rlow``
     - ss, 1.62 V, 125 C, low (slow transistors, low passives)
   * - ``ff_cold_rhigh``
     - ff, 1.98 V, -40 C, high (fast transistors, high passives)

Results
-------

From one run of ``make crossings`` on the schematic, the commit that carries
this file. Offset, gain and range under mismatch are over 30 fixed-seed samples.
Every row of ``signoff/vga.toml`` that these benches feed was met at every
crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold``
     - ``ff_hot`` 1.62 V
     - ``ss_hot_rlow``
     - ``ff_cold_rhigh``
   * - pulse gain, top code (dB)
     - 37.6
     - 33.1
     - 33.9
     - 38.1
   * - ring after the pulse (%)
     - 0.44
     - 0.30
     - 0.33
     - 0.49
   * - gain at 100 MHz, top code (dB)
     - 37.6
     - 33.1
     - 33.9
     - 38.1
   * - gain at code 0 (dB)
     - 2.0
     - -1.8
     - -1.4
     - 2.7
   * - range (dB)
     - 35.6
     - 34.9
     - 35.3
     - 35.4
   * - smallest step (dB)
     - 0.57
     - 0.85
     - 0.85
     - 0.77
   * - upper -3 dB edge (MHz)
     - 741
     - 907
     - 936
     - 724
   * - peaking, every code (dB)
     - 0.75
     - 0.77
     - 0.74
     - 0.94
   * - start-up (us)
     - 3.6
     - 2.0
     - 2.4
     - 2.6
   * - worst output offset, 30 samples (mV)
     - 10.1
     - 9.1
     - 9.5
     - 8.6
   * - lowest top gain, 30 samples (dB)
     - 37.0
     - 32.9
     - 33.6
     - 37.5
   * - lowest range, 30 samples (dB)
     - 32.9
     - 33.7
     - 34.0
     - 32.9

No block stopped working at a crossing, so no case was added as a new row by
this run. The first cut's failures at two of these crossings (the range at
``ss_hot_rlow`` and the buffer's headroom at ``ff_hot`` with 1.62 V) are the
reason the crossings are rows in CI, and are described in the design notes.
