#!/usr/bin/env python3
"""Reduce the tables that the benches write to the figures that sign-off judges.

Each sub-command reads what one deck wrote with wrdata (a header line of vector names,
then one row of numbers per point) and prints its figures as 'name = value'.
Anything missing, short or unreadable stops it with a non-zero exit.
"""

import argparse
import cmath
import math
import re
import sys
from pathlib import Path


class Unusable(Exception):
    pass


def read_table(path, least=2):
    """{vector name: [values]} from a wrdata file with its header, holding at least the rows asked."""
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 1 + least:
        raise Unusable(f"{path}: fewer than {least} rows of data")
    names, rows = lines[0], lines[1:]
    table = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise Unusable(f"{path}:{number}: {len(row)} columns under a header of {len(names)}")
        for name, word in zip(names, row):
            try:
                value = float(word)
            except ValueError:
                raise Unusable(f"{path}:{number}: {word!r} is no number") from None
            if not math.isfinite(value):
                raise Unusable(f"{path}:{number}: {name} is {word}")
            table[name].append(value)
    return table


def printed_value(log, name, what):
    """The value of 'name = number' that ngspice printed once in log."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if len(found) != 1:
        raise Unusable(f"{what}: {len(found)} printed values of {name}")
    try:
        value = float(found[0])
    except ValueError:
        raise Unusable(f"{what}: {name} = {found[0]} is no number") from None
    if not math.isfinite(value):
        raise Unusable(f"{what}: {name} = {found[0]}")
    return value


def column(table, name, path=""):
    if name not in table:
        raise Unusable(f"{path}: no column {name} (has {' '.join(table)})")
    return table[name]


def ascending(values, what):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise Unusable(f"{what} does not rise from row to row")


def interpolate(x, y, at, log_x=False):
    """y at x = at, linear between neighbouring points (in log x for a frequency axis)."""
    key = math.log10 if log_x else float
    for i in range(len(x) - 1):
        if x[i] <= at <= x[i + 1]:
            share = (key(at) - key(x[i])) / (key(x[i + 1]) - key(x[i]))
            return y[i] + share * (y[i + 1] - y[i])
    raise Unusable(f"{at:g} lies outside {x[0]:g} to {x[-1]:g}")


def first_crossing(x, y, start, level, step, log_x=False):
    """The x where y first falls to level, walking from index start by step (+1 or -1)."""
    key = math.log10 if log_x else float
    i = start
    while 0 <= i + step < len(x):
        j = i + step
        if y[j] <= level < y[i]:
            share = (y[i] - level) / (y[i] - y[j])
            value = key(x[i]) + share * (key(x[j]) - key(x[i]))
            return 10 ** value if log_x else value
        i = j
    return None


# ac: one table per code, gain in dB against frequency

def ac_figures(gains, reference=100e6):
    """gains: {code: (frequencies, gain in dB)}, every code from 0 to the top."""
    codes = sorted(gains)
    if codes != list(range(len(codes))) or len(codes) < 2:
        raise Unusable(f"codes {codes} are not 0 to N without a gap")
    at_reference, peaking = {}, {}
    for code in codes:
        frequency, gain = gains[code]
        ascending(frequency, f"the frequency of code {code}")
        at_reference[code] = interpolate(frequency, gain, reference, log_x=True)
        # The whole sweep counts, so that the offset loop's bump near 1 MHz is
        # judged as well as the cells' peaking above the band.
        peaking[code] = max(gain + [at_reference[code]]) - at_reference[code]
    top = codes[-1]
    frequency, gain = gains[top]
    start = min(range(len(frequency)), key=lambda i: abs(math.log10(frequency[i] / reference)))
    level = at_reference[top] - 3
    high = first_crossing(frequency, gain, start, level, +1, log_x=True)
    low = first_crossing(frequency, gain, start, level, -1, log_x=True)
    if high is None or low is None:
        raise Unusable(f"the top code's gain does not fall 3 dB {'above' if high is None else 'below'} {reference:g} Hz within the sweep")
    steps = [at_reference[code + 1] - at_reference[code] for code in codes[:-1]]
    figures = {f"gain_code_{code:02d}": at_reference[code] for code in codes}
    figures |= {f"peaking_code_{code:02d}": peaking[code] for code in codes}
    figures |= {
        "gain_top_db": at_reference[top],
        "range_db": at_reference[top] - at_reference[codes[0]],
        "min_step_db": min(steps),
        "max_step_db": max(steps),
        "peaking_db": max(peaking.values()),
        "f_low_mhz": low / 1e6,
        "f_high_mhz": high / 1e6,
    }
    return figures


def ac(folder):
    paths = sorted(Path(folder).glob("ac_c*"))
    gains = {}
    for path in paths:
        code = path.name[4:]
        if not code.isdigit():
            raise Unusable(f"{path}: not a table of one code")
        table = read_table(path)
        gains[int(code)] = (column(table, "frequency", path), column(table, "gdb", path))
    if not gains:
        raise Unusable(f"{folder}: no ac_c* tables")
    figures = ac_figures(gains)
    differences = []
    for code in (0, max(gains)):
        offsets = read_table(Path(folder) / f"x_out_c{code}", least=1)
        found = [abs(values[0]) for name, values in offsets.items() if name.startswith("dxo")]
        if not found:
            raise Unusable(f"x_out_c{code} holds no dxo column")
        differences += found
    figures["x_out_mv"] = 1000 * max(differences)
    return figures


# pulse: source and output voltages against time

def mean_between(time, values, start, stop):
    picked = [v for t, v in zip(time, values) if start <= t <= stop]
    if len(picked) < 2:
        raise Unusable(f"fewer than two points between {start:g} and {stop:g} s")
    return sum(picked) / len(picked)


def pulse_figures(time, source, output, start, width, ring_from=20e-9, ring_to=60e-9):
    """Gain of a pulse's plateau and ringing after it; a pulse of the wrong sign is an error."""
    ascending(time, "time")
    base_in = mean_between(time, source, start - 4e-9, start - 0.5e-9)
    base_out = mean_between(time, output, start - 4e-9, start - 0.5e-9)
    swing_in = [v - base_in for v in source]
    swing_out = [v - base_out for v in output]
    window = [i for i, t in enumerate(time) if start <= t <= start + width + 5e-9]
    peak_in = max((swing_in[i] for i in window), key=abs)
    peak_out = max((swing_out[i] for i in window), key=abs)
    if peak_in == 0 or peak_out == 0:
        raise Unusable("no pulse at the source or at the output")
    in_half = first_crossing_up(time, swing_in, peak_in / 2, start)
    out_half = first_crossing_up(time, swing_out, peak_out / 2, start)
    if in_half is None or out_half is None:
        raise Unusable("the pulse never reaches half its peak")
    delay = out_half - in_half
    plateau_in = mean_between(time, swing_in, start + 0.25 * width, start + 0.9 * width)
    plateau_out = mean_between(time, swing_out, start + delay + 0.5 * width, start + delay + 0.9 * width)
    if plateau_in * plateau_out <= 0:
        raise Unusable(f"the output pulse ({plateau_out:.3g} V) has not the sign of the source's ({plateau_in:.3g} V)")
    end = start + width
    if time[-1] < end + ring_to:
        raise Unusable(f"the run ends at {time[-1]:g} s, inside the ringing window")
    after = [abs(swing_out[i]) for i, t in enumerate(time) if end + ring_from <= t <= end + ring_to]
    return {
        "gain_db": 20 * math.log10(plateau_out / plateau_in),
        "ring_pct": 100 * max(after) / abs(peak_out),
        "peak_mv": 1000 * abs(peak_out),
        "delay_ps": 1e12 * delay,
    }


def first_crossing_up(time, values, level, after):
    """The first time after 'after' where values pass level, going away from zero."""
    sign = 1 if level > 0 else -1
    for i in range(1, len(time)):
        if time[i] >= after and sign * values[i - 1] < sign * level <= sign * values[i]:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            return time[i - 1] + share * (time[i] - time[i - 1])
    return None


def pulse(path, start, width):
    table = read_table(path)
    return pulse_figures(column(table, "time", path), column(table, "vsrc", path), column(table, "vout", path), start, width)


# p1db: a sine whose amplitude steps up every segment

def fundamental(time, values, frequency, start, stop):
    """Amplitude of the component at frequency over whole cycles between start and stop."""
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1:
        raise Unusable("a segment holds no whole cycle")
    stop = start + cycles / frequency
    picked = [(t, v) for t, v in zip(time, values) if start <= t < stop]
    if len(picked) < 16 * cycles:
        raise Unusable(f"fewer than 16 points a cycle between {start:g} and {stop:g} s")
    # Trapezoids over the uneven grid, so the step size drops out.
    total = 0j
    for (t0, v0), (t1, v1) in zip(picked, picked[1:]):
        total += (v0 * cmath.exp(-2j * math.pi * frequency * t0) + v1 * cmath.exp(-2j * math.pi * frequency * t1)) * (t1 - t0) / 2
    span = picked[-1][0] - picked[0][0]
    return 2 * abs(total) / span


def segment_amplitudes(time, values, frequency, segment, count, settle):
    return [fundamental(time, values, frequency, k * segment + settle, (k + 1) * segment) for k in range(count)]


def one_db_point(source, output):
    """(index, share) between segments where the gain first falls 1 dB below the first segment's."""
    if any(amplitude <= 0 for amplitude in source):
        raise Unusable("a segment has no source signal")
    gains = [20 * math.log10(a_out / a_in) for a_in, a_out in zip(source, output)]
    small = gains[0]
    for k in range(len(gains) - 1):
        drop0, drop1 = small - gains[k], small - gains[k + 1]
        if drop1 >= 1 > drop0:
            return k, (1 - drop0) / (drop1 - drop0)
    raise Unusable(f"the gain falls only {small - gains[-1]:.2f} dB over the sweep")


def at_point(amplitudes, point):
    k, share = point
    return math.exp(math.log(amplitudes[k]) + share * (math.log(amplitudes[k + 1]) - math.log(amplitudes[k])))


def p1db_figures(time, source, output, frequency, segment, count, settle, stages=None):
    """Output swing in V peak-to-peak where the gain has fallen 1 dB below the first segment's.
    stages: {name: values} of the nodes between source and output, in signal order; each gets its
    swing at that point and its own gain's fall from the first segment, so the stage that limits shows."""
    ascending(time, "time")
    if time[-1] < count * segment * 0.999:
        raise Unusable(f"the run ends at {time[-1]:g} s, before its {count} segments")
    amplitude_in = segment_amplitudes(time, source, frequency, segment, count, settle)
    amplitude_out = segment_amplitudes(time, output, frequency, segment, count, settle)
    point = one_db_point(amplitude_in, amplitude_out)
    figures = {"vout_ppd": 2 * at_point(amplitude_out, point),
               "gain_small_db": 20 * math.log10(amplitude_out[0] / amplitude_in[0])}
    if stages:
        previous = amplitude_in
        for name, values in list(stages.items()) + [("out", output)]:
            amplitudes = segment_amplitudes(time, values, frequency, segment, count, settle)
            if amplitudes[0] <= 0:
                raise Unusable(f"{name} carries no signal")
            small = amplitudes[0] / previous[0]
            late = at_point(amplitudes, point) / at_point(previous, point)
            figures[f"swing_{name}_ppd"] = 2 * at_point(amplitudes, point)
            figures[f"drop_{name}_db"] = 20 * math.log10(small / late)
            previous = amplitudes
    return figures


def p1db(path, frequency, segment, count, settle, stages=()):
    table = read_table(path)
    named = {name: column(table, name, path) for name in stages}
    return p1db_figures(column(table, "time", path), column(table, "vsrc", path), column(table, "vout", path),
                        frequency, segment, count, settle, named)


# loop gain from a voltage and a current injection at one break (Middlebrook's double injection)

def loop_gain(vx, vy, idrive, injected=1.0):
    """T from the voltage run (vx on the loop's input side, vy on its driven side of the source)
    and the current run (idrive: current from the break into the driving side)."""
    tv = -vy / vx
    ti = idrive / (injected - idrive)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, unity-gain frequency). A loop that is positive feedback at the
    first point starts from -180 degrees, so its margin comes out at zero or below."""
    ascending(frequency, "frequency")
    if abs(gain[0]) <= 1:
        raise Unusable(f"the loop gain is {abs(gain[0]):.3g} at {frequency[0]:g} Hz, below one")
    first = math.degrees(cmath.phase(gain[0]))
    phases = [first - 360 if first > 90 else first]
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + (step + 180) % 360 - 180)
    for i in range(1, len(frequency)):
        if abs(gain[i]) <= 1 < abs(gain[i - 1]):
            m0, m1 = math.log10(abs(gain[i - 1])), math.log10(abs(gain[i]))
            share = m0 / (m0 - m1)
            crossing = 10 ** (math.log10(frequency[i - 1]) + share * math.log10(frequency[i] / frequency[i - 1]))
            return 180 + phases[i - 1] + share * (phases[i] - phases[i - 1]), crossing
    raise Unusable("the loop gain never falls to one within the sweep")


def loops(folder):
    """Each break NAME has tv_NAME (frequency vxr vxi vyr vyi) and ti_NAME (frequency ir ii).
    A loop that yields no margin prints nan, so that the rows on its group fail and not the others."""
    folder = Path(folder)
    names = sorted(path.name[3:] for path in folder.glob("tv_*"))
    if not names:
        raise Unusable(f"{folder}: no tv_* tables")
    figures, worst = {}, {}
    for name in names:
        voltage, current = read_table(folder / f"tv_{name}"), read_table(folder / f"ti_{name}")
        frequency = column(voltage, "frequency", name)
        if column(current, "frequency", name) != frequency:
            raise Unusable(f"{name}: the two runs have different frequencies")
        vx = [complex(a, b) for a, b in zip(column(voltage, "vxr", name), column(voltage, "vxi", name))]
        vy = [complex(a, b) for a, b in zip(column(voltage, "vyr", name), column(voltage, "vyi", name))]
        drive = [complex(a, b) for a, b in zip(column(current, "ir", name), column(current, "ii", name))]
        try:
            margin, crossing = phase_margin(frequency, [loop_gain(*point) for point in zip(vx, vy, drive)])
        except Unusable as error:
            print(f"measure loops: {name}: {error}", file=sys.stderr)
            margin = crossing = math.nan
        figures[f"pm_{name}_deg"] = margin
        figures[f"fu_{name}_mhz"] = crossing / 1e6
        group = name.split("_")[0]
        worst[group] = min(worst.get(group, margin), margin) if not math.isnan(margin) and not math.isnan(worst.get(group, 0)) else math.nan
    figures |= {f"{group}_pm_deg": margin for group, margin in worst.items()}
    return figures


# start-up: time until every watched signal stays inside its band, and where it ends

# The outputs and the cells' common modes keep the start-up row's bands. A latched
# integrator or an unstarted bias core ends hundreds of millivolts from the operating
# point, so 50 mV and 20 mV tell them apart from a settled run.
OUTPUT_BAND = 0.010
CELL_BAND = 0.050
INTEGRATOR_BAND = 0.050
GATE_BAND = 0.020


def settle_figures(time, signals, ramp_end):
    """signals: {name: (values, tolerance in V)}; final value taken at the last point."""
    ascending(time, "time")
    if time[-1] <= ramp_end:
        raise Unusable("the run ends before the supply ramp does")
    last, tail = ramp_end, time[-1] - 0.1 * (time[-1] - ramp_end)
    for name, (values, tolerance) in signals.items():
        final = values[-1]
        end = [v for t, v in zip(time, values) if t >= tail]
        if max(end) - min(end) > tolerance / 10:
            raise Unusable(f"{name} still drifts by {max(end) - min(end):.3g} V over the last tenth of the run")
        for t, v in zip(time, values):
            if abs(v - final) > tolerance:
                last = max(last, t)
    if last > ramp_end + 0.9 * (time[-1] - ramp_end):
        raise Unusable(f"still moving at {last:g} s, in the last tenth of the run")
    return {"settle_us": (last - ramp_end) * 1e6}


def landing_figures(final, point, tolerances):
    """final, point: {name: V} at the end of the run and at the operating point of the same deck.
    A chain that never started, or latched, sits still and passes the settling test; here it
    fails, because it ends away from the operating point."""
    share = 0.0
    for name, tolerance in tolerances.items():
        if name not in final or name not in point:
            raise Unusable(f"{name} is missing from the {'run' if name not in final else 'operating point'}")
        error = abs(final[name] - point[name])
        if error > tolerance:
            raise Unusable(f"{name} ends at {final[name]:.4g} V, {1000 * error:.3g} mV from its operating point "
                           f"{point[name]:.4g} V (at most {1000 * tolerance:g} mV)")
        share = max(share, error / tolerance)
    return {"landing_pct": 100 * share}


def startup(path, point_path, ramp_end):
    table = read_table(path)
    point = read_table(point_path, least=1)
    time = column(table, "time", path)
    outp, outn = column(table, "outp", path), column(table, "outn", path)
    cells = sorted(name for name in table if name.startswith("cm"))
    if not cells:
        raise Unusable(f"{path}: no cm columns")
    signals = {"outp": (outp, OUTPUT_BAND), "outn": (outn, OUTPUT_BAND)}
    signals |= {name: (table[name], CELL_BAND) for name in cells}
    figures = settle_figures(time, signals, ramp_end)

    final = {"output": outp[-1] - outn[-1], "int": column(table, "int", path)[-1], "gate": column(table, "gate", path)[-1]}
    final |= {name: table[name][-1] for name in cells}
    at_point = {"output": column(point, "outp", point_path)[0] - column(point, "outn", point_path)[0],
                "int": column(point, "int", point_path)[0], "gate": column(point, "gate", point_path)[0]}
    at_point |= {name: column(point, name, point_path)[0] for name in cells}
    tolerances = {"output": OUTPUT_BAND, "int": INTEGRATOR_BAND, "gate": GATE_BAND}
    tolerances |= {name: CELL_BAND for name in cells}
    return figures | landing_figures(final, at_point, tolerances)



# codestep: a pulse 10 ns after a code step, against the same pulse at the settled code

def codestep_figures(runs, start, width, step):
    """runs: {label: {"step": table, "base": table, "held": table}}, each table with time, vsrc, vout
    and vctrl on one grid. The base run (stepped, no pulse) is taken from the stepped one, so the
    step's own glitch drops out. A missing run or a pulse of the wrong sign is an error."""
    if not runs:
        raise Unusable("no code steps to judge")
    figures, errors, settling = {}, [], []
    for code in sorted(runs):
        tables = runs[code]
        missing = {"step", "base", "held"} - set(tables)
        if missing:
            raise Unusable(f"code {code}: no {' or '.join(sorted(missing))} run")
        time = tables["step"]["time"]
        if tables["base"]["time"] != time:
            raise Unusable(f"code {code}: the stepped runs have different time grids")
        ascending(time, f"the time of code {code}")
        if not time[0] < step < start:
            raise Unusable(f"code {code}: the step at {step:g} s is not between the start of the run and the pulse")
        output = [a - b for a, b in zip(tables["step"]["vout"], tables["base"]["vout"])]
        stepped = pulse_figures(time, tables["step"]["vsrc"], output, start, width, ring_from=0.5e-9, ring_to=2e-9)
        held = tables["held"]
        settled = pulse_figures(held["time"], held["vsrc"], held["vout"], start, width, ring_from=0.5e-9, ring_to=2e-9)
        error = stepped["gain_db"] - settled["gain_db"]
        before = interpolate(time, tables["step"]["vctrl"], step - 1e-9)
        final = interpolate(held["time"], held["vctrl"], start)
        if before == final:
            raise Unusable(f"code {code}: vctrl does not move in the step")
        late = interpolate(time, tables["step"]["vctrl"], start)
        figures[f"gain_db_c{code}"] = stepped["gain_db"]
        figures[f"settled_db_c{code}"] = settled["gain_db"]
        figures[f"error_db_c{code}"] = error
        figures[f"vctrl_error_pct_c{code}"] = 100 * abs(late - final) / abs(before - final)
        errors.append(abs(error))
        settling.append(figures[f"vctrl_error_pct_c{code}"])
    figures["error_db"] = max(errors)
    figures["vctrl_error_pct"] = max(settling)
    return figures


def codestep(folder, start, width, step):
    folder = Path(folder)
    runs = {}
    for path in sorted(folder.glob("codestep_*_c*")):
        run, _, label = path.name[len("codestep_"):].rpartition("_c")
        code, _, side = label.partition("_")
        if run not in ("step", "base", "held") or not code.isdigit() or side not in ("", "plus", "minus"):
            raise Unusable(f"{path}: not a table of one run and code")
        table = read_table(path)
        runs.setdefault(label, {})[run] = {name: column(table, name, path) for name in ("time", "vsrc", "vout", "vctrl")}
    if not runs:
        raise Unusable(f"{folder}: no codestep_* tables")
    return codestep_figures(runs, start, width, step)


# neutral: the mended and the plain chain at each Cc scale and a few codes

def peaking_above(frequency, gain, reference=100e6):
    """Largest gain above the reference frequency less the gain there, in dB (zero for a falling curve).
    Only the points above it count, so that the offset loop's bump near 1 MHz does not."""
    ascending(frequency, "frequency")
    at_reference = interpolate(frequency, gain, reference, log_x=True)
    above = [g for f, g in zip(frequency, gain) if f > reference]
    if not above:
        raise Unusable(f"no point above {reference:g} Hz")
    return max(above + [at_reference]) - at_reference


def neutral_figures(runs, cells=("mended", "plain")):
    """runs: {scale tag: {code: (frequency, {cell: gain in dB})}}. Each cell's peaking at a scale is
    its worst over the codes, and its spread the largest less the smallest peaking over the scales."""
    if len(runs) < 2:
        raise Unusable(f"{len(runs)} Cc scale(s), a spread needs at least two")
    codes = {tag: sorted(tables) for tag, tables in runs.items()}
    first = next(iter(codes.values()))
    if not first or any(found != first for found in codes.values()):
        raise Unusable(f"the scales ran different codes: {codes}")
    figures = {}
    for cell in cells:
        worst = {}
        for tag in sorted(runs):
            for code in first:
                frequency, gains = runs[tag][code]
                if cell not in gains:
                    raise Unusable(f"scale {tag}, code {code}: no gain of the {cell} chain")
                peaking = peaking_above(frequency, gains[cell])
                figures[f"{cell}_peaking_cc{tag}_c{code:02d}_db"] = peaking
                worst[tag] = max(worst.get(tag, peaking), peaking)
            figures[f"{cell}_peaking_cc{tag}_db"] = worst[tag]
        figures[f"{cell}_spread_db"] = max(worst.values()) - min(worst.values())
    return figures


def neutral(folder, cells=("mended", "plain")):
    runs = {}
    for path in sorted(Path(folder).glob("neutral_cc*")):
        tag, _, code = path.name[len("neutral_cc"):].partition("_c")
        if not tag.isdigit() or not code.isdigit():
            raise Unusable(f"{path}: not a table of one scale and code")
        table = read_table(path)
        gains = {cell: column(table, cell, path) for cell in cells}
        runs.setdefault(tag, {})[int(code)] = (column(table, "frequency", path), gains)
    if not runs:
        raise Unusable(f"{folder}: no neutral_cc* tables")
    return neutral_figures(runs, cells)


# neutral_band: each chain's top-code band with Cc as built, removed and 3 fF larger

BAND_RUNS = ("built", "removed", "added")


def upper_edge(frequency, gain, reference=100e6):
    """The -3 dB point above the reference frequency, against the gain there."""
    ascending(frequency, "frequency")
    level = interpolate(frequency, gain, reference, log_x=True) - 3
    start = min(range(len(frequency)), key=lambda i: abs(math.log10(frequency[i] / reference)))
    high = first_crossing(frequency, gain, start, level, +1, log_x=True)
    if high is None:
        raise Unusable(f"the gain does not fall 3 dB above {reference:g} Hz within the sweep")
    return high


def neutral_band_figures(runs, cells=("mended", "plain")):
    """runs: {run: (frequency, {cell: gain in dB})} for the runs built, removed and added. The band
    bought is the built band over the band with Cc removed; the 3 fF figure is the change that
    3 fF more at every Cc makes to the built band."""
    missing = [run for run in BAND_RUNS if run not in runs]
    if missing:
        raise Unusable(f"no run with Cc {', '.join(missing)}")
    figures = {}
    for cell in cells:
        edges = {}
        for run in BAND_RUNS:
            frequency, gains = runs[run]
            if cell not in gains:
                raise Unusable(f"Cc {run}: no gain of the {cell} chain")
            edges[run] = upper_edge(frequency, gains[cell])
            figures[f"{cell}_band_{run}_mhz"] = edges[run] / 1e6
        figures[f"{cell}_band_bought_pct"] = 100 * (edges["built"] / edges["removed"] - 1)
        figures[f"{cell}_band_3ff_pct"] = 100 * (edges["added"] / edges["built"] - 1)
    return figures


def neutral_band(folder, cells=("mended", "plain")):
    runs = {}
    for run in BAND_RUNS:
        path = Path(folder) / f"neutral_band_{run}"
        if not path.exists():
            continue
        table = read_table(path)
        runs[run] = (column(table, "frequency", path), {cell: column(table, cell, path) for cell in cells})
    return neutral_band_figures(runs, cells)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="bench", required=True)
    sub.add_parser("ac").add_argument("folder")
    one = sub.add_parser("pulse")
    one.add_argument("table")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--width", type=float, required=True)
    one = sub.add_parser("p1db")
    one.add_argument("table")
    one.add_argument("--frequency", type=float, required=True)
    one.add_argument("--segment", type=float, required=True)
    one.add_argument("--count", type=int, required=True)
    one.add_argument("--settle", type=float, required=True)
    one.add_argument("--suffix", default="")
    one.add_argument("--stages", nargs="*", default=[])
    sub.add_parser("loops").add_argument("folder")
    one = sub.add_parser("startup")
    one.add_argument("table")
    one.add_argument("--operating-point", required=True)
    one.add_argument("--ramp-end", type=float, required=True)
    one = sub.add_parser("codestep")
    one.add_argument("folder")
    one.add_argument("--start", type=float, required=True)
    one.add_argument("--width", type=float, required=True)
    one.add_argument("--step", type=float, required=True)
    sub.add_parser("neutral").add_argument("folder")
    sub.add_parser("neutral_band").add_argument("folder")
    args = parser.parse_args(arguments)
    try:
        if args.bench == "ac":
            figures = ac(args.folder)
        elif args.bench == "pulse":
            figures = pulse(args.table, args.start, args.width)
        elif args.bench == "p1db":
            figures = p1db(args.table, args.frequency, args.segment, args.count, args.settle, args.stages)
            figures = {name + args.suffix: value for name, value in figures.items()}
        elif args.bench == "loops":
            figures = loops(args.folder)
        elif args.bench == "codestep":
            figures = codestep(args.folder, args.start, args.width, args.step)
        elif args.bench == "neutral":
            figures = neutral(args.folder)
        elif args.bench == "neutral_band":
            figures = neutral_band(args.folder)
        else:
            figures = startup(args.table, args.operating_point, args.ramp_end)
    except Unusable as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
