# meiro-gain

meiro-gain is an inductorless variable-gain amplifier for the receive channel of an
automotive time-of-flight LiDAR sensor, on SKY130 (sky130A). It takes the differential
pulse from the sensor's transimpedance stage and scales it for the column ADC, which
samples it on 0.5 pF per side. It works from 1.62 to 1.98 V and from -40 to 125 C.
The gain is set by a 5-bit code over more than 30 dB, with a top gain of at least
28 dB and a flat passband of at least 400 MHz.

Each gain cell is a Cherry-Hooper stage whose input capacitance is cancelled by a
cross-coupled capacitor Cc driven from the cell's in-phase output through a source
follower. The capacitor sees the cell gain, so it is several times the gate-drain
capacitance it cancels and layout parasitics disturb it little.

```
             +-----------+   +------+   +------+   +------+   +---------------+
 inp/inn --->|input_stage|-->| gain |-->| gain |-->| gain |-->| output_buffer |--> outp/outn
 (100 Ohm)   +-----------+   | cell |   | cell |   | cell |   +---------------+    (0.5 pF each)
                   ^         +------+   +------+   +------+
                   |            ^ vctrl   ^          ^  |
                   |            +---------+----------+  | sense
                   | correct              |             v
                   |                 +--------+   +-------------+
                   +-----------------|        |   | offset_loop |
                                     |gain_dac|   +-------------+
                   b4..b0 ---------->|        |<-- vcm
                                     +--------+
 ibias --> bias_gen (constant-gm core) --> a 25 uA current into every block, vcm
```

## Results

The whole chain on transistors, from the schematics with junction areas and estimated
wire loads, from one run of `signoff run signoff/vga.toml` at five corners (`tt`, `ss_hot`,
`ff_cold`, `ss_cold`, `ff_hot`). No block is drawn yet, so no figure is from an
extracted layout. Each figure is the worst over the corners named.

| figure | limit | result | bench, corner, netlist |
| --- | --- | --- | --- |
| pulse gain, top code, tt | at least 28 dB | 37.0 dB | `pulse`, tt, schematic |
| pulse gain, top code | at least 28 dB | 29.2 dB | `pulse`, ff_cold (worst of 5), schematic |
| gain at 100 MHz, top code | at least 28 dB | 29.9 dB | `ac`, ff_cold (worst of 5), schematic |
| gain range | at least 30 dB | 33.0 dB | `ac`, ss_hot (worst of 5), schematic |
| smallest step between codes | at least 0 dB | 0.64 dB | `ac`, ss_hot (worst of 5), schematic |
| upper -3 dB edge, top code | at least 400 MHz | 3140 MHz | `ac`, ss_hot (worst of 5), schematic |
| lower -3 dB edge, top code | at most 2 MHz | 0.53 MHz | `ac`, ss_cold (worst of 5), schematic |
| peaking, every code | at most 1.5 dB | 1.13 dB | `ac`, ss_hot (worst of 5), schematic |
| peaking with Cc at 0.7 and 1.3 | at most 2.5 dB | 1.71 dB | `ac_cc`, ss_cold (worst of ff_hot, ss_cold), schematic |
| input-referred noise, 10 to 400 MHz | at most 6 nV/rtHz | 3.14 nV/rtHz | `noise`, ss_hot, schematic |
| output 1 dB compression, 100 MHz | at least 0.5 Vppd | 0.32 Vppd, **unmet** (0.65 at tt) | `p1db`, ff_cold (worst of 5), schematic |
| power | at most 40 mW | 28.8 mW | `power`, tt, schematic |
| CMFB phase margin | at least 45 deg | 73 deg | `stability`, ss_cold (worst of 5), schematic |
| offset loop phase margin | at least 45 deg | 73 deg | `stability`, ss_hot (worst of 5), schematic |
| start-up | at most 10 us | 4.3 us | `startup`, ss_hot (worst of 5), schematic |
| output offset, 30 mismatch samples (stretch) | at most 15 mV | 5.1 mV | `offset`, tt, schematic |
| top gain, 30 mismatch samples | at least 28 dB | 33.0 dB | `offset`, tt, schematic |

Open items, each with its reason, are listed in `signoff/pending`: the compression row
at the cold corners, the plain-neutralization comparison, the real-number model, the
time-gain sequencer with its logic bench and flow, and the drawn gain cell.

## Running it

The project needs ngspice 45, Python 3 (standard library only), GNU make and
`signoff`, the project's sign-off command, which judges every figure against the
specification's limits. Only a run whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make tt      # main job: the chain's pulse and AC results at the typical corner
make test    # the measurement scripts' tests, then signoff run on every configuration
```

`make sim BENCH=noise CORNER=ss_hot` runs one bench at one corner while designing.

## Files

| folder | contents |
| --- | --- |
| `circuit/` | one SPICE subcircuit per block; `vga.spice` only connects them |
| `bench/` | ngspice decks, the shared drive circuit and `measure.py`, which reduces their tables to figures |
| `signoff/` | the configuration, the locked limits (an unchanged copy) and the pending list |
| `tests/` | tests of `measure.py`, and the planted faults in `tests/faults/` |
| `doc/` | design review findings and design notes |
