#!/usr/bin/env python3
"""Parameter file of the real-number model (model/vga_model.sv) from the block runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
from measure import Unusable, column, first_crossing, interpolate, p1db_figures, read_table  # noqa: E402

CODES = 32
REFERENCE = 100e6
FIT_FLOOR_DB = -4.5

# stepped sine of model/blocks_tran.inc
P1DB_FREQUENCY = 100e6
P1DB_SEGMENT = 30e-9
P1DB_COUNT = 14
P1DB_SETTLE = 10e-9

COLUMNS = ("f_src", "f_s0", "f_s1", "b_s1", "b_s2", "b_s3", "b_out", "r_s0")
FIGURES = ("model_vn", "rest_out", "rest_s3")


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
    """{code: (gain at the reference in dB, f0, Q, high-pass corner)} for every code."""
    rows = {}
    for code, (frequency, values) in blocks.items():
        forward, loop = chain_of_blocks(values)
        closed = closed_loop(forward, loop)
        f0, q = fit_low_pass(frequency, forward)
        rows[code] = (gain_at(frequency, closed), f0, q, high_pass_corner(frequency, loop))
    return rows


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


def fit(folder):
    """Everything the parameter file holds, and the figures behind it."""
    folder = Path(folder)
    blocks = read_blocks(folder)
    figures = read_figures(folder / "blocks_figures")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise Unusable(f"blocks_figures lacks {' '.join(missing)}")
    rows = fit_codes(blocks)

    table = read_table(folder / "blocks_p1db")
    compression = p1db_figures(column(table, "time"), column(table, "vsrc"), column(table, "vout"),
                               P1DB_FREQUENCY, P1DB_SEGMENT, P1DB_COUNT, P1DB_SETTLE)

    # The loop cancels what reaches s3, so the buffer's own offset is what stays at the output.
    frequency, values = blocks[CODES - 1]
    buffer_dc = (values["b_out"][0] / values["b_s3"][0]).real
    offset = figures["rest_out"] - buffer_dc * figures["rest_s3"]

    if not figures["model_vn"] >= 0:
        raise Unusable(f"a noise density of {figures['model_vn']}")
    model = {
        "reference_hz": REFERENCE,
        "limit_v": limit_from_p1db(compression["vout_ppd"]),
        "noise_v_rthz": figures["model_vn"],
        "offset_v": offset,
        "codes": rows,
    }
    forward, loop = chain_of_blocks(values)
    block_low, block_high = band_edges(frequency, 20 * np.log10(np.abs(closed_loop(forward, loop))))
    return model, {"block_p1db_vppd": compression["vout_ppd"], "block_f_low_mhz": block_low / 1e6,
                   "block_f_high_mhz": block_high / 1e6}


# parameter file

def params_text(model, first_line):
    lines = [f"# {first_line}",
             "# code gain_db f0_hz q fhp_hz",
             f"reference_hz {model['reference_hz']:.6g}",
             f"limit_v {model['limit_v']:.6g}",
             f"noise_v_rthz {model['noise_v_rthz']:.6g}",
             f"offset_v {model['offset_v']:.6g}"]
    for code in range(CODES):
        gain, f0, q, fhp = model["codes"][code]
        lines.append(f"code {code} {gain:.4f} {f0:.6g} {q:.4f} {fhp:.6g}")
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
            if words[0] == "code" and len(words) == 6:
                code = int(words[1])
                if not 0 <= code < CODES or code in codes:
                    raise ValueError
                codes[code] = tuple(float(word) for word in words[2:])
            elif words[0] in ("reference_hz", "limit_v", "noise_v_rthz", "offset_v") and len(words) == 2:
                if words[0] in model:
                    raise ValueError
                model[words[0]] = float(words[1])
            else:
                raise ValueError
        except ValueError:
            raise Unusable(f"{path}:{number}: garbled line {line!r}") from None
    if len(model) != 4 or sorted(codes) != list(range(CODES)):
        raise Unusable(f"{path}: lacks a global or a code")
    model["codes"] = codes
    return model


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--corner", default="an unnamed corner")
    args = parser.parse_args()
    try:
        model, _ = fit(args.folder)
    except Unusable as error:
        print(f"fit_model: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(params_text(model, f"Generated by model/fit_model.py from the block runs at {args.corner}."))
    return 0


if __name__ == "__main__":
    sys.exit(main())
