"""Known answers, worst picks in both orders and bad input for bench/sequencer_measure.py."""

import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import sequencer  # noqa: E402
import sequencer_measure as measure  # noqa: E402
from measure import Unusable  # noqa: E402

SUPPLY = 1.8
STEP = 10e-12
CASES = Path(__file__).resolve().parent / "cases"


def grid(stop):
    return [k * STEP for k in range(int(round(stop / STEP)) + 1)]


def edge(t, at, rising, width=100e-12):
    """A bit's level around one edge with a linear ramp of width."""
    share = min(max((t - at) / width, 0.0), 1.0)
    return SUPPLY * (share if rising else 1 - share)


def bit_waves(time, first, changes, skew=None):
    """Bit waveforms, b0 first, of a code that starts at first and changes at each (time, code).
    skew: {bit: extra delay} that spreads the bits of one change."""
    skew = skew or {}
    waves = []
    for bit in range(5):
        toggles, state = [], first >> bit & 1
        for at, code in changes:
            if code >> bit & 1 != state:
                state = code >> bit & 1
                toggles.append((at + skew.get(bit, 0.0), state))
        values = []
        for t in time:
            level = SUPPLY * (first >> bit & 1)
            for at, high in toggles:
                if t >= at:
                    level = edge(t, at, high == 1)
            values.append(level)
        waves.append(values)
    return waves


RAMP_CHANGES = [(20e-9 + 30e-9 * k, code) for k, code in enumerate(sequencer.RAMP[:-1] + [31])]


class CodeSteps(unittest.TestCase):
    def test_ramp_known_answer(self):
        time = grid(300e-9)
        first, changes = measure.code_steps(time, bit_waves(time, 31, RAMP_CHANGES), SUPPLY)
        self.assertEqual(first, 31)
        self.assertEqual([code for _, code in changes], [code for _, code in RAMP_CHANGES])
        for (found, _), (given, _) in zip(changes, RAMP_CHANGES):
            self.assertAlmostEqual(found, given + 50e-12, delta=5e-12)

    def test_skewed_bits_make_one_step(self):
        time = grid(100e-9)
        waves = bit_waves(time, 7, [(40e-9, 11)], skew={3: 300e-12})
        first, changes = measure.code_steps(time, waves, SUPPLY)
        self.assertEqual((first, [code for _, code in changes]), (7, [11]))

    def test_glitch_back_to_the_same_code_is_no_step(self):
        time = grid(100e-9)
        waves = bit_waves(time, 31, [(40e-9, 30), (40.4e-9, 31)])
        self.assertEqual(measure.code_steps(time, waves, SUPPLY)[1], [])

    def test_swapped_bit_order_is_caught(self):
        time = grid(300e-9)
        waves = bit_waves(time, 31, RAMP_CHANGES)
        _, changes = measure.code_steps(time, waves[::-1], SUPPLY)
        self.assertNotEqual([code for _, code in changes], [code for _, code in RAMP_CHANGES])
        self.assertEqual(changes[0][1], 24)

    def test_inverted_bits_are_caught(self):
        time = grid(100e-9)
        waves = [[SUPPLY - v for v in values] for values in bit_waves(time, 31, [(40e-9, 3)])]
        first, changes = measure.code_steps(time, waves, SUPPLY)
        self.assertEqual((first, changes[0][1]), (0, 28))

    def test_steps_counted_within_span_after_shot(self):
        changes = [(5e-9, 31), (20e-9, 3), (400e-9, 7), (519e-9, 11), (521e-9, 15)]
        self.assertEqual(measure.steps_after(changes, 19e-9), [(20e-9, 3), (400e-9, 7), (519e-9, 11)])

    def test_ramp_ends_before_the_return_to_idle(self):
        changes = [(5e-9, 31), (20e-9, 3), (80e-9, 7), (140e-9, 30), (200e-9, 31), (300e-9, 11)]
        self.assertEqual(measure.ramp_steps(changes, 19e-9, 31), [(20e-9, 3), (80e-9, 7), (140e-9, 30)])
        self.assertEqual(measure.ramp_steps(changes, 19e-9, 30), [(20e-9, 3), (80e-9, 7)])
        self.assertEqual(measure.ramp_steps(changes, 19e-9, 31, span=100e-9), [(20e-9, 3), (80e-9, 7)])

    def test_dropped_last_step_counts_one_less(self):
        ramp = [(20e-9 + 60e-9 * k, code) for k, code in enumerate(sequencer.RAMP)]
        full = ramp + [(500e-9, sequencer.IDLE_CODE)]
        dropped = ramp[:-1] + [(440e-9, sequencer.IDLE_CODE)]
        self.assertEqual(len(measure.ramp_steps(full, 19e-9, sequencer.IDLE_CODE, span=490e-9)), 8)
        self.assertEqual(len(measure.ramp_steps(dropped, 19e-9, sequencer.IDLE_CODE, span=490e-9)), 7)

    def test_mid_level_bit_fails(self):
        time = grid(50e-9)
        waves = bit_waves(time, 31, [])
        waves[2] = [0.9] * len(time)
        with self.assertRaises(Unusable):
            measure.code_steps(time, waves, SUPPLY)

    def test_missing_or_short_bit_fails(self):
        time = grid(50e-9)
        waves = bit_waves(time, 31, [])
        with self.assertRaises(Unusable):
            measure.code_steps(time, waves[:4], SUPPLY)
        waves[1] = waves[1][:-3]
        with self.assertRaises(Unusable):
            measure.code_steps(time, waves, SUPPLY)


def chain(time, steps, pulses, gains, baseline=None, height=1e-3, width=2e-9, delay=0.6e-9):
    """Source and output of a chain whose gain follows the code of each step, with pulses as in
    the bench (0.3 ns edges) and an output baseline per step."""
    def shape(t, start):
        if t < start or t > start + width + 0.3e-9:
            return 0.0
        if t < start + 0.3e-9:
            return (t - start) / 0.3e-9
        if t > start + width:
            return 1 - (t - start - width) / 0.3e-9
        return 1.0

    source, output = [], []
    for t in time:
        step = max([k for k, (start, _) in enumerate(steps) if t >= start], default=None)
        gain = 10 ** (gains[steps[step][1]] / 20) if step is not None else 1.0
        level = (baseline[step] if step is not None else 0.0) if baseline else 0.0
        source.append(sum(height * shape(t, start) for start in pulses))
        output.append(level + gain * sum(height * shape(t - delay, start) for start in pulses))
    return source, output


class PulseGains(unittest.TestCase):
    def setUp(self):
        self.steps = [(10e-9, 3), (70e-9, 7), (130e-9, 11)]
        self.pulses = [28e-9, 90e-9, 152e-9]
        self.gains = {3: 5.0, 7: 12.0, 11: 18.0}
        self.time = grid(180e-9)

    def test_known_gains(self):
        source, output = chain(self.time, self.steps, self.pulses, {3: 5.0, 7: 11.0, 11: 18.5})
        rows = measure.pulse_gains(self.time, source, output, self.steps, self.pulses, 2e-9, self.gains)
        self.assertEqual([row[0] for row in rows], [3, 7, 11])
        for row, expected in zip(rows, (0.0, -1.0, 0.5)):
            self.assertAlmostEqual(row[3], expected, delta=0.02)

    def test_inverted_output_fails(self):
        source, output = chain(self.time, self.steps, self.pulses, self.gains)
        with self.assertRaises(Unusable):
            measure.pulse_gains(self.time, source, [-v for v in output], self.steps, self.pulses, 2e-9, self.gains)

    def test_code_without_ac_gain_fails(self):
        source, output = chain(self.time, self.steps, self.pulses, self.gains)
        with self.assertRaises(Unusable):
            measure.pulse_gains(self.time, source, output, self.steps, self.pulses, 2e-9, {3: 5.0, 7: 12.0})

    def test_pulse_outside_its_step_fails(self):
        source, output = chain(self.time, self.steps, self.pulses, self.gains)
        for pulses in ([12e-9, 90e-9, 152e-9], [28e-9, 120e-9, 152e-9], [28e-9, 90e-9]):
            with self.assertRaises(Unusable, msg=pulses):
                measure.pulse_gains(self.time, source, output, self.steps, pulses, 2e-9, self.gains)

    def test_early_pulses_read_beside_the_late_ones(self):
        early, late = [12e-9, 74e-9, 136e-9], [40e-9, 100e-9, 160e-9]
        source, output = chain(self.time, self.steps, early + late, {3: 5.0, 7: 10.0, 11: 18.0})
        rows = measure.pulse_gains(self.time, source, output, self.steps, early, 2e-9, self.gains,
                                   settle=2e-9, next_pulses=late)
        for row, expected in zip(rows, (0.0, -2.0, 0.0)):
            self.assertAlmostEqual(row[3], expected, delta=0.02)

    def test_early_pulse_running_into_the_late_window_fails(self):
        early, late = [12e-9, 74e-9, 140e-9], [40e-9, 100e-9, 160e-9]
        source, output = chain(self.time, self.steps, early + late, self.gains)
        with self.assertRaises(Unusable):
            measure.pulse_gains(self.time, source, output, self.steps, early, 2e-9, self.gains,
                                settle=2e-9, next_pulses=late)
        with self.assertRaises(Unusable):
            measure.pulse_gains(self.time, source, output, self.steps, early[:2] + [136e-9], 2e-9, self.gains,
                                settle=2e-9, next_pulses=late[:2])
        with self.assertRaises(Unusable):
            measure.pulse_gains(self.time, source, output, self.steps, [11e-9] + early[1:], 2e-9, self.gains,
                                settle=2e-9, next_pulses=late)

    def test_missing_pulse_fails(self):
        source, output = chain(self.time, self.steps, self.pulses[:2], self.gains)
        with self.assertRaises(Unusable):
            measure.pulse_gains(self.time, source, output, self.steps, self.pulses, 2e-9, self.gains)


class Baselines(unittest.TestCase):
    def test_known_shifts(self):
        time = grid(180e-9)
        steps = [(10e-9, 3), (70e-9, 7), (130e-9, 11)]
        pulses = [28e-9, 90e-9, 152e-9]
        source, output = chain(time, steps, pulses, {3: 5.0, 7: 12.0, 11: 18.0}, baseline=[2e-3, -1e-3, 0.5e-3])
        output = [v + 4e-3 for v in output]
        before, shifts = measure.baselines(time, output, 9e-9, steps, pulses, before=8e-9)
        self.assertAlmostEqual(before, 4e-3, delta=1e-9)
        for found, expected in zip(shifts, (2e-3, -1e-3, 0.5e-3)):
            self.assertAlmostEqual(found, expected, delta=1e-9)

    def test_no_quiet_window_fails(self):
        time = grid(100e-9)
        with self.assertRaises(Unusable):
            measure.baselines(time, [0.0] * len(time), 5e-9, [(10e-9, 3)], [15e-9])

    def test_run_without_points_before_the_shot_fails(self):
        time = [50e-9 + t for t in grid(100e-9)]
        with self.assertRaises(Unusable):
            measure.baselines(time, [0.0] * len(time), 20e-9, [(60e-9, 3)], [80e-9])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst([0.3, -1.2]), -1.2)
        self.assertEqual(measure.worst([-1.2, 0.3]), -1.2)
        self.assertEqual(measure.worst([1.1, -0.4]), 1.1)
        self.assertEqual(measure.worst([-0.4, 1.1]), 1.1)

    def test_empty_fails(self):
        with self.assertRaises(Unusable):
            measure.worst([])


class Timing(unittest.TestCase):
    def test_steps_follow_the_rtl(self):
        starts = sequencer.step_starts()
        shot = sequencer.SHOT + sequencer.EDGE / 2
        self.assertEqual(len(starts), 8)
        for k, start in enumerate(starts[1:], 1):
            self.assertLess(abs(start - shot - 60e-9 * k), sequencer.PERIOD)
        self.assertLess(starts[-1] + 60e-9 - shot, 480e-9 + 1e-12)

    def test_early_pulses_inside_the_settling(self):
        starts = sequencer.step_starts()
        for k, pulse in enumerate(sequencer.early_pulse_starts()):
            self.assertGreaterEqual(pulse - starts[k], 2e-9 + 0.6e-9)
            self.assertLessEqual(pulse - starts[k], 10e-9 + 1e-15)
            self.assertLess(pulse + sequencer.PULSE_WIDTH + 15e-9, sequencer.pulse_starts()[k] - 5e-9)

    def test_last_code_written_by_the_cosim_wrapper(self):
        text = (Path(sequencer.ROOT) / "bench/sequencer_cosim.sv").read_text()
        found = re.search(r"LAST_CODE\s*=\s*5'd(\d+)", text)
        self.assertIsNotNone(found)
        self.assertEqual(int(found.group(1)), sequencer.RAMP[-1])
        self.assertNotEqual(sequencer.RAMP[-1], sequencer.IDLE_CODE)

    def test_pulses_inside_their_steps(self):
        starts = sequencer.step_starts() + [math.inf]
        for k, pulse in enumerate(sequencer.pulse_starts()):
            self.assertGreater(pulse, starts[k] + 10e-9)
            self.assertLess(pulse + sequencer.PULSE_WIDTH + 15e-9, starts[k + 1])
        self.assertLess(sequencer.pulse_starts()[-1] + 10e-9, sequencer.STOP)


class Netlists(unittest.TestCase):
    def test_offset_chain_puts_the_source_at_senp(self):
        text = (CASES / "sequencer_chain.spice").read_text()
        blocks = sequencer.subcircuits(text)
        offset = sequencer.offset_chain(blocks, 3e-3)
        self.assertIn("vos senp_offset s3n dc 0.003", offset)
        self.assertIn(".subckt vga_offset inp inn", offset)
        core = [line for line in offset.splitlines() if line.endswith("vga_core")][0].split()
        self.assertEqual(core[15], "senp_offset")
        self.assertEqual(core[16], "s3p")

    def test_chain_with_senp_elsewhere_fails(self):
        text = (CASES / "sequencer_chain.spice").read_text().replace("s3p s3n s3n s3p", "s3p s3n s3p s3n")
        with self.assertRaises(sequencer.BenchError):
            sequencer.offset_chain(sequencer.subcircuits(text), 3e-3)

    def test_chain_without_its_core_fails(self):
        text = (CASES / "sequencer_chain.spice").read_text().replace("mirror mirror vdd vss vga_core", "mirror mirror vdd vss vga_kern")
        with self.assertRaises(sequencer.BenchError):
            sequencer.offset_chain(sequencer.subcircuits(text), 3e-3)

    def test_unterminated_or_missing_subcircuit_fails(self):
        text = (CASES / "sequencer_chain.spice").read_text()
        with self.assertRaises(Unusable):
            sequencer.subcircuits(text.replace(".ends vga_core", ""))
        with self.assertRaises(Unusable):
            sequencer.pick(sequencer.subcircuits(text), ["vga", "vga_top"], "case")


class RunEnd(unittest.TestCase):
    def table(self, folder, log):
        Path(folder, "sequencer_tran.log").write_text(log)
        time = grid(sequencer.STOP)
        rows = ["time vsrc vout bit0 bit1 bit2 bit3 bit4"]
        rows += [f"{t:.6e} 0 0 1.8 1.8 1.8 1.8 1.8" for t in time]
        Path(folder, "sequencer_tran").write_text("\n".join(rows) + "\n")
        return sequencer.transient_table(Path(folder), "sequencer_tran", SUPPLY)

    def test_full_run_reads(self):
        with tempfile.TemporaryDirectory() as folder:
            time, _, _, changes = self.table(folder, f"tran_end = {sequencer.STOP:e}\n")
            self.assertEqual((len(time), changes), (len(grid(sequencer.STOP)), []))

    def test_aborted_or_unreported_run_fails(self):
        for log in ("Reference value : 1e-9\rtran_end = 2.76e-07\n", "No. of Data Rows : 1\n",
                    "tran_end = nan(x)\n", "tran_end = nan\n", f"tran_end = {sequencer.STOP:e}\ntran_end = {sequencer.STOP:e}\n"):
            with tempfile.TemporaryDirectory() as folder, self.assertRaises(Unusable, msg=log):
                self.table(folder, log)


if __name__ == "__main__":
    unittest.main()
