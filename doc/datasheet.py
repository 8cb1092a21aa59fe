#!/usr/bin/env python3
"""Datasheet tables and plots from one sign-off run's folder."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

from measure import Unusable, column, fundamental, interpolate, read_table  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "ss_hot_rlow", "ff_cold_rhigh"]

# Benches that run the chain on the cell's schematic; every other chain bench runs the
# extracted netlists of the drawn blocks (the three cells, the input stage and the buffer).
SCHEMATIC_BENCHES = {"ac_cc", "pulse_cc", "neutral", "neutral_band", "stability"}
EXTRACTED = "extracted blocks"
LOGIC_BENCHES = {"logic": "RTL, Icarus", "flow": "stock flow, sky130hd"}


def netlist_of(bench):
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if bench == "model":
        return f"model against {EXTRACTED}"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    return EXTRACTED


# rows and their limits

def read_rows(configurations):
    rows = []
    for path in configurations:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise Unusable(f"{path}: a [[spec]] without name or figure")
            rows.append(spec)
    return rows


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts) or "recorded"
    if spec.get("stretch"):
        text += " (stretch)"
    return f"{text} {unit}".strip()


def read_values(path):
    """{row: {where: value}} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise Unusable(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise Unusable(f"{path}: no row, where and value columns")
        for line in reader:
            if line["value"] in ("", None):
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise Unusable(f"{path}: value {line['value']!r} of {line['row']} is not a number")
            values.setdefault(line["row"], {})[line["where"]] = value
    if not values:
        raise Unusable(f"{path}: no values")
    return values


def worst(spec, numbers):
    """The value nearest the row's limit: the least under a min, the greatest under a max."""
    if not numbers:
        return None
    if "min" in spec:
        return min(numbers)
    return max(numbers)


def corner_of(where):
    return where.split()[0]


def format_value(value):
    if value is None:
        return ""
    if value != 0 and (abs(value) >= 1000 or abs(value) < 0.01):
        return f"{value:.3g}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def results_table(rows, values):
    """An RST list-table of every row: limit, the value at each corner and the netlist."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Limit",
    ]
    lines += [f"     - {corner}" for corner in CORNERS]
    lines += ["     - Other runs", "     - Netlist"]
    for spec in rows:
        measured = values.get(spec["name"], {})
        bench = spec["figure"].split(".")[0]
        cells = []
        for corner in CORNERS:
            numbers = [value for where, value in measured.items()
                       if where == corner or where.startswith(corner + " sample")]
            cells.append(format_value(worst(spec, numbers)))
        others = sorted({where for where in measured if corner_of(where) not in CORNERS or " vdd=" in where})
        other_text = ", ".join(f"{where}: {format_value(measured[where])}" for where in others)
        samples = [where for where in measured if " sample " in where]
        if samples:
            other_text = (other_text + "; " if other_text else "") + f"worst of {len(samples)} samples"
        if not measured:
            other_text = "not measured"
        about = spec.get("about", spec["name"]).replace("|", "\\|")
        lines += [f"   * - {about} (``{spec['name']}``)",
                  f"     - {limit_text(spec)}"]
        lines += [f"     - {cell}" for cell in cells]
        lines += [f"     - {other_text}", f"     - {netlist_of(bench)}"]
    return "\n".join(lines) + "\n"


# gain law

def gain_at(path, frequency=100e6):
    table = read_table(path)
    return interpolate(column(table, "frequency", path), column(table, "gdb", path), frequency, log_x=True)


def gain_law(runs):
    """{corner: [gain at 100 MHz of codes 0 to 31]} from the ac bench's tables."""
    law = {}
    for corner in CORNERS:
        folder = Path(runs) / "ac" / corner
        law[corner] = [gain_at(folder / f"ac_c{code}") for code in range(32)]
    return law


def gain_law_table(law):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Code",
        "     - tt (dB)",
        "     - least (dB)",
        "     - greatest (dB)",
    ]
    for code in range(32):
        gains = [law[corner][code] for corner in CORNERS]
        lines += [f"   * - {code}", f"     - {law['tt'][code]:.2f}",
                  f"     - {min(gains):.2f}", f"     - {max(gains):.2f}"]
    return "\n".join(lines) + "\n"


# plots

def figure(plt, title):
    fig, axis = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path}")


def plot_gain_law(plt, law, path):
    fig, axis = figure(plt, "Gain at 100 MHz per code (ac, extracted blocks)")
    for corner in CORNERS:
        axis.plot(range(32), law[corner], marker=".", linewidth=1, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=7, ncol=2)
    save(fig, path)


def plot_response(plt, runs, path, codes=(0, 7, 15, 23, 31)):
    fig, axis = figure(plt, "Frequency response at tt (ac, extracted blocks)")
    for code in codes:
        name = Path(runs) / "ac" / "tt" / f"ac_c{code}"
        table = read_table(name)
        axis.semilogx(column(table, "frequency", name), column(table, "gdb", name), label=f"code {code}")
    axis.set_xlim(1e4, 2e10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=7)
    save(fig, path)


def plot_noise(plt, runs, path, corners=("tt", "ss_hot")):
    fig, axis = figure(plt, "Input-referred noise, top code (noise, extracted blocks)")
    for corner in corners:
        name = Path(runs) / "noise" / corner / "noise_density"
        table = read_table(name)
        density = [1e9 * value for value in column(table, "inoise_spectrum", name)]
        axis.loglog(column(table, "frequency", name), density, label=corner)
    axis.axvspan(10e6, 400e6, color="grey", alpha=0.15, label="10 to 400 MHz")
    axis.set_xlim(1e6, 3e9)
    axis.set_ylim(1, 100)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("density (nV/rtHz)")
    axis.legend(fontsize=7)
    save(fig, path)


def compression_curve(name, frequency=100e6, segment=40e-9, count=15, settle=20e-9):
    table = read_table(name)
    time = column(table, "time", name)
    source = column(table, "vsrc", name)
    output = column(table, "vout", name)
    points = []
    for k in range(count):
        start, stop = k * segment + settle, (k + 1) * segment
        points.append((fundamental(time, source, frequency, start, stop),
                       fundamental(time, output, frequency, start, stop)))
    return points


def plot_compression(plt, runs, path, corners=("tt", "ss_cold", "ff_cold")):
    fig, axis = figure(plt, "Output at 100 MHz, top code (p1db, extracted blocks)")
    for corner in corners:
        points = compression_curve(Path(runs) / "p1db" / corner / "p1db_c31")
        axis.loglog([2e3 * a for a, _ in points], [2 * b for _, b in points], marker=".", label=corner)
    axis.set_xticks([2, 5, 10, 20, 50])
    axis.set_yticks([0.2, 0.5, 1, 2])
    for scale in (axis.xaxis, axis.yaxis):
        scale.set_major_formatter(plt.FormatStrFormatter("%g"))
        scale.set_minor_formatter(plt.NullFormatter())
    axis.set_xlabel("input (mVppd)")
    axis.set_ylabel("output (Vppd)")
    axis.legend(fontsize=7)
    save(fig, path)


def plot_pulse(plt, runs, path, corners=("tt", "ss_hot_rlow", "ff_cold_rhigh")):
    fig, axis = figure(plt, "1 mV, 2 ns pulse, top code (pulse, extracted blocks)")
    for corner in corners:
        name = Path(runs) / "pulse" / corner / "pulse"
        table = read_table(name)
        time = column(table, "time", name)
        output = column(table, "vout", name)
        base = output[0]
        axis.plot([1e9 * t for t in time], [1e3 * (v - base) for v in output], linewidth=1, label=corner)
    axis.set_xlim(5, 30)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output (mV)")
    axis.legend(fontsize=7)
    save(fig, path)


def plot_sequencer(plt, runs, path, corner="tt"):
    name = Path(runs) / "sequencer" / corner / "sequencer_tran"
    table = read_table(name)
    time = [1e9 * t for t in column(table, "time", name)]
    output = column(table, "vout", name)
    bits = [column(table, f"bit{bit}", name) for bit in range(5)]
    supply = max(bits[4])
    code = [sum((1 << bit) for bit in range(5) if bits[bit][i] > supply / 2) for i in range(len(time))]
    fig, axis = figure(plt, f"Sequencer in d_cosim on the whole chain, {corner} (sequencer)")
    axis.plot(time, [1e3 * (v - output[0]) for v in output], linewidth=0.8, label="output (mV)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("output (mV)")
    second = axis.twinx()
    second.step(time, code, where="post", color="tab:red", linewidth=1)
    second.set_ylabel("code", color="tab:red")
    second.set_ylim(0, 33)
    save(fig, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/vga/spec", help="a signoff run's spec folder")
    parser.add_argument("--out", default="doc", help="where the tables and plots go")
    parser.add_argument("--tables-only", action="store_true")
    options = parser.parse_args(arguments)

    runs = Path(options.runs)
    out = Path(options.out)
    rows = read_rows([ROOT / "signoff" / "vga.limits.toml", ROOT / "signoff" / "vga.toml"])
    values = read_values(runs / "values.csv")
    law = gain_law(runs)

    header = (".. Generated by doc/datasheet.py from one run of signoff run signoff/vga.toml;\n"
              ".. make datasheet remakes it. Do not edit by hand.\n\n")
    (out / "datasheet_results.inc").write_text(header + results_table(rows, values))
    (out / "datasheet_gain_law.inc").write_text(header + gain_law_table(law))
    print(f"wrote {out / 'datasheet_results.inc'} and {out / 'datasheet_gain_law.inc'}")
    if options.tables_only:
        return 0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = out / "plots"
    plots.mkdir(exist_ok=True)
    plot_gain_law(plt, law, plots / "gain_law.png")
    plot_response(plt, runs, plots / "response.png")
    plot_noise(plt, runs, plots / "noise.png")
    plot_compression(plt, runs, plots / "compression.png")
    plot_pulse(plt, runs, plots / "pulse.png")
    plot_sequencer(plt, runs, plots / "sequencer.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Unusable as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
