"""Known answers and bad input for the model's fit (model/fit_model.py), its bench helpers and the model."""

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import fit_model  # noqa: E402
import model_bench  # noqa: E402
import netlist  # noqa: E402
from measure import Unusable, fundamental, read_table  # noqa: E402

FREQUENCY = np.array([1e3 * 10 ** (k / 20) for k in range(141)])


def low_pass(f0, q):
    s = 1j * FREQUENCY / f0
    return 1 / (1 + s / q + s ** 2)


def block_values(code, f0, q, fu, sign=1):
    """Node voltages of the block runs for chain gain 2 * 1.1^code * 0.9 before the pole pair,
    the pair on the buffer, and an offset loop whose loop gain is sign * fu / (j f) above
    fu / 1000, an integrator of finite gain."""
    cell = -(1.1 ** (code / 3))
    input_stage, buffer = 2.0, -0.9
    values = {"f_src": np.ones_like(FREQUENCY, dtype=complex)}
    values["f_s0"] = values["f_src"] * input_stage
    values["f_s1"] = values["f_s0"] * cell
    values["b_s1"] = np.full_like(values["f_src"], 0.3)
    values["b_s2"] = values["b_s1"] * cell
    values["b_s3"] = values["b_s2"] * cell
    values["b_out"] = values["b_s3"] * buffer * low_pass(f0, q)
    loop = sign * 1000 / (1 + 1j * FREQUENCY * 1000 / fu)
    values["r_s0"] = -values["b_s3"] * loop / cell ** 3
    return values


def write_blocks(folder, f0=lambda code: 7e8 + 3e7 * code, q=lambda code: 0.6 + 0.015 * code, fu=4e5, sign=1, skip=None):
    for code in range(fit_model.CODES):
        if code == skip:
            continue
        values = block_values(code, f0(code), q(code), fu, sign)
        names = ["frequency"] + [f"{name}_{part}" for name in fit_model.COLUMNS for part in "ri"]
        rows = []
        for i, f in enumerate(FREQUENCY):
            row = [f]
            for name in fit_model.COLUMNS:
                row += [values[name][i].real, values[name][i].imag]
            rows.append(" ".join(f"{value:.12e}" for value in row))
        Path(folder, f"blocks_c{code}").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def expected_gain(code, f0, q, fu):
    f = fit_model.REFERENCE
    s = 1j * f / f0
    forward = 2.0 * (-(1.1 ** (code / 3))) ** 3 * -0.9 / (1 + s / q + s ** 2)
    return 20 * math.log10(abs(forward / (1 + 1000 / (1 + 1j * f * 1000 / fu))))


def stepped(limit, gain, first=10e-3):
    """Time, source and output of the block transient's stepped sine through gain and L*tanh(x/L)."""
    step = 20e-12
    count = fit_model.P1DB_COUNT
    time = np.arange(int(round(count * fit_model.P1DB_SEGMENT / step)) + 1) * step
    amplitude = first * fit_model.P1DB_RATIO ** np.minimum(np.floor(time / fit_model.P1DB_SEGMENT), count - 1)
    source = amplitude * np.sin(2 * np.pi * fit_model.P1DB_FREQUENCY * time)
    return time, source, limit * np.tanh(gain * source / limit)


def write_p1db(folder, code, front_limit, back_limit):
    """One code's block transient: the front (gain 3) and the back (gain 4), each with its limit."""
    time, front_in, front_out = stepped(front_limit, 3.0, first=0.02)
    _, back_in, back_out = stepped(back_limit, 4.0, first=0.015)
    rows = "\n".join(f"{t:.6e} {a:.9e} {b:.9e} {c:.9e} {d:.9e}"
                     for t, a, b, c, d in zip(time, front_in, front_out, back_in, back_out))
    Path(folder, f"blocks_p1db_c{code}").write_text("time front_in front_out back_in back_out\n" + rows + "\n")


def code_log(skip=None, repeat=None):
    """The lines that blocks_ac echoes: DAC level 0.1 + 0.05 code, front noise 40 uV rms, back
    30 mV at the output and 1 mV at the first cell's output."""
    lines = []
    for code in range(fit_model.CODES):
        for name, value in (("dac_level", 0.1 + 0.05 * code), ("front_noise", 40e-6),
                            ("back_noise", 30e-3), ("first_cell_noise", 1e-3)):
            if (code, name) != skip:
                lines.append(f"{name} {code} {value:.6e}")
            if (code, name) == repeat:
                lines.append(f"{name} {code} {value:.6e}")
    return "Doing analysis\n" + "\n".join(lines) + "\n"


def dac_wave(tau, stop=60e-9, start=1.8, final=0.2):
    time = [k * 20e-12 for k in range(int(round(stop / 20e-12)) + 1)]
    level = [start if t <= fit_model.DAC_STEP_AT else final + (start - final) * math.exp(-(t - fit_model.DAC_STEP_AT) / tau)
             for t in time]
    return time, level


def write_dac(folder, tau=1.5e-9):
    time, level = dac_wave(tau)
    Path(folder, "dac_step").write_text("time v(vctrl)\n" + "".join(f"{t:.6e} {v:.9e}\n" for t, v in zip(time, level)))


class Limiter(unittest.TestCase):
    def test_one_db_point_of_a_sine(self):
        level = fit_model.tanh_1db_output()
        self.assertAlmostEqual(level, 0.6352, delta=0.001)
        # the stepped sine through L = 0.5 falls 1 dB where its fundamental is 0.6352 * 0.5
        limit = 0.5
        period = 1 / fit_model.P1DB_FREQUENCY
        time = [k * period / 200 for k in range(400)]
        for amplitude, expect_above in ((0.70 * limit, True), (0.73 * limit, False)):
            output = [limit * math.tanh(amplitude * math.sin(2 * math.pi * t / period) / limit) for t in time]
            ratio = fundamental(time, output, fit_model.P1DB_FREQUENCY, 0, 2 * period) / amplitude
            self.assertEqual(ratio > 10 ** (-1 / 20), expect_above)

    def test_linear_sweep_gives_the_smallest_consistent_limit(self):
        # a block that never compresses: the limit is where the last segment would drop 0.05 dB
        levels = [(0.1, 10.0), (0.2, 10.01), (0.4, 9.99), (0.8, 9.98)]
        limit = fit_model.fit_limit(levels)
        drop = fit_model.tanh_drop(0.8 / limit) - fit_model.tanh_drop(0.1 / limit)
        self.assertAlmostEqual(drop, 0.05, delta=0.002)
        self.assertGreater(limit, 0.8)
        # half the last swing would allow a limit about half as large, not the same one
        half = fit_model.fit_limit([(0.1, 10.0), (0.4, 9.99)])
        self.assertAlmostEqual(limit / half, 2.0, delta=0.2)

    def test_excess_delay(self):
        frequency = [10 ** (6 + k / 20) for k in range(61)]
        shape = fit_model.model_response(frequency, 9e8, 0.6, 1e6)
        omega = 2 * math.pi * np.asarray(frequency)
        late = -40 * shape * np.exp(-1j * omega * 300e-12)
        self.assertAlmostEqual(fit_model.excess_delay(frequency, late, 9e8, 0.6, 1e6) * 1e12, 300, delta=1)
        self.assertAlmostEqual(fit_model.excess_delay(frequency, shape, 9e8, 0.6, 1e6), 0.0, delta=1e-13)
        with self.assertRaises(Unusable):
            fit_model.excess_delay(frequency, shape * np.exp(1j * omega * 100e-12), 9e8, 0.6, 1e6)
        with self.assertRaises(Unusable):
            fit_model.excess_delay(frequency[:30], late[:30], 9e8, 0.6, 1e6)

    def test_sweep_past_the_span_fits_its_first_point_beyond(self):
        # gain that rises, then falls 3 dB in one step: the limit gives that 3 dB drop there
        levels = [(0.1, 10.0), (0.2, 10.5), (0.4, 7.0), (0.8, 2.0)]
        limit = fit_model.fit_limit(levels)
        drop = fit_model.tanh_drop(0.4 / limit) - fit_model.tanh_drop(0.1 / limit)
        self.assertAlmostEqual(drop, 3.0, delta=0.05)
        # a deeper segment with a smaller output after it does not take the first one's place
        collapsed = fit_model.fit_limit([(0.1, 10.0), (0.2, 10.5), (0.4, 7.0), (0.3, 0.5)])
        drop = fit_model.tanh_drop(0.4 / collapsed) - fit_model.tanh_drop(0.1 / collapsed)
        self.assertAlmostEqual(drop, 3.0, delta=0.05)
        with self.assertRaises(Unusable):
            fit_model.fit_limit([(0.1, 10.0)])

    def test_limit_from_swing(self):
        self.assertAlmostEqual(fit_model.limit_from_p1db(1.0), 0.5 / 0.63519, delta=0.001)
        for swing in (0.0, -1.0, float("nan")):
            with self.assertRaises(Unusable):
                fit_model.limit_from_p1db(swing)


class Fit(unittest.TestCase):
    def test_low_pass_recovered(self):
        for f0, q in ((8e8, 0.62), (1.8e9, 1.01), (5e8, 0.5)):
            found_f0, found_q = fit_model.fit_low_pass(FREQUENCY, 3.0 * low_pass(f0, q))
            self.assertAlmostEqual(found_f0 / f0, 1, delta=0.01)
            self.assertAlmostEqual(found_q / q, 1, delta=0.01)

    def test_flat_response_fails(self):
        with self.assertRaises(Unusable):
            fit_model.fit_low_pass(FREQUENCY, np.ones_like(FREQUENCY))

    def test_high_pass_corner(self):
        for fu in (8e3, 4e5):
            self.assertAlmostEqual(fit_model.high_pass_corner(FREQUENCY, fu / (1j * FREQUENCY)) / fu, 1, delta=0.01)

    def test_band_edges(self):
        # Butterworth at 800 MHz and a first-order high-pass at 400 kHz
        response = low_pass(8e8, 1 / math.sqrt(2)) * fit_model.model_response(FREQUENCY, 1e12, 0.5, 4e5)
        low, high = fit_model.band_edges(FREQUENCY, 20 * np.log10(np.abs(response)))
        self.assertAlmostEqual(low / 4e5, 1, delta=0.01)
        self.assertAlmostEqual(high / 8e8, 1, delta=0.01)
        with self.assertRaises(Unusable):
            fit_model.band_edges(FREQUENCY, 20 * np.log10(np.abs(low_pass(8e8, 0.7))))

    def test_codes_recovered(self):
        with tempfile.TemporaryDirectory() as folder:
            write_blocks(folder)
            rows = fit_model.fit_codes(fit_model.read_blocks(folder))
        self.assertEqual(sorted(rows), list(range(fit_model.CODES)))
        for code in (0, 13, 31):
            f0, q = 7e8 + 3e7 * code, 0.6 + 0.015 * code
            gain, found_f0, found_q, fhp, front, cell = rows[code]
            self.assertAlmostEqual(front, 20 * math.log10(2.0), delta=1e-6)
            self.assertAlmostEqual(cell, 20 * math.log10(1.1 ** (code / 3)), delta=1e-6)
            self.assertAlmostEqual(gain, expected_gain(code, f0, q, 4e5), delta=0.01)
            self.assertAlmostEqual(found_f0 / f0, 1, delta=0.01)
            self.assertAlmostEqual(found_q / q, 1, delta=0.01)
            self.assertAlmostEqual(fhp / 4e5, 1, delta=0.01)
        self.assertGreater(rows[31][0], rows[0][0])

    def test_positive_feedback_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_blocks(folder, sign=-1)
            with self.assertRaises(Unusable):
                fit_model.fit_codes(fit_model.read_blocks(folder))

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_blocks(folder, skip=17)
            with self.assertRaises(Unusable):
                fit_model.read_blocks(folder)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_blocks(folder)
            path = Path(folder, "blocks_c5")
            text = path.read_text()
            for garbled in (text.replace("f_s1_r", "f_s9_r"), text.replace("e+00", "e+0x", 1),
                            "\n".join(text.splitlines()[:3])):
                path.write_text(garbled)
                with self.assertRaises(Unusable):
                    fit_model.read_blocks(folder)

    def test_whole_fit(self):
        with tempfile.TemporaryDirectory() as folder:
            write_blocks(folder)
            write_p1db(folder, 0, 0.8, 0.3)
            write_p1db(folder, 31, 0.4, 1.2)
            write_dac(folder)
            Path(folder, "blocks_ac.log").write_text(code_log())
            Path(folder, "blocks_figures").write_text("rest_out = 0.002\nrest_s3 = 0.001\n")
            model, figures = fit_model.fit(folder, (0, 31))
            # buffer gain -0.9 at DC: 2 mV less -0.9 times 1 mV
            self.assertAlmostEqual(model["offset_v"], 0.0029, delta=1e-9)
            self.assertAlmostEqual(model["dac_tau_s"] / 1.5e-9, 1, delta=0.02)
            codes = model["codes"]
            # 1.65x amplitude steps, interpolated in log: within about 5%; geometric between codes
            self.assertAlmostEqual(codes[0][6] / 0.8, 1, delta=0.06)
            self.assertAlmostEqual(codes[0][7] / 0.3, 1, delta=0.06)
            self.assertAlmostEqual(codes[31][6] / 0.4, 1, delta=0.06)
            self.assertAlmostEqual(codes[31][7] / 1.2, 1, delta=0.06)
            self.assertAlmostEqual(codes[15][6] / codes[0][6], (codes[31][6] / codes[0][6]) ** (15 / 31), delta=1e-6)
            self.assertAlmostEqual(codes[7][9], 0.45, delta=1e-9)
            self.assertAlmostEqual(codes[4][4], 20 * math.log10(2.0), delta=1e-6)
            self.assertAlmostEqual(codes[4][5], 20 * math.log10(1.1 ** (4 / 3)), delta=1e-6)
            self.assertGreater(codes[0][8], codes[31][8])
            self.assertGreater(figures["block_f_high_mhz"], 100)

            Path(folder, "blocks_figures").write_text("rest_out = 0.002\n")
            with self.assertRaises(Unusable):
                fit_model.fit(folder, (0, 31))
            Path(folder, "blocks_figures").write_text("rest_out = 0.002\nrest_s3 = 0.001\n")
            with self.assertRaises(Unusable):
                fit_model.fit(folder, (0, 15, 31))
            Path(folder, "blocks_ac.log").write_text(code_log(skip=(9, "dac_level")))
            with self.assertRaises(Unusable):
                fit_model.fit(folder, (0, 31))
            Path(folder, "blocks_ac.log").write_text(code_log().replace("dac_level 9 5.5", "dac_level 9 -0.5"))
            with self.assertRaises(Unusable):
                fit_model.fit(folder, (0, 31))
            Path(folder, "blocks_ac.log").write_text(code_log())
            Path(folder, "dac_step").unlink()
            with self.assertRaises(Unusable):
                fit_model.fit(folder, (0, 31))


class PerCode(unittest.TestCase):
    def test_code_figures(self):
        found = fit_model.code_figures(code_log())
        self.assertEqual(sorted(found), list(range(fit_model.CODES)))
        self.assertAlmostEqual(found[12]["dac_level"], 0.7)
        self.assertAlmostEqual(found[3]["back_noise"], 30e-3)
        for bad in (code_log(skip=(5, "front_noise")), code_log(repeat=(5, "back_noise")),
                    code_log().replace("first_cell_noise 7 ", "first_cell_noise 7 x"),
                    code_log().replace("dac_level 3 ", "dac_level 33 "), ""):
            with self.assertRaises(Unusable):
                fit_model.code_figures(bad)

    def test_noise_density(self):
        band = fit_model.NOISE_BAND[1] - fit_model.NOISE_BAND[0]
        # back: 30 mV at its output, of which 10 times 1 mV is its first cell's; chain gain 100
        density = fit_model.noise_density(40e-6, 30e-3, 1e-3, 10.0, 100.0)
        self.assertAlmostEqual(density, math.sqrt((40e-6 ** 2 + (30e-3 ** 2 - 10e-3 ** 2) / 1e4) / band), delta=1e-15)
        # with the two gains swapped the first cell's share is no longer what is taken off
        self.assertNotAlmostEqual(fit_model.noise_density(40e-6, 30e-3, 1e-3, 100.0, 10.0), density, delta=1e-12)
        self.assertAlmostEqual(fit_model.noise_density(40e-6, 1e-3, 1e-3, 10.0, 100.0), 40e-6 / math.sqrt(band), delta=1e-15)
        for args in ((-1e-6, 1e-3, 1e-3, 10.0, 100.0), (1e-6, float("nan"), 1e-3, 10.0, 100.0),
                     (1e-6, 1e-3, 1e-3, 0.0, 100.0)):
            with self.assertRaises(Unusable):
                fit_model.noise_density(*args)

    def test_dac_tau(self):
        for tau in (0.8e-9, 2.5e-9):
            self.assertAlmostEqual(fit_model.dac_tau(*dac_wave(tau)) / tau, 1, delta=0.02)
        # a rising step reads alike
        self.assertAlmostEqual(fit_model.dac_tau(*dac_wave(1e-9, start=0.2, final=1.8)) / 1e-9, 1, delta=0.02)
        for wave in (dac_wave(15e-9), dac_wave(1e-9, final=1.8)):
            with self.assertRaises(Unusable):
                fit_model.dac_tau(*wave)

    def test_limits_per_code(self):
        limits = fit_model.limits_per_code({8: 1.0, 24: 4.0, 31: 2.0})
        self.assertEqual(limits[0], 1.0)
        self.assertAlmostEqual(limits[16], 2.0)
        self.assertAlmostEqual(limits[24], 4.0)
        self.assertAlmostEqual(limits[30], 4.0 * 0.5 ** (6 / 7))
        self.assertEqual(len(limits), fit_model.CODES)
        for bad in ({}, {3: 0.0}, {32: 1.0}, {2: float("nan")}):
            with self.assertRaises(Unusable):
                fit_model.limits_per_code(bad)

    def test_compression_limits_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            write_p1db(folder, 5, 0.9, 0.35)
            write_p1db(folder, 6, 0.35, 0.9)
            first = fit_model.compression_limits(read_table(Path(folder, "blocks_p1db_c5")))
            second = fit_model.compression_limits(read_table(Path(folder, "blocks_p1db_c6")))
        self.assertAlmostEqual(first[0] / 0.9, 1, delta=0.06)
        self.assertAlmostEqual(first[1] / 0.35, 1, delta=0.06)
        self.assertNotAlmostEqual(second[0], first[0], delta=0.1)
        self.assertAlmostEqual(second[1] / 0.9, 1, delta=0.06)


def sample_model(gain=lambda code: code + 5.0, noise=0.0, limit=2.0, offset=0.0, tau=1e-9, front=6.0, delay=0.0):
    """Gain split as front (input stage) front dB, first cell a third of the rest; both limits
    limit; DAC levels 0.1 V apart."""
    rows = {}
    for code in range(fit_model.CODES):
        total = gain(code)
        rows[code] = (total, 1e9, 0.8, 5e5, front, (total - front) / 3, limit, limit, noise, round(0.1 * code, 6), delay)
    return {"reference_hz": 1e8, "offset_v": offset, "dac_tau_s": tau, "codes": rows}


def sawtooth_model(span=0.1):
    """Four front states of 8 codes, 10 dB apart; within each the DAC level climbs span a code
    from zero, so codes 8 apart share a tap. The cells take 20 dB a volt, plus 0.01 dB a code
    for the first cell, so codes on one tap differ a little."""
    rows = {}
    for code in range(fit_model.CODES):
        level = round(span * (code % 8), 6)
        front = 10.0 * (code // 8)
        cell1 = 10.0 * level + 0.01 * code
        total = front + cell1 + 10.0 * level
        rows[code] = (total, 1e9, 0.8, 5e5, front, cell1, 100.0, 100.0, 0.0, level, 0.0)
    return {"reference_hz": 1e8, "offset_v": 0.0, "dac_tau_s": 1e-9, "codes": rows}


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        model = sample_model(offset=1e-3, noise=2e-9)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "p")
            path.write_text(fit_model.params_text(model, "Generated by a test."))
            self.assertTrue(path.read_text().startswith("# Generated"))
            back = fit_model.read_params(path)
        self.assertEqual(back["codes"][7], model["codes"][7])
        self.assertEqual(back["offset_v"], 1e-3)
        self.assertEqual(back["dac_tau_s"], 1e-9)

    def test_sawtooth_levels_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "p")
            path.write_text(fit_model.params_text(sawtooth_model(), "Generated by a test."))
            back = fit_model.read_params(path)
        self.assertEqual(back["codes"][11][9], back["codes"][3][9])

    def test_garbled_files_fail(self):
        text = fit_model.params_text(sample_model(), "Generated by a test.")
        broken = [text.replace("code 9 ", "code 9 x "), text.replace("code 9 ", "code 8 "),
                  text.replace("dac_tau_s 1e-09", "dac_tau_s 1e-09 3"), text.replace("offset_v", "offset"),
                  text.replace("dac_tau_s 1e-09\n", ""), text + "offset_v 1\n",
                  text.replace(" 0 0.5 0\n", " 0 -0.5 0\n"), text.replace(" 2 2 0 0.5 0\n", " 2 0 0 0.5 0\n"),
                  text.replace(" 0 0.5 0\n", " 0 0.5 -1e-10\n"), text.replace(" 0 0.5 0\n", " 0 0.5\n"),
                  fit_model.params_text(sawtooth_model(span=0.0), "Generated by a test.")]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "p")
            for garbled in broken:
                self.assertNotEqual(garbled, text)
                path.write_text(garbled)
                with self.assertRaises(Unusable):
                    fit_model.read_params(path)
            with self.assertRaises(Unusable):
                fit_model.read_params(Path(folder, "missing"))


class BenchHelpers(unittest.TestCase):
    def test_gain_error_is_a_magnitude(self):
        self.assertAlmostEqual(model_bench.gain_error(37.7, 37.2), 0.5)
        self.assertAlmostEqual(model_bench.gain_error(37.2, 37.7), 0.5)

    def test_swing_error_is_a_magnitude(self):
        self.assertAlmostEqual(model_bench.swing_error(1.0, 0.5), 20 * math.log10(2))
        self.assertAlmostEqual(model_bench.swing_error(0.5, 1.0), 20 * math.log10(2))
        for pair in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0)):
            with self.assertRaises(Unusable):
                model_bench.swing_error(*pair)

    def test_input_at_1db(self):
        # 2 Vppd out at 20 dB less 1 dB: 1 V peak over 8.91
        self.assertAlmostEqual(model_bench.input_at_1db(2.0, 20.0), 1.0 / 10 ** (19 / 20))

    def test_chain_control_holds_every_segment(self):
        text = model_bench.chain_tran_control({0: [1e-3 * k for k in range(1, 10)], 31: [2e-3] * 9})
        self.assertEqual(text.count("alterparam step8"), 2)
        self.assertIn("alterparam code = 31", text)
        self.assertIn("wrdata chain_p1db_c0 vsrc vout", text)
        with self.assertRaises(Unusable):
            model_bench.chain_tran_control({0: [1e-3] * 8})
        chain = (ROOT / "model" / "chain_tran.inc").read_text()
        for k in range(len(model_bench.CHAIN_STEPS)):
            self.assertIn(f"{{step{k}}}", chain)

    def test_block_control(self):
        text = model_bench.block_tran_control({31: (1e-3, 2e-3), 0: (3e-2, 4e-1)})
        self.assertLess(text.index("alterparam code = 0"), text.index("alterparam code = 31"))
        self.assertIn("alterparam back_amp = 0.4", text)
        self.assertEqual(text.count("print rest_out rest_s3"), 1)

    def test_code_decks_hold_every_code_once(self):
        decks = model_bench.code_decks()
        codes = [code for deck in decks for code in deck]
        self.assertEqual(codes, list(range(31, -1, -1)))
        self.assertEqual(len(decks), model_bench.AC_DECKS)
        self.assertLessEqual(max(map(len, decks)) - min(map(len, decks)), 1)

    def test_blocks_ac_control(self):
        text = model_bench.blocks_ac_control([6, 5])
        self.assertEqual(text.count("ac dec 20 1k 10g"), 2)
        self.assertIn("wrdata blocks_c6 f_src_r f_src_i", text)
        for name in ("dac_level", "front_noise", "back_noise", "first_cell_noise"):
            self.assertEqual(text.count(f'echo "{name} 5 '), 1)
        # code 6 is bits 1 and 2, code 5 bits 0 and 2
        first, second = text.split("wrdata blocks_c6")
        self.assertEqual(first.count("let level = 1 * supply"), 2)
        self.assertIn("let level = 1 * supply\nalter vb1 dc", first)
        self.assertIn("let level = 1 * supply\nalter vb0 dc", second)
        self.assertIn("let level = 0 * supply\nalter vb1 dc", second)

    def test_in_parallel_keeps_order_and_raises(self):
        self.assertEqual(model_bench.in_parallel([(pow, (2, k)) for k in range(8)]), [2 ** k for k in range(8)])

        def fails():
            raise Unusable("a deck failed")
        with self.assertRaises(Unusable):
            model_bench.in_parallel([(pow, (2, 3)), (fails, ())])

    def test_polarity(self):
        time = [k * 1e-10 for k in range(300)]
        source = [1e-3 if 10e-9 <= t <= 12e-9 else 0.0 for t in time]
        later = [0.05 if 10.5e-9 <= t <= 13e-9 else 0.0 for t in time]
        self.assertEqual(model_bench.polarity(time, source, [v + 0.3 for v in later]), 1)
        self.assertEqual(model_bench.polarity(time, source, [0.3 - v for v in later]), -1)
        for output in ([0.3] * len(time), [0.3] * 50):
            with self.assertRaises((Unusable, IndexError)):
                model_bench.polarity(time[:len(output)], source[:len(output)], output)

    def test_printed_value(self):
        self.assertEqual(model_bench.printed_value("x\nchain_db = 3.7e+01\n", "chain_db", "t"), 37.0)
        for log in ("nothing\n", "chain_db = 1\nchain_db = 2\n", "chain_db = nan\n", "chain_db = x\n"):
            with self.assertRaises(Unusable):
                model_bench.printed_value(log, "chain_db", "t")

    def test_vga_subcircuits(self):
        text = (".include a.spice\n.subckt vga a b\nx1 a b vga_core\n.ends vga\n"
                ".subckt vga_schematic a b\n.ends vga_schematic\n.subckt vga_core a b\nr1 a b 1\n.ends vga_core\n")
        taken = netlist.pick(netlist.subcircuits(text), ["vga", "vga_core"], "case")
        self.assertIn(".subckt vga a b", taken)
        self.assertIn("r1 a b 1", taken)
        self.assertNotIn("include", taken)
        self.assertNotIn("vga_schematic", taken)
        with self.assertRaises(Unusable):
            netlist.pick(netlist.subcircuits(text.replace("vga_core", "vga_other")), ["vga", "vga_core"], "case")
        self.assertIn(".subckt vga inp inn outp outn", model_bench.vga_subcircuits())


class Model(unittest.TestCase):
    """The SystemVerilog model in Icarus; a missing simulator fails these."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.build = Path(cls.folder.name, "model.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-o", str(cls.build), str(ROOT / "model" / "vga_model.sv"),
                                 str(ROOT / "model" / "model_tb.sv")], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(result.stderr)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_model(self, model, code, amplitude=1e-3, stop_ns=300, seed=1, text=None):
        params = Path(self.folder.name, "p")
        params.write_text(text if text is not None else fit_model.params_text(model, "Generated by a test."))
        wave = Path(self.folder.name, "w")
        result = subprocess.run(["vvp", "-n", str(self.build), f"+vga_model_params={params}", f"+vga_model_seed={seed}",
                                 f"+code={code}", f"+amplitude={amplitude}", "+frequency=1e8", f"+stop_ns={stop_ns}",
                                 f"+wave={wave}"], capture_output=True, text=True)
        return result, wave

    def gain(self, model, code):
        result, wave = self.run_model(model, code)
        self.assertEqual(result.returncode, 0, result.stdout)
        table = read_table(wave)
        source = fundamental(table["time"], table["vsrc"], 1e8, 100e-9, 299.9e-9)
        return 20 * math.log10(fundamental(table["time"], table["vout"], 1e8, 100e-9, 299.9e-9) / source)

    def wave(self, result, wave):
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return read_table(wave)

    def test_gain_at_the_reference(self):
        model = sample_model(limit=100.0)
        for code in (31, 4):
            self.assertAlmostEqual(self.gain(model, code), code + 5.0, delta=0.02)

    def test_delay_shifts_the_output(self):
        # 2.5 ns at 100 MHz is a quarter period: the delayed output is the prompt one 2.5 ns later
        waves = []
        for delay in (0.0, 2.5e-9):
            result, wave = self.run_model(sample_model(limit=100.0, delay=delay), 31)
            waves.append(self.wave(result, wave))
        prompt, late = waves
        for moment in (200e-9, 201.3e-9, 204.1e-9):
            expected = np.interp(moment - 2.5e-9, prompt["time"], prompt["vout"])
            self.assertAlmostEqual(np.interp(moment, late["time"], late["vout"]), expected,
                                   delta=0.01 * max(abs(v) for v in prompt["vout"]))
        self.assertGreater(max(abs(a - b) for a, b in zip(prompt["vout"][-2000:], late["vout"][-2000:])), 0.01)

    def test_codes_on_one_tap(self):
        # codes 3, 11 and 27 share a tap and 12 sits on the next; each settles at its own gain
        model = sawtooth_model()
        for code in (3, 11, 27, 12):
            self.assertAlmostEqual(self.gain(model, code), model["codes"][code][0], delta=0.02)

    def test_two_limits_compress(self):
        # 36 dB on 10 mV: the front (6 dB and a third of 30) takes it to 63.1 mV, limited by
        # 0.5 V, and the back's 20 dB then to 0.5 tanh(10 v1 / 0.5)
        model = sample_model(limit=0.5)
        table = self.wave(*self.run_model(model, 31, amplitude=10e-3))
        peak = max(abs(v) for t, v in zip(table["time"], table["vout"]) if t > 100e-9)
        first = 0.5 * math.tanh(10e-3 * 10 ** (16 / 20) / 0.5)
        self.assertAlmostEqual(peak, 0.5 * math.tanh(10 * first / 0.5), delta=0.005)
        # the same limit on the front alone would leave the output far higher
        self.assertLess(peak, 0.5 * math.tanh(0.631 / 0.5) * 0.95 + 0.5 * 0.05)

    def test_front_limit_binds_first(self):
        model = sample_model(limit=100.0)
        model["codes"] = {code: row[:6] + (0.05, 100.0) + row[8:] for code, row in model["codes"].items()}
        table = self.wave(*self.run_model(model, 31, amplitude=10e-3))
        peak = max(abs(v) for t, v in zip(table["time"], table["vout"]) if t > 100e-9)
        self.assertAlmostEqual(peak, 10 * 0.05 * math.tanh(10e-3 * 10 ** (16 / 20) / 0.05), delta=0.005)

    def test_noise_density(self):
        # 0 dB, 1 GHz Butterworth: output rms is the density times the root of 1.111 GHz
        model = {"reference_hz": 1e8, "offset_v": 0.0, "dac_tau_s": 1e-9,
                 "codes": {code: (0.0, 1e9, 1 / math.sqrt(2), 1e3, 0.0, 0.0, 100.0, 100.0, 1e-8 if code == 31 else 1e-9,
                                  0.1 * code, 0.0) for code in range(fit_model.CODES)}}
        rms = []
        for seed, code in ((1, 31), (2, 31), (1, 31), (1, 30)):
            result, wave = self.run_model(model, code, amplitude=0.0, stop_ns=2000, seed=seed)
            table = self.wave(result, wave)
            values = [v for t, v in zip(table["time"], table["vout"]) if t > 20e-9]
            rms.append(math.sqrt(sum(v * v for v in values) / len(values)))
        self.assertAlmostEqual(rms[0] / (1e-8 * math.sqrt(1.111e9)), 1, delta=0.1)
        self.assertEqual(rms[0], rms[2])
        self.assertNotEqual(rms[0], rms[1])
        self.assertAlmostEqual(rms[3] / (1e-9 * math.sqrt(1.111e9)), 1, delta=0.1)

    def test_garbled_or_missing_file_is_fatal(self):
        text = fit_model.params_text(sample_model(), "Generated by a test.")
        for garbled in (text.replace("code 9 ", "code 9 x "), text.replace("code 12 ", "code 11 "),
                        text.replace("dac_tau_s 1e-09", "dac_tau_s"), text + "gain 3\n", "",
                        text.replace(" 0 0.5 0\n", " 0 -0.5 0\n"), text.replace(" 2 2 0 0.5 0\n", " 2 0 0 0.5 0\n"),
                        text.replace(" 0 0.5 0\n", " 0 0.5 -1e-10\n"), text.replace(" 0 0.5 0\n", " 0 0.5\n"),
                        text.replace(" 0 0.5 0\n", " 0 0.5 1e-6\n")):
            self.assertNotEqual(garbled, text)
            result, _ = self.run_model(None, 31, stop_ns=1, text=garbled)
            self.assertNotEqual(result.returncode, 0, garbled[-40:])
        result = subprocess.run(["vvp", "-n", str(self.build), "+code=31", "+amplitude=0", "+frequency=1e8",
                                 "+stop_ns=1", f"+wave={Path(self.folder.name, 'w')}"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_stepped_sine(self):
        model = sample_model(limit=100.0)
        steps = Path(self.folder.name, "steps")
        steps.write_text("1e-3\n4e-3\n")
        params = Path(self.folder.name, "p")
        params.write_text(fit_model.params_text(model, "Generated by a test."))
        wave = Path(self.folder.name, "w")
        result = subprocess.run(["vvp", "-n", str(self.build), f"+vga_model_params={params}", "+code=0",
                                 "+frequency=1e8", "+stop_ns=60", f"+steps={steps}", "+segment_ns=30",
                                 f"+wave={wave}"], capture_output=True, text=True)
        table = self.wave(result, wave)
        first = fundamental(table["time"], table["vsrc"], 1e8, 10e-9, 30e-9)
        second = fundamental(table["time"], table["vsrc"], 1e8, 40e-9, 60e-9 - 1e-11)
        self.assertAlmostEqual(first, 1e-3, delta=1e-5)
        self.assertAlmostEqual(second, 4e-3, delta=4e-5)


class ModelInstances(unittest.TestCase):
    """Two instances, a code step through the DAC's settling, and the step as a parameter."""

    BENCH = """`timescale 1ps / 1ps
module pair_tb;
  real vin = 0.0, first, second, third;
  logic [4:0] code = 5'd31;
  vga_model #(.SEED(SEED_A), .OFFSET_V(0.002)) one (.vin(vin), .code(code), .vout(first));
  vga_model #(.SEED(SEED_B)) two (.vin(vin), .code(code), .vout(second));
  vga_model #(.STEP_PS(5)) three (.vin(vin), .code(code), .vout(third));
  initial begin
    #200000;
    code = 5'd0;
    repeat (400) begin
      $display("%0t %.9e %.9e %.9e %.9e", $time, vin, first, second, third);
      #50;
    end
    $finish;
  end
  always #10 vin = 1e-3 * $sin(2.0 * 3.14159265358979 * 1e8 * $realtime * 1e-12);
endmodule
"""

    def run_pair(self, seed_a, seed_b, model):
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder, "pair_tb.sv")
            bench.write_text(self.BENCH.replace("SEED_A", str(seed_a)).replace("SEED_B", str(seed_b)))
            build = Path(folder, "pair.vvp")
            result = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model" / "vga_model.sv"),
                                     str(bench)], capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stderr)
            params = Path(folder, "p")
            params.write_text(fit_model.params_text(model, "Generated by a test."))
            result = subprocess.run(["vvp", "-n", str(build), f"+vga_model_params={params}"],
                                    capture_output=True, text=True)
            self.assertEqual(result.returncode, 0, result.stdout)
        rows = [[float(word) for word in line.split()] for line in result.stdout.splitlines()
                if line and line[0].isdigit() and len(line.split()) == 5]
        self.assertEqual(len(rows), 400)
        return rows

    def test_instances_differ_in_noise_and_offset(self):
        rows = self.run_pair(0, 0, sample_model(limit=100.0, noise=1e-8))
        difference = [row[2] - row[3] for row in rows]
        self.assertGreater(max(difference) - min(difference), 1e-4)
        quiet = self.run_pair(0, 0, sample_model(limit=100.0))
        for row in quiet:
            self.assertAlmostEqual(row[2] - row[3], 0.002, delta=1e-9)

    def test_code_step_follows_the_dac(self):
        # 31 to 0: the input stage's 6 dB at once, the cells' 31 dB through tau = 2 ns, as
        # linear moves of the level 3.1 V to 0 V between codes 0.1 V apart
        tau = 2e-9
        rows = self.run_pair(0, 1, sample_model(limit=100.0, tau=tau))
        start = 200000
        for row in rows:
            elapsed = (row[0] - start) * 1e-12
            level = 3.1 * math.exp(-elapsed / tau)
            expected_db = 5.0 + level / 0.1
            if 1e-9 < elapsed < 9e-9 and abs(row[1]) > 0.7e-3:
                # the output follows the input through the low-pass, so compare envelopes loosely
                self.assertLess(abs(row[2] - 0.002), 10 ** ((expected_db + 3) / 20) * 1e-3)
        late = [abs(row[2] - 0.002) for row in rows if (row[0] - start) * 1e-12 > 15e-9]
        self.assertAlmostEqual(max(late) / 1e-3, 10 ** (5.0 / 20), delta=0.05 * 10 ** (5.0 / 20))
        early = [abs(row[2] - 0.002) for row in rows if 0.5e-9 < (row[0] - start) * 1e-12 < 3e-9]
        self.assertGreater(max(early) / 1e-3, 10 ** (15.0 / 20))

    def test_step_is_a_parameter(self):
        rows = self.run_pair(0, 1, sample_model(limit=100.0))
        late = [(row[2] - 0.002, row[4]) for row in rows if (row[0] - 200000) * 1e-12 > 15e-9]
        self.assertAlmostEqual(max(abs(b) for _, b in late), max(abs(a) for a, _ in late), delta=0.02e-3)


if __name__ == "__main__":
    unittest.main()
