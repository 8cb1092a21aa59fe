#!/usr/bin/env python3
"""Parameter file of the real-number model (model/vga_model.sv) from the block runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from measure import (Unusable, ascending, column, first_crossing, fundamental, interpolate,  # noqa: E402
                     mean_between, read_table)

CODES = 32
REFERENCE = 100e6
FIT_FLOOR_DB = -4.5

# stepped sine of model/blocks_tran.inc
P1DB_FREQUENCY = 100e6
P1DB_SEGMENT = 25e-9
P1DB_COUNT = 8
P1DB_SETTLE = 5e-9
P1DB_RATIO = 1.65

# noise band of the blocks_ac decks
NOISE_BAND = (10e6, 400e6)

# band over which the blocks' phase beyond the model's filters gives the excess delay
DELAY_BAND = (20e6, 800e6)

# the DAC's step in the dac_step deck, from code 31 to code 0
DAC_STEP_AT = 5.05e-9
LEVEL_SPAN = 10e-3

COLUMNS = ("f_src", "f_s0", "f_s1", "b_s1", "b_s2", "b_s3", "b_out", "r_s0")
FIGURES = ("rest_out", "rest_s3")
CODE_FIGURES = ("dac_level", "front_noise", "back_noise", "first_cell_noise")


def tanh_fundamental(amplitude, points=4096):
    """Fundamental of tanh(amplitude * sin), over amplitude: the limiter's describing function at L = 1."""
    phase = np.arange(points) * 2 * np.pi / points
    return 2 * np.mean(np.tanh(amplitude * np.sin(phase)) * np.sin(phase)) / amplitude


def tanh_1db_output():
    """Output fundamental amplitude, over L, of a sine through L*tanh(x/L) where the fundamental
    has fallen 1 dB. A sine sits below its peak most of the cycle, so this lies above the
    static point (tanh(a)/a 1 dB down at a = 0.6125)."""
    target = 10 ** (-1 / 20)
    low, high = 0.01, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        if tanh_fundamental(middle) > target:
            low = middle
        else:
            high = middle
    amplitude = (low + high) / 2
    return amplitude * tanh_fundamental(amplitude)


def limit_from_p1db(vout_ppd):
    """Tanh limit L whose 1 dB output swing of a sine is vout_ppd (peak-to-peak, differential)."""
    if not vout_ppd > 0:
        raise Unusable(f"a 1 dB swing of {vout_ppd} V")
    return vout_ppd / 2 / tanh_1db_output()


# block tables

def read_blocks(folder):
    """{code: (frequencies, {column: complex array})} for every code, on one frequency grid."""
    folder = Path(folder)
    blocks, grid = {}, None
    for code in range(CODES):
        path = folder / f"blocks_c{code}"
        table = read_table(path, least=10)
        frequency = column(table, "frequency", path)
        if any(b <= a for a, b in zip(frequency, frequency[1:])):
            raise Unusable(f"{path}: the frequency does not rise from row to row")
        if grid is None:
            grid = frequency
        elif frequency != grid:
            raise Unusable(f"{path}: a frequency grid unlike that of code 0")
        values = {}
        for name in COLUMNS:
            real = np.array(column(table, f"{name}_r", path))
            imag = np.array(column(table, f"{name}_i", path))
            values[name] = real + 1j * imag
            if not np.all(np.abs(values[name]) > 0):
                raise Unusable(f"{path}: {name} is zero at some frequency")
        blocks[code] = (np.array(frequency), values)
    return blocks


def chain_of_blocks(values):
    """(forward, loop): the chain's response with the offset loop open, from the source voltage
    to the output, and the offset loop's loop gain, both from the block ratios.
    The loop senses the third cell crossed, so the correction at s0 is -B times s3."""
    input_stage = values["f_s0"] / values["f_src"]
    cell1 = values["f_s1"] / values["f_s0"]
    cell2 = values["b_s2"] / values["b_s1"]
    cell3 = values["b_s3"] / values["b_s2"]
    buffer = values["b_out"] / values["b_s3"]
    correction = values["r_s0"] / -values["b_s3"]
    cells = cell1 * cell2 * cell3
    return input_stage * cells * buffer, correction * cells


def closed_loop(forward, loop):
    if not (loop[0].real > 1):
        raise Unusable(f"the offset loop's gain at the lowest frequency is {loop[0]:.3g}, not a negative feedback above one")
    return forward / (1 + loop)


def gain_at(frequency, response, at=REFERENCE):
    return interpolate(list(frequency), list(20 * np.log10(np.abs(response))), at, log_x=True)


def fit_low_pass(frequency, response, floor_db=FIT_FLOOR_DB):
    """(f0, Q) of the second-order low-pass that fits |response| relative to its first point,
    over the points down to floor_db. For H = 1/(1 - x^2 + j x/Q), x = f/f0,
    1/|H|^2 - 1 = (1/Q^2 - 2) f^2/f0^2 + f^4/f0^4 is linear in its two unknowns."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response)) / abs(response[0])
    floor = 10 ** (floor_db / 20)
    below = np.nonzero(magnitude < floor)[0]
    if len(below) == 0:
        raise Unusable(f"the response never falls {-floor_db:g} dB within the sweep")
    used = slice(0, below[0])
    f, m = frequency[used], magnitude[used]
    if len(f) < 4:
        raise Unusable(f"only {len(f)} points above {floor_db:g} dB to fit")
    # in units of the last point used, so the two columns are of one size
    unit = f[-1]
    x = f / unit
    weight = m ** 2
    design = np.column_stack([x ** 2, x ** 4]) * weight[:, None]
    target = (1 / m ** 2 - 1) * weight
    (a, b), *_ = np.linalg.lstsq(design, target, rcond=None)
    if b <= 0:
        raise Unusable("the fitted response has no second-order roll-off")
    x0 = b ** -0.25
    if a * x0 ** 2 + 2 <= 0:
        raise Unusable("the fitted pole pair has no real Q")
    return x0 * unit, 1 / math.sqrt(a * x0 ** 2 + 2)


def high_pass_corner(frequency, loop, reference=REFERENCE):
    """Lower -3 dB edge of 1/(1 + T), relative to its value at the reference frequency."""
    frequency = list(frequency)
    level = list(-20 * np.log10(np.abs(1 + np.asarray(loop))))
    at_reference = interpolate(frequency, level, reference, log_x=True)
    start = min(range(len(frequency)), key=lambda i: abs(math.log10(frequency[i] / reference)))
    corner = first_crossing(frequency, level, start, at_reference - 10 * math.log10(2), -1, log_x=True)
    if corner is None:
        raise Unusable("the offset loop's high-pass does not fall 3 dB within the sweep")
    return corner


def model_response(frequency, f0, q, fhp):
    """The model's analog shape, the low-pass times the high-pass, without its gain."""
    s = 1j * np.asarray(frequency, dtype=float)
    low = 1 / (1 + s / (q * f0) + (s / f0) ** 2)
    high = (s / fhp) / (1 + s / fhp)
    return low * high


def excess_delay(frequency, response, f0, q, fhp, band=DELAY_BAND):
    """Delay in s that response has beyond the model's filters: the slope, by least squares,
    of their phase difference against angular frequency over band."""
    frequency = np.asarray(frequency, dtype=float)
    picked = (frequency >= band[0]) & (frequency <= band[1])
    if picked.sum() < 4:
        raise Unusable(f"fewer than four points between {band[0]:g} and {band[1]:g} Hz")
    ratio = np.asarray(response)[picked] / model_response(frequency[picked], f0, q, fhp)
    slope, _ = np.polyfit(2 * np.pi * frequency[picked], np.unwrap(np.angle(ratio)), 1)
    # A lead within a picosecond is the fit's rounding and counts as no delay.
    if not -slope > -1e-12:
        raise Unusable(f"the blocks lead the model's filters by {slope * 1e12:.3g} ps")
    return max(-slope, 0.0)


def band_edges(frequency, level_db, reference=REFERENCE):
    """(lower, upper) -3 dB edges of a response in dB around its value at the reference frequency."""
    frequency, level_db = list(frequency), list(level_db)
    at_reference = interpolate(frequency, level_db, reference, log_x=True)
    start = min(range(len(frequency)), key=lambda i: abs(math.log10(frequency[i] / reference)))
    level = at_reference - 10 * math.log10(2)
    low = first_crossing(frequency, level_db, start, level, -1, log_x=True)
    high = first_crossing(frequency, level_db, start, level, +1, log_x=True)
    if low is None or high is None:
        raise Unusable(f"the response does not fall 3 dB {'below' if low is None else 'above'} {reference:g} Hz within the sweep")
    return low, high


def fit_codes(blocks):
    """{code: (gain at the reference in dB, f0, Q, high-pass corner, input stage's gain in dB,
    first cell's gain in dB)} for every code."""
    rows = {}
    for code, (frequency, values) in blocks.items():
        forward, loop = chain_of_blocks(values)
        closed = closed_loop(forward, loop)
        f0, q = fit_low_pass(frequency, forward)
        rows[code] = (gain_at(frequency, closed), f0, q, high_pass_corner(frequency, loop),
                      gain_at(frequency, values["f_s0"] / values["f_src"]),
                      gain_at(frequency, values["f_s1"] / values["f_s0"]))
    return rows


def code_figures(log):
    """{code: {name: value}} from the lines 'NAME CODE VALUE' that blocks_ac echoes, one of each
    name in CODE_FIGURES for every code."""
    found = {code: {} for code in range(CODES)}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in CODE_FIGURES:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            code, value = int(float(words[1])), float(words[2])
        except ValueError:
            raise Unusable(f"garbled line {line!r}") from None
        if code not in found or words[0] in found[code] or not math.isfinite(value):
            raise Unusable(f"unusable or repeated line {line!r}")
        found[code][words[0]] = value
    for code, names in found.items():
        missing = [name for name in CODE_FIGURES if name not in names]
        if missing:
            raise Unusable(f"code {code} lacks {' '.join(missing)}")
    return found


def noise_density(front_in, back_out, first_cell_out, back_gain, chain_gain, band=NOISE_BAND):
    """Input-referred density in V/rtHz: the front's rms referred to its source, and the back's
    rms at its output less what its first cell puts there (that cell is in the front already),
    referred through the chain's gain. Rms values are over the band, gains are magnitudes."""
    for name, value in (("front", front_in), ("back", back_out), ("first cell", first_cell_out)):
        if not value >= 0:
            raise Unusable(f"{name} noise of {value}")
    if not (back_gain > 0 and chain_gain > 0):
        raise Unusable("a gain of zero or below")
    rest = max(back_out ** 2 - (back_gain * first_cell_out) ** 2, 0.0)
    return math.sqrt((front_in ** 2 + rest / chain_gain ** 2) / (band[1] - band[0]))


def dac_tau(time, level, step_at=DAC_STEP_AT, quiet=5e-9):
    """Time constant of the DAC's step: from the step to 63.2% of the way to the final level.
    The level must have settled over the last quiet seconds to 1% of the step."""
    ascending(time, "time")
    before = mean_between(time, level, step_at - 2 * quiet / 5, step_at - quiet / 10)
    final = level[-1]
    last = [v for t, v in zip(time, level) if t >= time[-1] - quiet]
    swing = final - before
    if len(last) < 2 or abs(swing) < 1e-3:
        raise Unusable(f"the DAC moved {swing:g} V")
    if max(abs(v - final) for v in last) > 0.01 * abs(swing):
        raise Unusable("the DAC has not settled by the end of its step")
    target = before + (1 - math.exp(-1)) * swing
    for i in range(1, len(time)):
        if time[i] > step_at and (level[i - 1] - target) * (level[i] - target) <= 0 and level[i] != level[i - 1]:
            share = (target - level[i - 1]) / (level[i] - level[i - 1])
            crossing = time[i - 1] + share * (time[i] - time[i - 1])
            if crossing > step_at:
                return crossing - step_at
    raise Unusable("the DAC never reaches 63% of its step")


def segment_levels(time, source, output):
    """[(output fundamental, gain in dB)] of each segment of a stepped sine."""
    levels = []
    for k in range(P1DB_COUNT):
        start, stop = k * P1DB_SEGMENT + P1DB_SETTLE, (k + 1) * P1DB_SEGMENT
        amplitude_in = fundamental(time, source, P1DB_FREQUENCY, start, stop)
        amplitude_out = fundamental(time, output, P1DB_FREQUENCY, start, stop)
        if not (amplitude_in > 0 and amplitude_out > 0):
            raise Unusable(f"segment {k} has no signal")
        levels.append((amplitude_out, 20 * math.log10(amplitude_out / amplitude_in)))
    return levels


_TANH_TABLE = []


def tanh_drop(output_over_limit):
    """Compression in dB of a sine through tanh whose fundamental is output_over_limit, or None
    beyond the square wave's 4/pi."""
    if not _TANH_TABLE:
        drive = np.linspace(1e-3, 40.0, 4000)
        describing = np.array([tanh_fundamental(x) for x in drive])
        _TANH_TABLE.extend([drive * describing, -20 * np.log10(describing)])
    outputs, drops = _TANH_TABLE
    if not 0 <= output_over_limit < outputs[-1]:
        return None
    return float(np.interp(output_over_limit, outputs, drops))


def linear_limit(first_out, last_out, drop):
    """Smallest tanh limit that compresses last_out by no more than drop dB against first_out,
    for a block that stayed linear over its whole sweep."""
    if not 0 < first_out < last_out:
        raise Unusable("a linear sweep needs rising segment amplitudes")

    def excess(limit):
        predicted, reference = tanh_drop(last_out / limit), tanh_drop(first_out / limit)
        return math.inf if predicted is None or reference is None else predicted - reference - drop

    low, high = last_out * math.pi / 4 * 1.0001, last_out * 1e3
    for _ in range(100):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return high


def fit_limit(levels, span=(0.05, 2.0)):
    """Tanh limit L that fits the compression of every segment whose gain lies span dB below
    the first segment's, by least squares on the drops relative to the first segment. The
    first segment may be compressed a little itself, which the fit takes in."""
    if len(levels) < 2:
        raise Unusable("fewer than two segments")
    first_out, first_gain = levels[0]
    drops = [(out, first_gain - gain) for out, gain in levels[1:]]
    used = [(out, drop) for out, drop in drops if span[0] < drop <= span[1]]
    if not used:
        beyond = [(out, drop) for out, drop in drops if drop > span[1]]
        if not beyond:
            return linear_limit(first_out, max(out for out, _ in drops), span[0])
        # The front at code 0 expands a little and then collapses within one step of the
        # sweep, so the fit takes the first segment past the span on its own.
        used = beyond[:1]

    def cost(limit):
        total = 0.0
        for out, drop in used:
            predicted, reference = tanh_drop(out / limit), tanh_drop(first_out / limit)
            if predicted is None or reference is None:
                return math.inf
            total += (drop - (predicted - reference)) ** 2
        return total

    low = math.log(max(out for out, _ in used) * math.pi / 4 * 1.0001)
    high = math.log(max(out for out, _ in used) * 20)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if cost(math.exp(left)) <= cost(math.exp(right)):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2)


def compression_limits(table, path=""):
    """(front limit, back limit) in V from one code's stepped sines."""
    time = column(table, "time", path)
    front = segment_levels(time, column(table, "front_in", path), column(table, "front_out", path))
    back = segment_levels(time, column(table, "back_in", path), column(table, "back_out", path))
    return fit_limit(front), fit_limit(back)


def limits_per_code(fitted):
    """{code: value} for every code from values at some codes: geometric between the two
    fitted codes around it, and the nearest fitted value beyond the first or last."""
    if not fitted:
        raise Unusable("no code with a fitted limit")
    for code, value in fitted.items():
        if not 0 <= code < CODES or not value > 0:
            raise Unusable(f"a limit of {value} at code {code}")
    known = sorted(fitted)
    result = {}
    for code in range(CODES):
        below = [c for c in known if c <= code]
        above = [c for c in known if c >= code]
        if not below:
            result[code] = fitted[above[0]]
        elif not above:
            result[code] = fitted[below[-1]]
        elif below[-1] == above[0]:
            result[code] = fitted[code]
        else:
            low, high = below[-1], above[0]
            share = (code - low) / (high - low)
            result[code] = math.exp(math.log(fitted[low]) + share * (math.log(fitted[high]) - math.log(fitted[low])))
    return result


def read_figures(path):
    """{name: value} from lines 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, word = line.partition("=")
        try:
            value = float(word)
        except ValueError:
            raise Unusable(f"{path}:{number}: {line!r} is not 'name = number'") from None
        if not equals or not math.isfinite(value):
            raise Unusable(f"{path}:{number}: {line!r} is not 'name = number'")
        figures[name.strip()] = value
    return figures


def fit(folder, limit_codes):
    """Everything the parameter file holds, and the figures behind it."""
    folder = Path(folder)
    blocks = read_blocks(folder)
    figures = read_figures(folder / "blocks_figures")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise Unusable(f"blocks_figures lacks {' '.join(missing)}")
    path = folder / "blocks_ac.log"
    if not path.is_file():
        raise Unusable(f"{path}: no such file")
    per_code = code_figures(path.read_text(errors="replace"))
    rows = fit_codes(blocks)

    fitted = {}
    for code in limit_codes:
        path = folder / f"blocks_p1db_c{code}"
        fitted[code] = compression_limits(read_table(path), path)
    front_limits = limits_per_code({code: pair[0] for code, pair in fitted.items()})
    back_limits = limits_per_code({code: pair[1] for code, pair in fitted.items()})

    codes = {}
    for code in range(CODES):
        frequency, values = blocks[code]
        forward, loop = chain_of_blocks(values)
        back_gain = 10 ** (gain_at(frequency, values["b_out"] / values["b_s1"]) / 20)
        chain_gain = 10 ** (gain_at(frequency, forward) / 20)
        figure = per_code[code]
        noise = noise_density(figure["front_noise"], figure["back_noise"], figure["first_cell_noise"],
                              back_gain, chain_gain)
        delay = excess_delay(frequency, closed_loop(forward, loop), *rows[code][1:4])
        codes[code] = rows[code] + (front_limits[code], back_limits[code], noise, figure["dac_level"], delay)
    check_levels([codes[code][9] for code in range(CODES)], "the block runs")

    # The loop cancels what reaches s3, so the buffer's own offset is what stays at the output.
    frequency, values = blocks[CODES - 1]
    buffer_dc = (values["b_out"][0] / values["b_s3"][0]).real
    offset = figures["rest_out"] - buffer_dc * figures["rest_s3"]

    table = read_table(folder / "dac_step")
    model = {
        "reference_hz": REFERENCE,
        "offset_v": offset,
        "dac_tau_s": dac_tau(column(table, "time"), column(table, "v(vctrl)")),
        "codes": codes,
    }
    forward, loop = chain_of_blocks(values)
    block_low, block_high = band_edges(frequency, 20 * np.log10(np.abs(closed_loop(forward, loop))))
    extra = {"block_f_low_mhz": block_low / 1e6, "block_f_high_mhz": block_high / 1e6}
    for code, (front, back) in sorted(fitted.items()):
        extra[f"block_front_limit_c{code}_v"] = front
        extra[f"block_back_limit_c{code}_v"] = back
    return model, extra


def check_levels(levels, source):
    """The DAC's levels: the tree map is a sawtooth, so they need not rise with the code, but
    none may lie below zero and they must not all be one level."""
    if not all(level >= 0 and math.isfinite(level) for level in levels):
        raise Unusable(f"{source}: a DAC level below zero")
    if max(levels) - min(levels) < LEVEL_SPAN:
        raise Unusable(f"{source}: the DAC's levels span less than {LEVEL_SPAN * 1e3:g} mV")


# parameter file

GLOBALS = ("reference_hz", "offset_v", "dac_tau_s")


def params_text(model, first_line):
    lines = [f"# {first_line}",
             "# code gain_db f0_hz q fhp_hz front_db cell1_db limit1_v limit2_v noise_v_rthz vctrl_v delay_s",
             f"reference_hz {model['reference_hz']:.6g}",
             f"offset_v {model['offset_v']:.6g}",
             f"dac_tau_s {model['dac_tau_s']:.6g}"]
    for code in range(CODES):
        gain, f0, q, fhp, front, cell1, limit1, limit2, noise, level, delay = model["codes"][code]
        lines.append(f"code {code} {gain:.4f} {f0:.6g} {q:.4f} {fhp:.6g} {front:.4f} {cell1:.4f} "
                     f"{limit1:.6g} {limit2:.6g} {noise:.6g} {level:.6g} {delay:.6g}")
    return "\n".join(lines) + "\n"


def read_params(path):
    """The parameter file back, with the model's own checks on its lines."""
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path}: no such parameter file")
    model, codes = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "code" and len(words) == 13:
                code = int(words[1])
                if not 0 <= code < CODES or code in codes:
                    raise ValueError
                codes[code] = tuple(float(word) for word in words[2:])
                if min(codes[code][6], codes[code][7]) <= 0 or codes[code][8] < 0 or codes[code][10] < 0:
                    raise ValueError
            elif words[0] in GLOBALS and len(words) == 2:
                if words[0] in model:
                    raise ValueError
                model[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise Unusable(f"{path}:{number}: garbled line {line!r}") from None
    if len(model) != len(GLOBALS) or sorted(codes) != list(range(CODES)):
        raise Unusable(f"{path}: lacks a global or a code")
    check_levels([codes[code][9] for code in range(CODES)], path)
    model["codes"] = codes
    return model


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--corner", default="an unnamed corner")
    parser.add_argument("--limit-codes", default="0,8,15,23,30,31")
    args = parser.parse_args()
    try:
        codes = [int(word) for word in args.limit_codes.split(",")]
        model, _ = fit(args.folder, codes)
    except (Unusable, ValueError) as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(params_text(model, f"Generated by model/fit_model.py from the block runs at {args.corner}."))
    return 0


if __name__ == "__main__":
    sys.exit(main())
