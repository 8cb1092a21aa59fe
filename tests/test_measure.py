"""Known answers, worst-case picks in both orders, and bad input for bench/measure.py."""

import cmath
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def sweep(start=1e3, stop=2e10, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def band(gain_db, low, high, q=None):
    """A first-order high-pass at low and a low-pass at high (second order with quality q)."""
    frequency = sweep()
    values = []
    for f in frequency:
        s = 1j * f
        h = (s / low) / (1 + s / low)
        h *= 1 / (1 + s / (q * high) + (s / high) ** 2) if q else 1 / (1 + s / high)
        values.append(gain_db + 20 * math.log10(abs(h)))
    return frequency, values


def with_bump(curve, centre, height, width=0.25):
    """The curve with a bump of height dB and width decades added around centre."""
    frequency, gain = curve
    return frequency, [g + height * math.exp(-((math.log10(f / centre)) / width) ** 2) for f, g in zip(frequency, gain)]


class Tables(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(measure.Unusable):
            measure.read_table("/nonexistent/table")

    def test_garbled_rows_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "t")
            for text in ("time v\n0 1\n1 x\n", "time v\n0 1\n1\n", "time v\n0 nan\n1 2\n", "time v\n0 1\n"):
                path.write_text(text)
                with self.assertRaises(measure.Unusable, msg=text):
                    measure.read_table(path)

    def test_main_fails_on_missing_input(self):
        self.assertEqual(measure.main(["pulse", "/nonexistent", "--start", "1e-8", "--width", "2e-9"]), 1)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["ac", folder]), 1)
            self.assertEqual(measure.main(["loops", folder]), 1)


class Ac(unittest.TestCase):
    def test_band_edges_gain_and_range(self):
        gains = {0: band(-10, 1e6, 1e9), 1: band(30, 1e6, 1e9)}
        figures = measure.ac_figures(gains)
        self.assertAlmostEqual(figures["gain_top_db"], 30, delta=0.1)
        self.assertAlmostEqual(figures["range_db"], 40, delta=0.1)
        self.assertAlmostEqual(figures["f_low_mhz"], 1.0, delta=0.03)
        self.assertAlmostEqual(figures["f_high_mhz"], 1000, delta=30)
        self.assertLess(figures["peaking_db"], 0.05)

    def test_worst_peaking_either_order(self):
        peaked = band(0, 1e6, 3e9, q=1.0)  # 1.25 dB above its low-frequency gain
        flat = band(10, 1e6, 3e9, q=0.5)
        for gains in ({0: peaked, 1: flat}, {0: flat, 1: peaked}):
            self.assertAlmostEqual(measure.ac_figures(gains)["peaking_db"], 1.25, delta=0.05)

    def test_offset_loop_bump_counts_as_peaking(self):
        frequency, gain = with_bump(band(20, 1e5, 3e9), 1.4e6, 0.9)
        figures = measure.ac_figures({0: band(0, 1e5, 3e9), 1: (frequency, gain)})
        self.assertAlmostEqual(figures["peaking_code_01"], 0.9, delta=0.05)
        self.assertAlmostEqual(figures["peaking_db"], 0.9, delta=0.05)
        self.assertAlmostEqual(figures["gain_top_db"], 20, delta=0.05)

    def test_worst_bump_either_order(self):
        large = with_bump(band(0, 1e5, 3e9), 1.4e6, 0.9)
        small = with_bump(band(10, 1e5, 3e9), 1.4e6, 0.3)
        for gains in ({0: large, 1: small}, {0: small, 1: large}):
            self.assertAlmostEqual(measure.ac_figures(gains)["peaking_db"], 0.9, delta=0.05)

    def test_bump_against_peaking_above_the_band(self):
        bump = with_bump(band(0, 1e5, 3e9, q=0.5), 1.4e6, 0.6)
        peaked = band(10, 1e5, 3e9, q=1.0)  # 1.25 dB near 2 GHz
        for gains in ({0: bump, 1: peaked}, {0: peaked, 1: bump}):
            figures = measure.ac_figures(gains)
            self.assertAlmostEqual(figures["peaking_db"], 1.25, delta=0.05)
            self.assertAlmostEqual(min(figures["peaking_code_00"], figures["peaking_code_01"]), 0.6, delta=0.05)

    def test_smallest_step_either_order(self):
        for levels, smallest in (([0, 5, 3, 8], -2), ([0, 3, 5, 8], 2), ([8, 5, 3, 0], -3)):
            gains = {code: band(level, 1e6, 1e9) for code, level in enumerate(levels)}
            self.assertAlmostEqual(measure.ac_figures(gains)["min_step_db"], smallest, delta=0.01)

    def test_largest_step_either_order(self):
        for levels, largest in (([0, 5, 6, 8], 5), ([0, 1, 6, 8], 5), ([0, 2, 3, 8], 5), ([0, 1, 2, 2.5], 1)):
            gains = {code: band(level, 1e6, 1e9) for code, level in enumerate(levels)}
            self.assertAlmostEqual(measure.ac_figures(gains)["max_step_db"], largest, delta=0.01)

    def test_gap_in_codes_fails(self):
        with self.assertRaises(measure.Unusable):
            measure.ac_figures({0: band(0, 1e6, 1e9), 2: band(5, 1e6, 1e9)})

    def test_edge_outside_sweep_fails(self):
        with self.assertRaises(measure.Unusable):
            measure.ac_figures({0: band(0, 1e6, 1e9), 1: band(5, 1e6, 1e12)})

    def test_folder_with_x_out_table(self):
        for bottom, top in (([0.002, -0.003], [0.001, -0.007]), ([0.001, -0.007], [0.002, -0.003])):
            with tempfile.TemporaryDirectory() as folder:
                for code, level in enumerate([-5, 20]):
                    frequency, gain = band(level, 1e6, 1e9)
                    write(Path(folder, f"ac_c{code}"), ["frequency", "gdb"], zip(frequency, gain))
                write(Path(folder, "x_out_c0"), ["dxo_c1", "dxo_c2"], [bottom])
                write(Path(folder, "x_out_c1"), ["dxo_c1", "dxo_c2"], [top])
                figures = measure.ac(folder)
                self.assertAlmostEqual(figures["x_out_mv"], 7, delta=1e-6)
                self.assertAlmostEqual(figures["range_db"], 25, delta=0.1)


def trapezoid(t, start, width, edge, height):
    if t < start or t > start + width + edge:
        return 0.0
    if t < start + edge:
        return height * (t - start) / edge
    if t > start + width:
        return height * (1 - (t - start - width) / edge)
    return height


def pulse_record(gain, tau, delay, height=0.004, ring=0.0):
    time, source, output, y = [], [], [], 0.0
    step, start, width = 5e-12, 10e-9, 2e-9
    for k in range(int(80e-9 / step)):
        t = k * step
        x = trapezoid(t - delay, start, width, 0.3e-9, height)
        y += (gain * x - y) * step / tau
        tail = ring * gain * height * math.sin(2 * math.pi * 50e6 * t) if t > start + 25e-9 else 0.0
        time.append(t)
        source.append(1.1 + trapezoid(t, start, width, 0.3e-9, height))
        output.append(0.05 + y + tail)
    return time, source, output


class Pulse(unittest.TestCase):
    def test_gain_of_a_settled_pulse(self):
        figures = measure.pulse_figures(*pulse_record(30, 50e-12, 200e-12), 10e-9, 2e-9)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(30), delta=0.1)
        self.assertAlmostEqual(figures["delay_ps"], 250, delta=30)
        self.assertLess(figures["ring_pct"], 0.1)

    def test_ringing_share(self):
        figures = measure.pulse_figures(*pulse_record(30, 50e-12, 200e-12, ring=0.03), 10e-9, 2e-9)
        self.assertAlmostEqual(figures["ring_pct"], 3, delta=0.1)

    def test_inverted_pulse_fails(self):
        with self.assertRaises(measure.Unusable):
            measure.pulse_figures(*pulse_record(-30, 50e-12, 200e-12), 10e-9, 2e-9)

    def test_short_run_fails(self):
        time, source, output = pulse_record(30, 50e-12, 200e-12)
        cut = [i for i, t in enumerate(time) if t < 40e-9]
        with self.assertRaises(measure.Unusable):
            measure.pulse_figures([time[i] for i in cut], [source[i] for i in cut], [output[i] for i in cut], 10e-9, 2e-9)


def cubic_record(gain, a3, frequency, segment, amplitudes, step=50e-12):
    time, source, output = [], [], []
    for k in range(int(len(amplitudes) * segment / step) + 1):
        t = k * step
        amplitude = amplitudes[min(int(t / segment), len(amplitudes) - 1)]
        x = amplitude * math.sin(2 * math.pi * frequency * t)
        time.append(t)
        source.append(x)
        output.append(gain * (x - a3 * x ** 3))
    return time, source, output


class Compression(unittest.TestCase):
    def test_cubic_limiter(self):
        gain, a3, frequency, segment = 40, 400.0, 100e6, 50e-9
        amplitudes = [0.002 * 1.15 ** k for k in range(18)]
        figures = measure.p1db_figures(*cubic_record(gain, a3, frequency, segment, amplitudes), frequency, segment, 18, 20e-9)
        drop = 10 ** (-1 / 20)
        at_input = math.sqrt((1 - drop) * 4 / (3 * a3))
        self.assertAlmostEqual(figures["vout_ppd"], 2 * gain * at_input * drop, delta=0.03 * 2 * gain * at_input)
        self.assertAlmostEqual(figures["gain_small_db"], 20 * math.log10(gain), delta=0.05)

    def test_no_compression_fails(self):
        amplitudes = [0.001 * 1.1 ** k for k in range(6)]
        record = cubic_record(10, 1.0, 100e6, 50e-9, amplitudes)
        with self.assertRaises(measure.Unusable):
            measure.p1db_figures(*record, 100e6, 50e-9, 6, 20e-9)

    def test_stages_name_the_limiting_stage(self):
        # the same cubic limiter placed behind and then ahead of a linear stage of gain 3
        frequency, segment, a3 = 100e6, 50e-9, 400.0
        amplitudes = [0.002 * 1.15 ** k for k in range(18)]
        time, source, _ = cubic_record(1, a3, frequency, segment, amplitudes)
        behind = {"first": [3 * x for x in source]}
        behind_out = [10 * (y - a3 / 9 * y ** 3) for y in behind["first"]]
        ahead = {"first": [3 * (x - a3 * x ** 3) for x in source]}
        ahead_out = [10 * y for y in ahead["first"]]
        late = measure.p1db_figures(time, source, behind_out, frequency, segment, 18, 20e-9, behind)
        early = measure.p1db_figures(time, source, ahead_out, frequency, segment, 18, 20e-9, ahead)
        self.assertAlmostEqual(late["drop_first_db"], 0, delta=0.05)
        self.assertAlmostEqual(late["drop_out_db"], 1, delta=0.05)
        self.assertAlmostEqual(early["drop_first_db"], 1, delta=0.05)
        self.assertAlmostEqual(early["drop_out_db"], 0, delta=0.05)
        self.assertAlmostEqual(late["vout_ppd"] / late["swing_first_ppd"], 10 * 10 ** (-1 / 20), delta=0.2)
        self.assertAlmostEqual(early["vout_ppd"] / early["swing_first_ppd"], 10, delta=0.1)

    def test_dead_stage_fails(self):
        amplitudes = [0.002 * 1.15 ** k for k in range(18)]
        time, source, output = cubic_record(40, 400.0, 100e6, 50e-9, amplitudes)
        with self.assertRaises(measure.Unusable):
            measure.p1db_figures(time, source, output, 100e6, 50e-9, 18, 20e-9, {"first": [0.0] * len(time)})


def injections(loop, load=0.5):
    """The two runs' readings for a loop gain T = A/(1+r), driver to load impedance ratio r."""
    a = loop * (1 + load)
    tv, ti = a + load, (1 + a) / load
    vx = 1.0 + 0j
    vy = -tv * vx
    drive = ti / (1 + ti)
    return vx, vy, drive


def write_loops(folder, shapes, frequency):
    """The two runs' tables of each named loop gain shape, as the stability deck writes them."""
    for name, shape in shapes.items():
        rows_v, rows_i = [], []
        for f in frequency:
            vx, vy, drive = injections(shape(f))
            rows_v.append([f, vx.real, vx.imag, vy.real, vy.imag])
            rows_i.append([f, drive.real, drive.imag])
        write(Path(folder, f"tv_{name}"), ["frequency", "vxr", "vxi", "vyr", "vyi"], rows_v)
        write(Path(folder, f"ti_{name}"), ["frequency", "ir", "ii"], rows_i)


class Loops(unittest.TestCase):
    def one_pole(self, frequency):
        return 100 / (1 + 1j * frequency / 1e6)

    def integrator(self, frequency):
        unity = 1e6
        return (unity / (1j * frequency)) / (1 + 1j * frequency / unity)

    def margin(self, shape):
        frequency = sweep(1e3, 1e10, 200)
        gains = [measure.loop_gain(*injections(shape(f))) for f in frequency]
        return measure.phase_margin(frequency, gains)

    def test_one_pole_loop(self):
        margin, crossing = self.margin(self.one_pole)
        self.assertAlmostEqual(margin, 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), delta=0.3)
        self.assertAlmostEqual(crossing, 1e6 * math.sqrt(100 ** 2 - 1), delta=2e6)

    def test_integrator_with_pole_at_unity(self):
        margin, crossing = self.margin(self.integrator)
        ratio = math.sqrt((math.sqrt(5) - 1) / 2)
        self.assertAlmostEqual(margin, 90 - math.degrees(math.atan(ratio)), delta=0.3)
        self.assertAlmostEqual(crossing, 1e6 * ratio, delta=0.01e6)

    def test_positive_feedback_has_no_margin(self):
        frequency = sweep(1e3, 1e10, 200)
        gains = [measure.loop_gain(*injections(-self.one_pole(f))) for f in frequency]
        margin, _ = measure.phase_margin(frequency, gains)
        self.assertAlmostEqual(margin, -math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), delta=0.5)

    def test_loop_below_one_fails(self):
        frequency = sweep(1e3, 1e10, 50)
        with self.assertRaises(measure.Unusable):
            measure.phase_margin(frequency, [0.5 / (1 + 1j * f / 1e6) for f in frequency])

    def test_worst_of_a_group_either_order(self):
        for order in ((self.one_pole, self.integrator), (self.integrator, self.one_pole)):
            with tempfile.TemporaryDirectory() as folder:
                write_loops(folder, dict(zip(("cmfb_a", "cmfb_b"), order)), sweep(1e3, 1e10, 100))
                figures = measure.loops(folder)
                self.assertAlmostEqual(figures["cmfb_pm_deg"], 90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), delta=0.5)

    def test_a_loop_without_gain_spoils_only_its_group(self):
        with tempfile.TemporaryDirectory() as folder:
            shapes = {"cmfb_a": lambda f: 0.5 / (1 + 1j * f / 1e6), "cmfb_b": self.integrator, "dcoc_a": self.one_pole}
            write_loops(folder, shapes, sweep(1e3, 1e10, 100))
            figures = measure.loops(folder)
            self.assertTrue(math.isnan(figures["cmfb_pm_deg"]))
            self.assertAlmostEqual(figures["dcoc_pm_deg"], 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), delta=0.5)
            self.assertEqual(measure.main(["loops", folder]), 0)


POINT = {"outp": 0.56, "outn": 0.56, "cm1": 1.33, "cm2": 1.33, "cm3": 1.33, "int": 1.18, "gate": 0.89}


def power_up(point=POINT, tau=1e-6, ramp_end=1e-6, stop=16e-6, step=10e-9):
    """A record that rises with the supply ramp and then settles on point with time constant tau,
    each signal starting from its own distance."""
    start = {"outp": 0.9, "outn": 0.2, "cm1": 1.8, "cm2": 1.8, "cm3": 1.8, "int": 1.8, "gate": 0.3}
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    signals = {}
    for name, final in point.items():
        values = []
        for t in time:
            if t < ramp_end:
                values.append(start[name] * t / ramp_end)
            else:
                values.append(final + (start[name] - final) * math.exp(-(t - ramp_end) / tau))
        signals[name] = values
    return time, signals


def write_startup(folder, time, signals, point=POINT):
    names = list(signals)
    write(Path(folder, "startup"), ["time"] + names, zip(time, *(signals[name] for name in names)))
    write(Path(folder, "startup_op"), ["vdd"] + list(point), [[1.8] + list(point.values())])
    return Path(folder, "startup"), Path(folder, "startup_op")


class Startup(unittest.TestCase):
    def record(self, tau_out, tau_cm):
        time = [k * 10e-9 for k in range(2001)]
        out = [0.6 + 0.1 * math.exp(-t / tau_out) for t in time]
        cm = [1.4 - 0.5 * math.exp(-t / tau_cm) for t in time]
        return time, out, cm

    def test_slowest_signal_sets_the_time(self):
        for tau_out, tau_cm in ((2e-6, 0.5e-6), (0.5e-6, 2e-6)):
            time, out, cm = self.record(tau_out, tau_cm)
            figures = measure.settle_figures(time, {"outp": (out, 0.01), "cm1": (cm, 0.05)}, 0.0)
            expected = max(tau_out * math.log(0.1 / 0.01), tau_cm * math.log(0.5 / 0.05))
            self.assertAlmostEqual(figures["settle_us"], expected * 1e6, delta=0.02)

    def test_unsettled_record_fails(self):
        time, out, cm = self.record(8e-6, 0.5e-6)
        with self.assertRaises(measure.Unusable):
            measure.settle_figures(time, {"outp": (out, 0.01), "cm1": (cm, 0.05)}, 0.0)

    def test_run_that_lands_on_the_operating_point(self):
        with tempfile.TemporaryDirectory() as folder:
            table, point = write_startup(folder, *power_up())
            figures = measure.startup(table, point, 1e-6)
            # outn starts 0.36 V away and is the last to come within 10 mV
            self.assertAlmostEqual(figures["settle_us"], math.log(0.36 / 0.01), delta=0.02)
            self.assertLess(figures["landing_pct"], 1)
            self.assertEqual(measure.main(["startup", str(table), "--operating-point", str(point), "--ramp-end", "1e-6"]), 0)

    def test_still_record_at_the_rails_fails(self):
        rails = {"outp": 1.8, "outn": 0.0, "cm1": 1.8, "cm2": 1.8, "cm3": 1.8, "int": 0.0, "gate": 1.8}
        with tempfile.TemporaryDirectory() as folder:
            time, signals = power_up(point=rails)
            table, point = write_startup(folder, time, signals)
            self.assertLess(measure.settle_figures(time, {name: (signals[name], 0.01) for name in rails}, 1e-6)["settle_us"], 10)
            with self.assertRaises(measure.Unusable):
                measure.startup(table, point, 1e-6)
            self.assertEqual(measure.main(["startup", str(table), "--operating-point", str(point), "--ramp-end", "1e-6"]), 1)

    def test_latched_offset_loop_fails(self):
        latched = dict(POINT, outp=0.78, outn=0.34, int=1.75)
        with tempfile.TemporaryDirectory() as folder:
            table, point = write_startup(folder, *power_up(point=latched))
            with self.assertRaises(measure.Unusable):
                measure.startup(table, point, 1e-6)

    def test_each_signal_is_held_to_its_own_band(self):
        for name, step, fails in (("outp", 0.008, False), ("outp", 0.012, True), ("cm2", 0.04, False), ("cm2", 0.06, True),
                                  ("int", 0.04, False), ("int", 0.06, True), ("gate", 0.015, False), ("gate", 0.025, True)):
            with tempfile.TemporaryDirectory() as folder:
                table, point = write_startup(folder, *power_up(point=dict(POINT, **{name: POINT[name] + step})))
                if fails:
                    with self.assertRaises(measure.Unusable, msg=f"{name} {step}"):
                        measure.startup(table, point, 1e-6)
                else:
                    measure.startup(table, point, 1e-6)

    def test_largest_share_either_order(self):
        for int_step, gate_step, share in ((0.020, 0.004, 40), (0.004, 0.012, 60)):
            shifted = dict(POINT, int=POINT["int"] + int_step, gate=POINT["gate"] + gate_step)
            with tempfile.TemporaryDirectory() as folder:
                table, point = write_startup(folder, *power_up(point=shifted))
                self.assertAlmostEqual(measure.startup(table, point, 1e-6)["landing_pct"], share, delta=0.5)

    def test_missing_or_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            table, point = write_startup(folder, *power_up())
            arguments = ["startup", str(table), "--operating-point", str(Path(folder, "none")), "--ramp-end", "1e-6"]
            self.assertEqual(measure.main(arguments), 1)
            point.write_text("outp outn cm1 cm2 cm3 int gate\n0.56 0.56 1.33 x 1.33 1.18 0.89\n")
            with self.assertRaises(measure.Unusable):
                measure.startup(table, point, 1e-6)
            point.write_text("outp outn cm1 cm2 cm3 gate\n0.56 0.56 1.33 1.33 1.33 0.89\n")
            with self.assertRaises(measure.Unusable):
                measure.startup(table, point, 1e-6)

    def test_record_without_the_integrator_fails(self):
        time, signals = power_up()
        del signals["int"]
        with tempfile.TemporaryDirectory() as folder:
            table, point = write_startup(folder, time, signals)
            with self.assertRaises(measure.Unusable):
                measure.startup(table, point, 1e-6)



def codestep_run(gain, glitch=0.0, pulse=True, inverted=False, step=5e-9, tau_ctrl=2e-9):
    """One run of the code-step bench: a 1 mV pulse at 15 ns through a first-order chain of the
    given gain, an output glitch decaying from the step, and vctrl falling from 1.8 V to 0.5 V."""
    table = {"time": [], "vsrc": [], "vout": [], "vctrl": []}
    y, dt, start, width = 0.0, 5e-12, 15e-9, 2e-9
    for k in range(int(25e-9 / dt) + 1):
        t = k * dt
        x = trapezoid(t, start, width, 0.3e-9, 0.001) if pulse else 0.0
        y += (gain * (-x if inverted else x) - y) * dt / 50e-12
        bump = glitch * math.exp(-(t - step) / 2e-9) if t > step else 0.0
        table["time"].append(t)
        table["vsrc"].append(x)
        table["vout"].append(0.02 + y + bump)
        table["vctrl"].append(0.5 + 1.3 * math.exp(-(t - step) / tau_ctrl) if t > step else 1.8)
    return table


def codestep_runs(stepped, held, glitch=0.2):
    return {"step": codestep_run(stepped, glitch), "base": codestep_run(stepped, glitch, pulse=False), "held": codestep_run(held, 0.0, step=-1.0)}


class Codestep(unittest.TestCase):
    def test_error_against_the_held_code_with_the_glitch_removed(self):
        figures = measure.codestep_figures({0: codestep_runs(20, 10)}, 15e-9, 2e-9, 5e-9)
        self.assertAlmostEqual(figures["error_db_c0"], 20 * math.log10(2), delta=0.02)
        self.assertAlmostEqual(figures["settled_db_c0"], 20, delta=0.05)
        self.assertAlmostEqual(figures["vctrl_error_pct_c0"], 100 * math.exp(-5), delta=0.02)

    def test_worst_code_either_order(self):
        low, high = 10 * 10 ** (0.3 / 20), 10 * 10 ** (-0.6 / 20)
        for gains in ((low, high), (high, low)):
            runs = {0: codestep_runs(gains[0], 10), 15: codestep_runs(gains[1], 10)}
            figures = measure.codestep_figures(runs, 15e-9, 2e-9, 5e-9)
            self.assertAlmostEqual(figures["error_db"], 0.6, delta=0.02)

    def test_inverted_pulse_after_the_step_fails(self):
        runs = codestep_runs(10, 10)
        runs["step"] = codestep_run(10, 0.2, inverted=True)
        with self.assertRaises(measure.Unusable):
            measure.codestep_figures({0: runs}, 15e-9, 2e-9, 5e-9)

    def test_missing_run_or_late_step_fails(self):
        runs = codestep_runs(10, 10)
        del runs["base"]
        with self.assertRaises(measure.Unusable):
            measure.codestep_figures({0: runs}, 15e-9, 2e-9, 5e-9)
        with self.assertRaises(measure.Unusable):
            measure.codestep_figures({0: codestep_runs(10, 10)}, 15e-9, 2e-9, 16e-9)

    def test_folder_of_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            for run, table in codestep_runs(10, 10).items():
                write(Path(folder, f"codestep_{run}_c0"), list(table), zip(*table.values()))
            self.assertEqual(measure.main(["codestep", folder, "--start", "15e-9", "--width", "2e-9", "--step", "5e-9"]), 0)
            Path(folder, "codestep_held_c0").write_text("time vsrc vout vctrl\n0 0 0\n")
            self.assertEqual(measure.main(["codestep", folder, "--start", "15e-9", "--width", "2e-9", "--step", "5e-9"]), 1)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["codestep", folder, "--start", "15e-9", "--width", "2e-9", "--step", "5e-9"]), 1)


    def test_offset_sides_are_judged_apart(self):
        worse = 10 * 10 ** (0.4 / 20)
        for sides in (("plus", "minus"), ("minus", "plus")):
            with tempfile.TemporaryDirectory() as folder:
                for side, gain in zip(sides, (worse, 10)):
                    for run, table in codestep_runs(gain, 10).items():
                        write(Path(folder, f"codestep_{run}_c23_{side}"), list(table), zip(*table.values()))
                figures = measure.codestep(folder, 15e-9, 2e-9, 5e-9)
                self.assertAlmostEqual(figures[f"error_db_c23_{sides[0]}"], 0.4, delta=0.02)
                self.assertAlmostEqual(figures["error_db"], 0.4, delta=0.02)

    def test_unknown_side_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for run, table in codestep_runs(10, 10).items():
                write(Path(folder, f"codestep_{run}_c23_sideways"), list(table), zip(*table.values()))
            self.assertEqual(measure.main(["codestep", folder, "--start", "15e-9", "--width", "2e-9", "--step", "5e-9"]), 1)

def neutral_run(mended, plain):
    """One table of the neutral bench: each chain's curve on the common sweep."""
    frequency = mended[0]
    return frequency, {"mended": mended[1], "plain": plain[1]}


class Neutral(unittest.TestCase):
    # q=1 peaks 1.25 dB, q=0.8 0.21 dB, q=1.5 4.03 dB and q=0.5 not at all
    def test_spread_of_known_peakings(self):
        runs = {"070": {31: neutral_run(band(30, 1e6, 3e9, q=0.5), band(30, 1e6, 3e9, q=1.5))},
                "100": {31: neutral_run(band(30, 1e6, 3e9, q=0.8), band(30, 1e6, 3e9, q=0.8))},
                "130": {31: neutral_run(band(30, 1e6, 3e9, q=1.0), band(30, 1e6, 3e9, q=0.5))}}
        figures = measure.neutral_figures(runs)
        self.assertAlmostEqual(figures["mended_peaking_cc070_db"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["mended_peaking_cc100_db"], 0.21, delta=0.03)
        self.assertAlmostEqual(figures["mended_peaking_cc130_db"], 1.25, delta=0.03)
        self.assertAlmostEqual(figures["mended_spread_db"], 1.25, delta=0.03)
        self.assertAlmostEqual(figures["plain_spread_db"], 4.03, delta=0.05)

    def test_bump_below_the_reference_does_not_count(self):
        bumped = with_bump(band(30, 1e5, 3e9, q=0.5), 1.4e6, 2.0)
        runs = {"070": {31: neutral_run(bumped, bumped)}, "130": {31: neutral_run(band(30, 1e5, 3e9, q=1.0), bumped)}}
        figures = measure.neutral_figures(runs)
        self.assertAlmostEqual(figures["mended_peaking_cc070_db"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["mended_spread_db"], 1.25, delta=0.03)
        self.assertAlmostEqual(figures["plain_spread_db"], 0.0, delta=0.01)

    def test_worst_code_either_order(self):
        peaked, flat = band(10, 1e6, 3e9, q=1.0), band(30, 1e6, 3e9, q=0.5)
        for first, second in ((peaked, flat), (flat, peaked)):
            runs = {tag: {0: neutral_run(first, flat), 31: neutral_run(second, flat)} for tag in ("070", "100")}
            figures = measure.neutral_figures(runs)
            self.assertAlmostEqual(figures["mended_peaking_cc070_db"], 1.25, delta=0.03)
            self.assertAlmostEqual(figures["mended_spread_db"], 0.0, delta=1e-9)

    def test_spread_either_order(self):
        low, high = band(30, 1e6, 3e9, q=0.8), band(30, 1e6, 3e9, q=1.5)
        for ends in ((low, high), (high, low)):
            runs = {"070": {31: neutral_run(ends[0], low)}, "100": {31: neutral_run(low, low)},
                    "130": {31: neutral_run(ends[1], low)}}
            self.assertAlmostEqual(measure.neutral_figures(runs)["mended_spread_db"], 4.03 - 0.21, delta=0.05)

    def test_uneven_runs_fail(self):
        curve = band(30, 1e6, 3e9)
        with self.assertRaises(measure.Unusable):
            measure.neutral_figures({"100": {31: neutral_run(curve, curve)}})
        with self.assertRaises(measure.Unusable):
            measure.neutral_figures({"070": {31: neutral_run(curve, curve)},
                                     "130": {31: neutral_run(curve, curve), 0: neutral_run(curve, curve)}})
        with self.assertRaises(measure.Unusable):
            measure.neutral_figures({"070": {31: (curve[0], {"mended": curve[1]})}, "130": {31: neutral_run(curve, curve)}})
        high = [f for f in curve[0] if f > 2e8]
        with self.assertRaises(measure.Unusable):
            measure.peaking_above(high, [0.0] * len(high))

    def test_folder_of_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            for tag, q in (("070", 0.5), ("100", 1.0), ("130", 1.5)):
                for code in (0, 31):
                    frequency, mended = band(20, 1e6, 3e9, q=q)
                    plain = band(20, 1e6, 3e9, q=0.5)[1]
                    write(Path(folder, f"neutral_cc{tag}_c{code}"), ["frequency", "mended", "plain"], zip(frequency, mended, plain))
            figures = measure.neutral(folder)
            self.assertAlmostEqual(figures["mended_spread_db"], 4.03, delta=0.05)
            self.assertAlmostEqual(figures["plain_spread_db"], 0.0, delta=1e-9)
            self.assertEqual(measure.main(["neutral", folder]), 0)
            Path(folder, "neutral_cc100_c31").write_text("frequency mended plain\n1e6 20 20\n1e9 nan 20\n")
            self.assertEqual(measure.main(["neutral", folder]), 1)
            Path(folder, "neutral_cc100_c31").write_text("frequency mended\n1e6 20\n1e9 20\n1e10 10\n")
            self.assertEqual(measure.main(["neutral", folder]), 1)
            Path(folder, "neutral_cc100_c31").unlink()
            self.assertEqual(measure.main(["neutral", folder]), 1)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure.main(["neutral", folder]), 1)


def edge(pole, reference=100e6):
    """-3 dB point of a first-order low-pass against its gain at the reference frequency."""
    return pole * math.sqrt(1 + 2 * (reference / pole) ** 2)


class NeutralBand(unittest.TestCase):
    def runs(self, built=1e9, removed=0.8e9, added=0.95e9):
        return {run: neutral_run(band(30, 1e6, pole), band(30, 1e6, pole / 2))
                for run, pole in (("built", built), ("removed", removed), ("added", added))}

    def test_known_edges(self):
        figures = measure.neutral_band_figures(self.runs())
        self.assertAlmostEqual(figures["mended_band_built_mhz"], edge(1e9) / 1e6, delta=3)
        self.assertAlmostEqual(figures["mended_band_removed_mhz"], edge(0.8e9) / 1e6, delta=3)
        self.assertAlmostEqual(figures["mended_band_bought_pct"], 100 * (edge(1e9) / edge(0.8e9) - 1), delta=0.5)
        self.assertAlmostEqual(figures["mended_band_3ff_pct"], 100 * (edge(0.95e9) / edge(1e9) - 1), delta=0.5)
        self.assertAlmostEqual(figures["plain_band_built_mhz"], edge(0.5e9) / 1e6, delta=3)
        self.assertAlmostEqual(figures["plain_band_bought_pct"], 100 * (edge(0.5e9) / edge(0.4e9) - 1), delta=0.5)

    def test_runs_not_swapped(self):
        figures = measure.neutral_band_figures(self.runs(built=0.8e9, removed=1e9, added=0.76e9))
        self.assertAlmostEqual(figures["mended_band_bought_pct"], 100 * (edge(0.8e9) / edge(1e9) - 1), delta=0.5)
        self.assertAlmostEqual(figures["mended_band_3ff_pct"], 100 * (edge(0.76e9) / edge(0.8e9) - 1), delta=0.5)

    def test_missing_or_garbled_runs_fail(self):
        runs = self.runs()
        del runs["removed"]
        with self.assertRaises(measure.Unusable):
            measure.neutral_band_figures(runs)
        runs = self.runs()
        runs["added"] = (runs["added"][0], {"mended": runs["added"][1]["mended"]})
        with self.assertRaises(measure.Unusable):
            measure.neutral_band_figures(runs)
        flat = [f for f in sweep() if f < 1e10]
        with self.assertRaises(measure.Unusable):
            measure.upper_edge(flat, [20.0] * len(flat))

    def test_folder_of_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            for run, pole in (("built", 1e9), ("removed", 0.8e9), ("added", 0.95e9)):
                frequency, mended = band(20, 1e6, pole)
                plain = band(20, 1e6, pole / 2)[1]
                write(Path(folder, f"neutral_band_{run}"), ["frequency", "mended", "plain"], zip(frequency, mended, plain))
            self.assertAlmostEqual(measure.neutral_band(folder)["mended_band_bought_pct"], 100 * (edge(1e9) / edge(0.8e9) - 1), delta=0.5)
            self.assertEqual(measure.main(["neutral_band", folder]), 0)
            Path(folder, "neutral_band_added").write_text("frequency mended plain\n1e6 20 20\n1e9 nan 20\n")
            self.assertEqual(measure.main(["neutral_band", folder]), 1)
            Path(folder, "neutral_band_added").unlink()
            self.assertEqual(measure.main(["neutral_band", folder]), 1)


if __name__ == "__main__":
    unittest.main()
