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


def write_p1db(folder, limit, gain=4.0):
    """The stepped sine of the block transient through gain and L*tanh(x/L)."""
    step = 20e-12
    count = fit_model.P1DB_COUNT
    time = np.arange(int(round(count * fit_model.P1DB_SEGMENT / step)) + 1) * step
    amplitude = 10e-3 * 1.3 ** np.minimum(np.floor(time / fit_model.P1DB_SEGMENT), count - 1)
    source = amplitude * np.sin(2 * np.pi * fit_model.P1DB_FREQUENCY * time)
    output = limit * np.tanh(gain * source / limit)
    rows = "\n".join(f"{t:.6e} {a:.9e} {b:.9e}" for t, a, b in zip(time, source, output))
    Path(folder, "blocks_p1db").write_text("time vsrc vout\n" + rows + "\n")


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
            gain, found_f0, found_q, fhp = rows[code]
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
            write_p1db(folder, limit=0.6)
            Path(folder, "blocks_figures").write_text("model_vn = 3e-09\nrest_out = 0.002\nrest_s3 = 0.001\n")
            model, figures = fit_model.fit(folder)
            self.assertAlmostEqual(model["noise_v_rthz"], 3e-9, delta=1e-15)
            # buffer gain -0.9 at DC: 2 mV less -0.9 times 1 mV
            self.assertAlmostEqual(model["offset_v"], 0.0029, delta=1e-9)
            # 1.3x amplitude steps, interpolated in log: within a few percent
            self.assertAlmostEqual(model["limit_v"] / 0.6, 1, delta=0.03)
            self.assertGreater(figures["block_f_high_mhz"], 100)

            Path(folder, "blocks_figures").write_text("model_vn = 3e-09\nrest_out = 0.002\n")
            with self.assertRaises(Unusable):
                fit_model.fit(folder)
            Path(folder, "blocks_figures").write_text("model_vn = 3e-09\nrest_out = x\nrest_s3 = 0.001\n")
            with self.assertRaises(Unusable):
                fit_model.fit(folder)
            Path(folder, "blocks_p1db").unlink()
            with self.assertRaises(Unusable):
                fit_model.fit(folder)


def sample_model(gain=lambda code: code + 5.0, noise=0.0, limit=2.0, offset=0.0):
    return {"reference_hz": 1e8, "limit_v": limit, "noise_v_rthz": noise, "offset_v": offset,
            "codes": {code: (gain(code), 1e9, 0.8, 5e5) for code in range(fit_model.CODES)}}


class ParameterFile(unittest.TestCase):
    def test_round_trip(self):
        model = sample_model(offset=1e-3)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "p")
            path.write_text(fit_model.params_text(model, "Generated by a test."))
            self.assertTrue(path.read_text().startswith("# Generated"))
            back = fit_model.read_params(path)
        self.assertEqual(back["codes"][7], model["codes"][7])
        self.assertEqual(back["offset_v"], 1e-3)

    def test_garbled_files_fail(self):
        text = fit_model.params_text(sample_model(), "Generated by a test.")
        broken = [text.replace("code 9 ", "code 9 x "), text.replace("code 9 ", "code 8 "),
                  text.replace("limit_v 2", "limit_v 2 3"), text.replace("offset_v", "offset"),
                  text.replace("noise_v_rthz 0\n", ""), text + "limit_v 1\n"]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "p")
            for garbled in broken:
                path.write_text(garbled)
                with self.assertRaises(Unusable):
                    fit_model.read_params(path)
            with self.assertRaises(Unusable):
                fit_model.read_params(Path(folder, "missing"))


class BenchHelpers(unittest.TestCase):
    def test_gain_error_is_a_magnitude(self):
        self.assertAlmostEqual(model_bench.gain_error(37.7, 37.2), 0.5)
        self.assertAlmostEqual(model_bench.gain_error(37.2, 37.7), 0.5)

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

    def test_gain_at_the_reference(self):
        model = sample_model(limit=100.0)
        for code in (31, 4):
            self.assertAlmostEqual(self.gain(model, code), code + 5.0, delta=0.02)

    def test_limit_compresses(self):
        # 36 dB on 10 mV is 0.631 V, which a limit of 0.5 V takes to 0.5 tanh(1.262)
        model = sample_model(limit=0.5)
        result, wave = self.run_model(model, 31, amplitude=10e-3)
        self.assertEqual(result.returncode, 0)
        table = read_table(wave)
        peak = max(abs(v) for t, v in zip(table["time"], table["vout"]) if t > 100e-9)
        self.assertAlmostEqual(peak, 0.5 * math.tanh(0.631 / 0.5), delta=0.005)

    def test_noise_density(self):
        # 0 dB, 1 GHz Butterworth: output rms is the density times the root of 1.111 GHz
        model = {"reference_hz": 1e8, "limit_v": 100.0, "noise_v_rthz": 1e-8, "offset_v": 0.0,
                 "codes": {code: (0.0, 1e9, 1 / math.sqrt(2), 1e3) for code in range(fit_model.CODES)}}
        rms = []
        for seed in (1, 2, 1):
            result, wave = self.run_model(model, 31, amplitude=0.0, stop_ns=2000, seed=seed)
            self.assertEqual(result.returncode, 0)
            values = [v for t, v in zip(read_table(wave)["time"], read_table(wave)["vout"]) if t > 20e-9]
            rms.append(math.sqrt(sum(v * v for v in values) / len(values)))
        self.assertAlmostEqual(rms[0] / (1e-8 * math.sqrt(1.111e9)), 1, delta=0.1)
        self.assertEqual(rms[0], rms[2])
        self.assertNotEqual(rms[0], rms[1])

    def test_garbled_or_missing_file_is_fatal(self):
        text = fit_model.params_text(sample_model(), "Generated by a test.")
        for garbled in (text.replace("code 9 ", "code 9 x "), text.replace("code 12 ", "code 11 "),
                        text.replace("limit_v 2", "limit_v"), text + "gain 3\n", ""):
            result, _ = self.run_model(None, 31, stop_ns=1, text=garbled)
            self.assertNotEqual(result.returncode, 0, garbled[-40:])
        result = subprocess.run(["vvp", "-n", str(self.build), "+code=31", "+amplitude=0", "+frequency=1e8",
                                 "+stop_ns=1", f"+wave={Path(self.folder.name, 'w')}"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
