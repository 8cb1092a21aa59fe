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
to the input device's drain, so it need not equal the gate-drain capacitance it cancels:
it is 3.7 times that capacitance, sized to cancel most of the cell's input capacitance at
the top code, and a MIM that layout parasitics disturb little. The code's top bit switches
it out below code 16, where the cells' gain is too low for it to cancel anything; the DAC
buffers that bit to the cells' switches (`ccen`), so that their gates do not load the code
pin. An offset loop senses the third cell and corrects through an auxiliary pair in the
input stage, switched with the front, so the correction scales with the front's gain.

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

The gain cell, the input stage and the output buffer are now drawn, and the chain's
benches run their extracted netlists. The run of `.ci/run` on a clean clone of commit
6dab68c (empty HOME, 8 cores) passed in 40 minutes, against the 30-minute aim
(`ci_run_time` in `signoff/pending`). Its chain sign-off ended `SIGNOFF OPEN` with 73 of
78 rows met and every planted fault caught, and it gave:

| figure | limit | result | bench, corner, netlist |
| --- | --- | --- | --- |
| drawn gain cell: DRC (KLayout and Magic), LVS (netgen), its three rows, three planted faults | clean, met, caught | SIGNOFF PASS, 8157 um^2 | `signoff/gain_cell.toml` |
| drawn output buffer: DRC, LVS and its two rows | clean, met | SIGNOFF PASS, 3109 um^2 | `signoff/output_buffer.toml` |
| drawn input stage: DRC, LVS and its rows | clean, met | SIGNOFF OPEN (its own band 2140 MHz at ss_hot against 3000, pending), 15437 um^2 | `signoff/input_stage.toml` |
| pulse gain of the whole chain at the top code | at least 28 dB | 32.3 | `pulse`, ss_hot_rlow (worst of 7), extracted blocks |
| upper -3 dB edge at the top code | at least 400 MHz | 584 | `ac`, ss_hot (worst of 7), extracted blocks |
| upper -3 dB edge at the top code | at least 600 MHz (stretch) | 584, missed | `ac`, ss_hot (worst of 7), extracted blocks |
| worst gain peaking over every code | at most 1.5 dB | 0.637 | `ac`, ss_cold (worst of 7), extracted blocks |
| top-code gain less bottom-code gain at 100 MHz | at least 30 dB | 30.4 | `ac`, ss_hot_rlow (worst of 7), extracted blocks |
| output swing at 1 dB gain compression, 100 MHz, top code | at least 0.5 Vppd | 0.836 | `p1db`, ss_cold (worst of 7), extracted blocks |
| largest output excursion 20 to 60 ns after the pulse, as a share of the pulse peak | at most 5 % | 1.55 | `pulse`, ff_cold (worst of 7), extracted blocks |

The table below is the last complete one, from the CI run of commit 9669127, before the
blocks were drawn and the neutralization resized; the design notes ("Neutralization sized
for band", "Failures met in the redrawn blocks", "Input stage on its extraction") give
the runs since.

| figure | limit | result | bench, corner, netlist |
| --- | --- | --- | --- |
| pulse gain of the whole chain at the top code, typical corner | at least 28 dB | 35.1 | `pulse`, tt (worst of 1), extracted cell |
| pulse gain of the whole chain at the top code | at least 28 dB | 32.4 | `pulse`, ss_hot_rlow (worst of 7), extracted cell |
| lower -3 dB edge at the top code | at most 2 MHz | 1.41 | `ac`, ff_cold (worst of 7), extracted cell |
| upper -3 dB edge at the top code | at least 400 MHz | 581 | `ac`, ss_hot (worst of 7), extracted cell |
| upper -3 dB edge at the top code | at least 600 MHz (stretch) | 581, missed | `ac`, ss_hot (worst of 7), extracted cell |
| worst gain peaking over every code | at most 1.5 dB | 1.15 | `ac`, ss_cold (worst of 7), extracted cell |
| gain at 100 MHz, top code | at least 28 dB | 32.4 | `ac`, ss_hot_rlow (worst of 7), extracted cell |
| top-code gain less bottom-code gain at 100 MHz | at least 30 dB | 31.2 | `ac`, ss_hot_rlow (worst of 7), extracted cell |
| smallest gain step between neighbouring codes | at least 0 dB | 0.341 | `ac`, ss_hot_rlow (worst of 7), extracted cell |
| worst gain peaking over every code, Cc scaled, schematic | at most 2.5 dB | 1.51 | `ac_cc`, ss_cold cc_scale=1.3 (worst of 4), schematic |
| peaking spread of the follower-buffered cell over Cc 0.7, 1.0 and 1.3 (recorded) | recorded dB (stretch) | 0.135 | `neutral`, ss_cold (worst of 2), schematic |
| peaking spread of the plain-neutralization cell over Cc 0.7, 1.0 and 1.3 (recorded) | recorded dB (stretch) | 0.0122 | `neutral`, ss_cold (worst of 2), schematic |
| input-referred noise of the amplifier, source resistance excluded, rms average over 10 to 400 MHz, top code | at most 6 nV/rtHz | 4.65 | `noise`, ss_hot (worst of 1), extracted cell |
| output swing at 1 dB gain compression, 100 MHz, top code | at least 0.5 Vppd | 0.841 | `p1db`, ss_cold (worst of 7), extracted cell |
| supply power, averaged over an idle transient | at most 40 mW | 28.3 | `power`, tt (worst of 1), extracted cell |
| largest output excursion 20 to 60 ns after the pulse, as a share of the pulse peak | at most 5 % | 1.55 | `pulse`, ff_cold (worst of 7), extracted cell |
| ring after the pulse with Cc scaled, schematic | at most 5 % | 1.08 | `pulse_cc`, ff_hot cc_scale=0.7 (worst of 4), schematic |
| worst phase margin of the gain cells' common-mode loops over the codes swept | at least 45 deg | 63.5 | `stability`, ff_cold_rhigh (worst of 7), schematic |
| phase margin of the offset-cancellation loop, top code | at least 45 deg | 86.7 | `stability`, ff_cold (worst of 7), schematic |
| from the end of the supply ramp until the output stays within 10 mV and every cell's common mode within 50 mV of their final values | at most 10 us | 5.58 | `startup`, ss_hot (worst of 7), extracted cell |
| magnitude of the output offset, offset loop closed, top code | at most 15 mV (stretch) | 8.86 | `offset`, tt sample 12 (worst of 30), extracted cell |
| top-code gain at 100 MHz under mismatch, offset loop closed | at least 28 dB | 34.2 | `offset`, tt sample 25 (worst of 30), extracted cell |
| model top-code gain less the whole transistor chain's, magnitude | at most 0.7 dB | 0.0612 | `model`, ss_hot_rlow (worst of 7), model against extracted cell |
| worst pulse gain against its code's gain, co-simulated sequencer on the whole chain | at most 1.5 dB | 0.246 | `sequencer`, ss_hot (worst of 7), extracted cell |
| code steps within 500 ns of the shot, 200 MHz clock | at least 8 steps | 8 | `sequencer`, tt (worst of 7), extracted cell |
| failed checks of the self-checking sequencer bench around the model | at most 0 failures | 0 | `logic`, tt (worst of 1), RTL, Icarus |
| sequencer outputs unknown after reset, Icarus | at most 0 outputs | 0 | `logic`, tt (worst of 1), RTL, Icarus |
| routing and design-rule violations of the sequencer after the stock flow | at most 0 violations | 0 | `flow`, tt (worst of 1), stock flow, sky130hd |
| worst setup slack at the slow corner, 200 MHz, 5% derate | at least 0 ns | 0.175 | `flow`, tt (worst of 1), stock flow, sky130hd |
| worst hold slack at the slow corner, 5% derate | at least 0 ns | 0.38 | `flow`, tt (worst of 1), stock flow, sky130hd |
| worst setup slack at the fast corner, 200 MHz, 5% derate | at least 0 ns | 1.39 | `flow`, tt (worst of 1), stock flow, sky130hd |
| worst hold slack at the fast corner, 5% derate | at least 0 ns | 0.133 | `flow`, tt (worst of 1), stock flow, sky130hd |
| own: DC common-mode difference between X and the output of each cell at codes 0 and 31, across the Rf PMOS | at most 10 mV | 3.88 | `ac`, ss_hot_rlow (worst of 7), extracted cell |
| own: smallest |Vds| - |Vdsat| of the amplifier devices, tails, sinks and current sources of the chain | at least 50 mV | -24.8, missed | `stability`, ss_hot_rlow (worst of 5), schematic |
| own: smallest |Vds| - |Vdsat| of the amplifier devices, tails, sinks and current sources, fast transistors, 125 C, 1.62 V | at least 50 mV | 20.8, missed | `stability`, ff_hot vdd=1.62 (worst of 1), schematic |
| own: pulse gain of the whole chain at the top code, fast transistors, 125 C, 1.62 V | at least 28 dB | 32.3 | `pulse`, ff_hot vdd=1.62 (worst of 1), extracted cell |
| own: output 1 dB compression at 100 MHz, top code, fast transistors, 125 C, 1.62 V | at least 0.5 Vppd | 0.965 | `p1db`, ff_hot vdd=1.62 (worst of 1), extracted cell |
| own: output noise from 1 MHz to 10 GHz, source resistors noiseless, over the gain at 100 MHz, top code | at most 120 uV | 115 | `noise`, ss_hot (worst of 7), extracted cell |
| own: output noise from 1 MHz to 10 GHz over the gain at 100 MHz, top code, fast transistors, 125 C, 1.62 V | at most 120 uV | 118 | `noise`, ff_hot vdd=1.62 (worst of 1), extracted cell |
| own: top-code gain at 100 MHz under mismatch, offset loop closed, fast and cold | at least 28 dB | 34.6 | `offset`, ff_cold sample 25 (worst of 30), extracted cell |
| own: input-referred differential rejection of a ripple on vdd, worst of 1, 10 and 100 MHz, top code | at least 50 dB | 62.6 | `supply`, ff_cold (worst of 7), extracted cell |
| own: input-referred differential rejection of a ripple on vdd, worst of 1, 10 and 100 MHz, top code, fast transistors, 125 C, 1.62 V | at least 50 dB | 63.4 | `supply`, ff_hot vdd=1.62 (worst of 1), extracted cell |
| own: top-code gain at 100 MHz with the input common mode at 1.0 and 1.3 V, against 1.1 V, largest change; the output common mode is printed beside it | at most 0.5 dB | 0.49 | `common_mode`, ss_hot_rlow (worst of 7), extracted cell |
| own: supply power of the idle chain at the top code, fast transistors, 125 C, 1.98 V | at most 40 mW (stretch) | 55.8, missed | `power`, ff_hot (worst of 1), extracted cell |
| own: gain of a 1 mV pulse 10 ns after a step from code 31 to 0 and to 15, against the same code held, magnitude | at most 0.5 dB | 0.0438 | `codestep`, ss_cold (worst of 1), extracted cell |
| own: vctrl's distance from its held value 10 ns after a step from code 31 to 0 and to 15, share of the step | at most 1 % | 0.477 | `codestep`, ss_hot (worst of 7), extracted cell |
| own: worst phase margin of the DAC's vcm buffer at codes 31, 15 and 0 | at least 45 deg | 81.3 | `stability`, ss_hot_rlow (worst of 7), schematic |
| own: worst phase margin of the code-0 servo, opened between its hold capacitor and the vlow driver | at least 45 deg | 48.9 | `stability`, ff_hot (worst of 7), schematic |
| own: worst phase margin of the vlow driver's own loop, opened at its sink gate | at least 45 deg | 51.2 | `stability`, ff_cold_rhigh (worst of 7), schematic |
| own: height of the servoed string bottom vlow above vss | at least 100 mV | 183 | `stability`, ss_hot_rlow (worst of 7), schematic |
| own: smallest |Vds| - |Vdsat| of the DAC's amplifier, tail, sink and driver devices | at least 50 mV | 58.2 | `stability`, ss_cold (worst of 7), schematic |
| own: sigma over mismatch of the replica stack's resistance against the reference's, the servo's own error | at most 1 % | 0.566 | `servo`, ff_cold_rhigh, sigma of 30 samples (worst of 1), extracted cell |
| own: top-code gain less code-0 gain at 100 MHz under mismatch | at least 30 dB | 29.4, missed | `offset`, ss_cold sample 23 (worst of 60), extracted cell |
| own: largest shift of the output baseline at any step of the ramp from its value before the shot, 3 mV in series with the offset OTA's input | at most 15 mV | 4.26 | `sequencer`, ff_hot (worst of 7), extracted cell |
| own: largest move of the top-code gain at 100 MHz for the bench's bias current at 80 and 120 uA, against 100 uA | at most 0.3 dB | 0.166 | `bias_tolerance`, ss_cold (worst of 7), extracted cell |
| own: from the end of a 30 us supply ramp until the output stays within 10 mV and every cell's common mode within 50 mV of their final values | at most 10 us | 0 | `startup_slow`, ss_cold (worst of 1), extracted cell |
| own: smallest |Vds| - |Vdsat| of the bias core's M2 units, whose margin keeps the core's current independent of ibias | at least 100 mV | 104 | `stability`, ss_cold (worst of 7), schematic |
| own: 2 ns shots, spread evenly over the clock period, that start no sequence | at most 0 shots | 0 | `logic`, tt (worst of 1), RTL, Icarus |
| own: clock phases at which the logic bench fires a 2 ns shot | at least 12 phases | 16 | `logic`, tt (worst of 1), RTL, Icarus |
| own: latest less earliest arrival of any code bit at its port, the worse of slow and fast, 5% derate | at most 1 ns | 0.65 | `flow`, tt (worst of 1), stock flow, sky130hd |
| own: model gain at code 0 less the whole transistor chain's at 100 MHz, magnitude | at most 0.7 dB | 0.269 | `model`, ss_hot_rlow (worst of 7), model against extracted cell |
| own: model gain at code 15 less the whole transistor chain's at 100 MHz, magnitude | at most 0.7 dB | 0.255 | `model`, ss_hot_rlow (worst of 7), model against extracted cell |
| own: model gain at code 30 less the whole transistor chain's at 100 MHz, magnitude | at most 0.7 dB | 0.169 | `model`, ss_hot_rlow (worst of 7), model against extracted cell |
| own: model output 1 dB compression swing at code 0 over the whole chain's, 100 MHz, magnitude in dB | at most 1 dB | 2.71, missed | `model`, ff_cold_rhigh (worst of 7), model against extracted cell |
| own: model output 1 dB compression swing at code 31 over the whole chain's, 100 MHz, magnitude in dB | at most 1 dB | 0.422 | `model`, ff_hot (worst of 7), model against extracted cell |
| own: model plateau gain of the pulse bench's 2 ns, 1 mV pulse at the top code less the whole chain's, magnitude | at most 0.7 dB | 0.148 | `model`, ss_hot (worst of 7), model against extracted cell |
| own: model output peak of the pulse bench's pulse over the whole chain's, magnitude in dB | at most 0.7 dB | 0.282 | `model`, ss_cold (worst of 7), model against extracted cell |
| own: 1 where the model's pulse and the whole chain's have opposite signs, else 0 | at most 0 pulses | 0 | `model`, tt (worst of 7), model against extracted cell |
| own: model delay at half height of the pulse bench's pulse less the whole chain's, magnitude; 50 ps is 7.5 mm of range | at most 50 ps | 19.2 | `model`, ss_hot (worst of 7), model against extracted cell |
| own: output 1 dB compression at 100 MHz, code 30, the string's top tap | at least 0.5 Vppd | 0.692 | `p1db`, ss_cold (worst of 7), extracted cell |
| own: output 1 dB compression at 100 MHz, code 15, front degenerated by three steps | at least 0.5 Vppd | 0.546 | `p1db_low`, ss_cold (worst of 7), extracted cell |
| own: output 1 dB compression at 100 MHz, code 0, front fully degenerated | at least 0.5 Vppd | 0.38, missed | `p1db_low`, ss_cold (worst of 7), extracted cell |
| own: largest gain step between neighbouring codes at 100 MHz | at most 2 dB | 1.87 | `ac`, ff_hot (worst of 7), extracted cell |
| own: smallest gain step of the chain across a switch of the input stage's degeneration (codes 24, 20, 16, 12, 8 against the code below) | at least 0 dB | 0.341 | `front_steps`, ss_hot_rlow (worst of 7), extracted cell |
| own: largest gain step of the chain across a switch of the input stage's degeneration | at most 2 dB | 1.69 | `front_steps`, ss_cold (worst of 7), extracted cell |
| own: smallest gain step across a front switch under mismatch | at least 0 dB | 0.308 | `front_steps`, ss_cold sample 25 (worst of 60), extracted cell |
| own: gain at 100 MHz with +20 and -20 mV of DC offset at the input against the offset-free gain, at the first code of each front state (31, 23, 19, 15, 11, 7) and at code 0, magnitude | at most 0.5 dB | 0.147 | `offset_range`, ss_cold (worst of 7), extracted cell |
| own: output offset with +20 and -20 mV of DC offset at the input, offset loop closed, at the first code of each front state and at code 0, magnitude | at most 15 mV | 9.76 | `offset_range`, ss_hot_rlow (worst of 7), extracted cell |
| own: gain of a 1 mV pulse 10 ns after a step across the front switches (24 to 23 and 20 to 19) with +20 and -20 mV of DC input offset, against the same code held, magnitude | at most 0.5 dB | 0.0427 | `codestep_front`, ss_cold (worst of 1), extracted cell |
| own: gain of a 1 mV pulse 10 ns after a step across the front switches (16 to 15 and 12 to 11) with +20 and -20 mV of DC input offset, against the same code held, magnitude | at most 0.5 dB | 0.0394 | `codestep_front_mid`, ss_cold (worst of 1), extracted cell |
| own: gain of a 1 mV pulse 10 ns after a step across the front switch from 8 to 7 with +20 and -20 mV of DC input offset, against the same code held, magnitude | at most 0.5 dB | 0.0205 | `codestep_front_low`, ss_cold (worst of 1), extracted cell |
| drawn cell: DRC (KLayout and Magic) and LVS (netgen) | clean | clean, 7330 um^2 | `signoff/gain_cell.toml` |
| drawn cell: own band in the chain's second place | at least 800 MHz | 954 MHz | `cell`, ss_hot (worst of 7), extracted cell |

Open in `signoff/pending`, each with its best figure and the attempts made: the 600 MHz
stretch edge at ss_hot (583.9 MHz on the drawn blocks, where the buffer's filter is set for
the output-noise row); the drawn input stage's own band; the band that the neutralization
buys at three corners (18.1, 18.8 and 19.9% on the schematic against the 20% aim); the
output 1 dB point at code 0 at ss_cold; the range under mismatch at ss_cold; the saturation
margin of the cells' tails at the slow, hot, low-supply crossing and at ff_hot with 1.62 V;
the power at ff_hot (55.6 mW against the stretch row's 40 mW); the model's 1 dB point at
code 0; two tool rows (signoff's label of the chain rows, and its extraction of shorted
dummies, which the drawn blocks avoid); a limit of our own current-density check; the
second channel; and the CI run time, since the drawn blocks made the chain's sign-off
longer than the 30-minute aim.

The datasheet (`doc/datasheet.rst`) gives every row at every corner from the run of
9669127, the
operating ranges (input and output common mode, input offset, bias current and power at
ff_hot), the gain law per code and the main curves. The layout is described in
`doc/layout.rst`, the crossings outside CI in `doc/crossings.rst` (`make crossings`, not
run again since the front end moved), and the failures met in `doc/design_notes.rst`. The
real-number model, the sequencer and its co-simulation have their own notes
(`doc/model.rst`, `doc/logic.rst`, `doc/sequencer.rst`).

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
draws the gain cell, the input stage and the output buffer into `build/gds/` and writes
their extracted netlists, `make current-density` holds the gain cell's straps and via
arrays to the kit's current limits at 125 C (the other two scripts size theirs and stop on a
shortfall), and `make layout-picture` renders their pictures in `doc/`. `make sequencer CORNER=tt`, `make logic`
and `make flow` run the sequencer's benches by hand, `make model-params` remakes the model's
parameter file at tt, and `make datasheet` remakes the datasheet's and the model's tables and plots from the
last `signoff run` of the chain.

## Files

| folder | contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit per block; `vga.spice` only connects them |
| `bench/` | ngspice decks, the sequencer's co-simulation bench and its Icarus benches (`logic/`), the shared drive circuit and the sweeps that two decks share (`*.inc`), `measure.py`, which reduces their tables to figures, and the block decks `block_*.sp` with `block_measure.py` |
| `rtl/` | the time-gain sequencer |
| `model/` | the real-number model, its fit from block runs and its bench |
| `flow/` | the sequencer's stock-flow configuration, constraints and report reader |
| `layout/` | a klayout.db script per drawn block over the shared device functions (`devices.py`), the finger merge of their extracted netlists, the current-density check with each block's table of branch currents (`currents/`) and the picture script |
| `signoff/` | the configurations of the chain and of each drawn block, the locked limits (an unchanged copy) and the pending list |
| `tests/` | tests of the measurement, fit and report scripts, their own inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and the model's results tables with their generators, the plots, design review findings, design notes, the layout, the crossings, the model, the sequencer and its co-simulation |
