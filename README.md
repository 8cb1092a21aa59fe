# meiro-gain

meiro-gain is an inductorless variable-gain amplifier for the receive channel of an
automotive time-of-flight LiDAR sensor, on SKY130 (sky130A). It takes the differential
pulse from the sensor's transimpedance stage and scales it for the column ADC, which
samples it on 0.5 pF per side. It works from 1.62 to 1.98 V and from -40 to 125 C.
The gain is set by a 5-bit code over more than 30 dB, with a top gain of at least
28 dB and a flat passband of at least 400 MHz.

The gain code acts first at the front: a ladder of resistors between the input pair's
sources is switched in five steps of about 4.3 dB as the code falls, so that the strong
near returns that the low codes serve see a front whose linear range grows as its gain
falls. Between those steps the first two gain cells move the gain through their triode
PMOS feedback resistors, driven by a resistor-string DAC that steps back up at each
front switch. Each gain cell is a Cherry-Hooper stage whose input capacitance is
cancelled by a cross-coupled capacitor Cc driven from the cell's in-phase output through
a source follower. The capacitor works against the cell gain rather than the small gain
to the input device's drain, so it need not equal the gate-drain capacitance it cancels,
and it is a MIM that layout parasitics disturb little. An offset loop senses the third
cell and corrects through an auxiliary pair in the input stage, switched with the front,
so the correction scales with the front's gain.

```
                 b4..b2
                   |
             +-----v-----+   +------+   +------+   +------+   +---------------+
 inp/inn --->|input_stage|-->| gain |-->| gain |-->| gain |-->| output_buffer |--> outp/outn
 (100 Ohm)   | + aux pair|   | cell |   | cell |   | cell |   +---------------+    (0.5 pF each)
             +-----------+   +------+   +------+   +------+
                   ^            ^          ^            |
                   |            +- vctrl --+            | sense
                   |                 |                  v
                   |            +--------+        +-------------+
                   |  b4..b0 -->|gain_dac|        | offset_loop |
                   |            +--------+        +-------------+
                   |                                    |
                   +------------ int, ref --------------+
 ibias --> bias_gen (constant-gm core) --> a 25 uA current into every block, vcm
```

## Results

The whole chain on transistors, its model and its sequencer, from the CI run of
`signoff run signoff/gain_cell.toml` and `signoff run signoff/vga.toml` on a clean clone of
commit c08e599 (both ended `SIGNOFF PASS`; 18 min 55 s on 8 cores), whose circuits, benches
and logic are those of this commit, at the five
corners of the specification (`tt`, `ss_hot`, `ff_cold`, `ss_cold`, `ff_hot`) and at the
two crossings of our own (`ss_hot_rlow`: ss, 1.62 V, 125 C, low passives; `ff_cold_rhigh`:
ff, 1.98 V, -40 C, high passives). Each figure is the worst over the corners named. The
gain cell is drawn: where the last column says "extracted cell", all three cells are its
extracted netlist (Magic, capacitance only, fingers merged) and the other blocks are
schematics with junction areas and estimated wire loads. signoff's report calls those
rows "on the schematic", because the other blocks are undrawn (see `signoff/pending`).

| figure | limit | result | bench, corner, netlist |
| --- | --- | --- | --- |
| pulse gain, top code, tt | at least 28 dB | 37.7 dB | `pulse`, tt, extracted cell |
| pulse gain, top code | at least 28 dB | 33.9 dB | `pulse`, ss_hot_rlow (worst of 7), extracted cell |
| gain at 100 MHz, top code | at least 28 dB | 33.9 dB (38.1 at most) | `ac`, ss_hot_rlow (worst of 7), extracted cell |
| gain range | at least 30 dB | 35.0 dB | `ac`, ff_hot (worst of 7), extracted cell |
| smallest step between codes | at least 0 dB | 0.57 dB | `ac`, ss_cold (worst of 7), extracted cell |
| upper -3 dB edge, top code | at least 400 MHz | 590 MHz (876 at most) | `ac`, ss_hot (worst of 7), extracted cell |
| upper -3 dB edge, top code (stretch) | at least 600 MHz | 590 MHz, missed | `ac`, ss_hot, extracted cell |
| lower -3 dB edge, top code | at most 2 MHz | 0.51 MHz | `ac`, ff_cold (worst of 7), extracted cell |
| peaking over the whole sweep, every code | at most 1.5 dB | 1.30 dB | `ac`, ff_cold (worst of 7), extracted cell |
| peaking with Cc at 0.7 and 1.3 | at most 2.5 dB | 1.24 dB | `ac_cc`, ff_hot (worst of ff_hot, ss_cold), schematic |
| peaking spread over Cc 0.7 to 1.3 (stretch, recorded) | none | mended 0.12 dB, plain 0.044 dB | `neutral`, ff_hot (worst of ff_hot, ss_cold), schematic |
| input-referred noise, 10 to 400 MHz | at most 6 nV/rtHz | 3.38 nV/rtHz | `noise`, ss_hot, extracted cell |
| output 1 dB compression, 100 MHz | at least 0.5 Vppd | 1.01 Vppd | `p1db`, ss_cold (worst of 7), extracted cell |
| power | at most 40 mW | 28.4 mW | `power`, tt, extracted cell |
| ring after the pulse | at most 5 % | 0.60 % | `pulse`, ff_cold (worst of 7), extracted cell |
| CMFB phase margin | at least 45 deg | 64 deg | `stability`, ff_cold_rhigh (worst of 7), schematic |
| offset loop phase margin | at least 45 deg | 89 deg | `stability`, ff_cold (worst of 7), schematic |
| start-up, landing on the operating point | at most 10 us | 3.6 us | `startup`, ss_cold (worst of 7), extracted cell |
| output offset, 30 mismatch samples (stretch) | at most 15 mV | 7.3 mV | `offset`, tt, extracted cell |
| top gain, 30 mismatch samples | at least 28 dB | 37.1 dB | `offset`, tt, extracted cell |
| own: top gain, 30 mismatch samples | at least 28 dB | 37.0 dB | `offset`, ff_cold, extracted cell |
| own: range, 30 mismatch samples | at least 30 dB | 32.5 dB | `offset`, ss_cold (worst of ss_cold, ss_hot_rlow), extracted cell |
| own: supply rejection, 1 to 100 MHz | at least 50 dB | 66.9 dB | `supply`, ss_hot_rlow (worst of 7 and ff_hot at 1.62 V), extracted cell |
| own: output noise, 1 MHz to 10 GHz, over the gain | at most 120 uV rms | 102 uV | `noise`, ff_hot at 1.62 V (worst of 7 and that), extracted cell |
| own: gain 10 ns after a step from code 31 | within 0.5 dB | 0.19 dB | `codestep`, ss_cold, extracted cell |
| own: phase margin of the DAC's buffer, servo and vlow driver | at least 45 deg | 78, 67 and 51 deg | `stability`, worst of 7, schematic |
| own: vlow above vss | at least 100 mV | 168 mV | `stability`, ss_hot_rlow (worst of 7), schematic |
| own: saturation margin of every tail, sink and source | at least 50 mV | 67 mV | `stability`, ss_cold (worst of 6), schematic |
| model's top-code gain against the whole chain | within 0.7 dB | 0.021 dB | `model`, ss_cold (worst of 7), model against extracted cell |
| sequencer on the whole chain: code steps within 500 ns | at least 8 | 8 | `sequencer`, every corner of 7, extracted cell |
| sequencer on the whole chain: pulse gain against its code's gain | within 1.5 dB | 0.29 dB | `sequencer`, ss_cold (worst of 7), extracted cell |
| own: output baseline shift at any step, 3 mV at the offset OTA | at most 15 mV | 2.8 mV | `sequencer`, ff_hot (worst of 7), extracted cell |
| sequencer logic bench around the model, reset test | 0 failures, 0 unknown outputs | 0 and 0 | `logic`, Icarus |
| sequencer through the stock flow (sky130hd, 200 MHz, 5% derate) | no violation, no negative slack | 0 violations; setup 0.231 and 1.288 ns, hold 0.244 and 0.133 ns (slow, fast) | `flow` |
| drawn cell: DRC (KLayout and Magic) and LVS (netgen) | clean | clean, 7330 um^2, 699 fF of wiring | `signoff/gain_cell.toml` |
| drawn cell: own band in the chain's second place | at least 800 MHz | 960 MHz | `cell`, ss_hot (worst of 7), extracted cell |

The datasheet (`doc/datasheet.rst`) gives every row at every corner from that run, the
gain law per code and the main curves. Two items stay open in `signoff/pending`: the
600 MHz stretch edge, which the drawn cell misses at ss_hot, and a tool row on signoff's
label of the chain rows. The layout is described in `doc/layout.rst`, the crossings
outside CI are in `doc/crossings.rst` (`make crossings`), and the plan's budgets that are
not met are in `doc/design_notes.rst`. The real-number model, the sequencer and its
co-simulation have their own notes (`doc/model.rst`, `doc/logic.rst`,
`doc/sequencer.rst`).

## Running it

The project needs ngspice 45 with its XSPICE code models, Icarus Verilog 13, Yosys,
OpenROAD and the stock OpenROAD-flow-scripts (`$FLOW_HOME`) with the kit under
`$PDK_ROOT`, Python 3 with NumPy (for the model's fit), KLayout's Python module (`$PYTHON_EXE`),
Magic and netgen, GNU make and `signoff`, the project's sign-off command, which judges
every figure against the specification's limits. Only `make datasheet` needs matplotlib. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make tt      # main job: the chain's pulse and AC results at the typical corner
make test    # the scripts' tests, the layout, then signoff run on every configuration
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner while designing, and
`make crossings` runs each block's own bench at the crossings of the ranges. `make layout`
draws the gain cell into `build/gds/gain_cell.gds` and writes its extracted netlists, and
`make layout-picture` renders `doc/gain_cell_layout.png`. `make sequencer CORNER=tt`, `make logic`
and `make flow` run the sequencer's benches by hand, `make model-params` remakes the model's
parameter file at tt, and `make datasheet` remakes the datasheet's tables and plots from the
last `signoff run` of the chain.

## Files

| folder | contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit per block; `vga.spice` only connects them |
| `bench/` | ngspice decks, the sequencer's co-simulation bench and its Icarus benches (`logic/`), the shared drive circuit and the sweeps that two decks share (`*.inc`), `measure.py`, which reduces their tables to figures, and the block decks `block_*.sp` with `block_measure.py` |
| `rtl/` | the time-gain sequencer |
| `model/` | the real-number model, its fit from block runs and its bench |
| `flow/` | the sequencer's stock-flow configuration, constraints and report reader |
| `layout/` | the gain cell's klayout.db script, the finger merge of its extracted netlist and the picture script |
| `signoff/` | the configurations of the chain and of the drawn cell, the locked limits (an unchanged copy) and the pending list |
| `tests/` | tests of the measurement, fit and report scripts, their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet with its generator and plots, design review findings, design notes, the layout, the crossings, the model, the sequencer and its co-simulation |
