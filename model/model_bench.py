#!/usr/bin/env python3
"""Command bench 'model': block runs, the model's parameter file, and the model against the chain."""

import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
from measure import (Unusable, column, fundamental, p1db_figures, printed_value, pulse_figures,  # noqa: E402
                     read_table)
from netlist import pick, subcircuits  # noqa: E402
import fit_model  # noqa: E402

# The blocks' decks carry the extracted input stage, cells and buffer, and under the CI's
# load of seven corners side by side one took over 600 s.
SPICE_TIMEOUT = 1800

# The block and chain decks of one stage are independent, so they run side by side, each
# ngspice on one thread, the longest first; the codes of blocks_ac are split over several
# decks for that. An ngspice of the block decks holds up to 0.5 GB, and signoff runs the
# seven corners at once, so three run at a time: eight made 56 at once, and the CI's machine
# killed one.
WORKERS = 3
AC_DECKS = 8

# the runs of decks already simulated in this build, by the hash of their expanded text
CACHE = ROOT / "build" / "model_cache"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# the model's own run: a 1 mV sine at 100 MHz, noise off, its gain taken over the last 200 ns
SINE_AMPLITUDE = 1e-3
SINE_FREQUENCY = 100e6
SINE_STOP_NS = 300
SINE_FROM = 100e-9

# codes of the block transients, of the gain comparison and of the 1 dB comparison
LIMIT_CODES = (0, 8, 15, 23, 30, 31)
GAIN_CODES = (0, 15, 30, 31)
P1DB_CODES = (0, 31)

# differential nodes of blocks_ac, in the columns that the fit reads
BLOCK_NODES = (("f_src", "v(f_sp) - v(f_sn)"), ("f_s0", "v(f_s0p) - v(f_s0n)"), ("f_s1", "v(f_s1p) - v(f_s1n)"),
               ("b_s1", "v(b_s1p) - v(b_s1n)"), ("b_s2", "v(b_s2p) - v(b_s2n)"), ("b_s3", "v(b_s3p) - v(b_s3n)"),
               ("b_out", "v(b_outp) - v(b_outn)"), ("r_s0", "v(r_s0p) - v(r_s0n)"))

# the pulse of bench/pulse_drive.inc: its start and width, and the end of its run
PULSE_START = 10e-9
PULSE_WIDTH = 2e-9
PULSE_STOP_NS = 80

# block transients: the first segment's output peak at the measured node
BLOCK_FIRST_PEAK = 0.06

# The chain's stepped sine sits around the model's input 1 dB amplitude, with a first
# segment far below it for the small-signal gain.
CHAIN_STEPS = (0.1, 0.5, 0.71, 0.84, 1.0, 1.19, 1.41, 2.0, 4.0)
CHAIN_SEGMENT = 30e-9
CHAIN_SETTLE = 10e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Unusable(f"{name} is not set")
    return value


def vga_subcircuits():
    """vga, vga_core and vga_control from circuit/vga.spice, without its .include lines."""
    path = ROOT / "circuit" / "vga.spice"
    return pick(subcircuits(path.read_text()), ["vga", "vga_core", "vga_control"], path)


def expanded(path, seen=None):
    """The text of a deck file with every .include and .lib file's text in its place, read
    recursively, so that two decks that simulate the same thing give the same text wherever
    their run folders lie. A file that can't be read stays as its line."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return f"* again {path}\n"
    seen.add(path)
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
            target = Path(words[1].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            if target.is_file():
                parts.append(f"* {' '.join(words[2:])}\n" + expanded(target, seen))
                continue
        parts.append(line + "\n")
    return "".join(parts)


def deck_key(text):
    """The cache key of a deck's expanded text, with the run's ngspice settings."""
    return hashlib.sha256((SPICEINIT + text).encode()).hexdigest()


def written_tables(text):
    """The files that the wrdata lines of a deck's expanded text write."""
    return sorted({line.split()[1] for line in text.splitlines()
                   if line.split()[:1] == ["wrdata"] and len(line.split()) > 1})


def ngspice(folder, name, includes, body):
    """Write and run one deck; its log, or Unusable for any error.

    A deck whose expanded text was run before in this build is not run again: its log and its
    tables are copied from build/model_cache, where every clean run leaves them. A planted
    fault in the chain's top level leaves the block decks as they were, so their runs are taken
    from the clean run's cache, and the log says so."""
    deck = folder / f"{name}.sp"
    lines = [f"* {name}: model bench, written by model/model_bench.py"]
    lines += [f".include {path}" for path in includes]
    lines += [body, ".end", ""]
    deck.write_text("\n".join(lines))
    text = expanded(deck)
    tables = written_tables(text)
    cache = CACHE / deck_key(text)
    if (cache / "log").is_file() and all((cache / table).is_file() for table in tables):
        for table in tables:
            shutil.copyfile(cache / table, folder / table)
        log = (cache / "log").read_text()
        (folder / f"{name}.log").write_text(log)
        print(f"{name}: the run of an identical deck taken from {cache.relative_to(ROOT)}", file=sys.stderr)
        return log
    environment_copy = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment_copy,
                                capture_output=True, text=True, timeout=SPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise Unusable(f"{name}: ngspice ran past {SPICE_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise Unusable(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|aborted|too small|singular|no convergence|not found", line, re.IGNORECASE)]
    if bad:
        raise Unusable(f"{name}: {bad[0].strip()}")
    missing = [table for table in tables if not (folder / table).is_file()]
    if missing:
        raise Unusable(f"{name}: ngspice wrote no {missing[0]}")
    store = cache.with_name(cache.name + f".{os.getpid()}.{name}")
    store.mkdir(parents=True, exist_ok=True)
    for table in tables:
        shutil.copyfile(folder / table, store / table)
    (store / "log").write_text(log)
    try:
        store.rename(cache)
    except OSError:
        shutil.rmtree(store, ignore_errors=True)
    return log


def gain_error(model_db, chain_db):
    return abs(model_db - chain_db)


def swing_error(model_vppd, chain_vppd):
    """Magnitude in dB of the model's swing over the chain's."""
    if not (model_vppd > 0 and chain_vppd > 0):
        raise Unusable(f"a swing of {model_vppd} or {chain_vppd} V")
    return abs(20 * math.log10(model_vppd / chain_vppd))


def compile_model(folder):
    build = folder / "model_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model" / "vga_model.sv"),
                                  str(ROOT / "model" / "model_tb.sv")], capture_output=True, text=True, timeout=120)
    if compile_run.returncode != 0:
        raise Unusable(f"iverilog: {compile_run.stderr.strip()}")
    return build


def simulate_model(folder, params, code, name, extra):
    """The model's wave at one code; extra gives the amplitude or the steps."""
    wave = folder / f"{name}_wave"
    run = subprocess.run(["vvp", "-n", str(folder / "model_tb.vvp"), f"+vga_model_params={params}",
                          f"+code={code}", f"+frequency={SINE_FREQUENCY}", f"+wave={wave}"] + extra,
                         capture_output=True, text=True, timeout=300)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|ERROR", run.stdout + run.stderr):
        raise Unusable(f"vvp: the model run failed, see {name}.log")
    table = read_table(wave)
    return column(table, "time", wave), column(table, "vsrc", wave), column(table, "vout", wave)


def run_model(folder, params, code):
    """Gain in dB of the model at one code, from a 1 mV sine at 100 MHz."""
    time_axis, source, output = simulate_model(folder, params, code, f"model_gain_c{code}",
                                               [f"+amplitude={SINE_AMPLITUDE}", f"+stop_ns={SINE_STOP_NS}"])
    stop = SINE_STOP_NS * 1e-9 - 1e-11
    source = fundamental(time_axis, source, SINE_FREQUENCY, SINE_FROM, stop)
    output = fundamental(time_axis, output, SINE_FREQUENCY, SINE_FROM, stop)
    return 20 * math.log10(output / source)


def model_p1db(folder, params, code, steps, segment, settle, name):
    """The model's output 1 dB swing (Vppd) for a sine stepped through steps (peak volts)."""
    path = folder / f"{name}_steps"
    path.write_text("".join(f"{step:.6e}\n" for step in steps))
    segment_ns = int(round(segment * 1e9))
    time_axis, source, output = simulate_model(
        folder, params, code, name, [f"+steps={path}", f"+segment_ns={segment_ns}", f"+stop_ns={segment_ns * len(steps)}"])
    return p1db_figures(time_axis, source, output, SINE_FREQUENCY, segment, len(steps), settle)["vout_ppd"]


def in_parallel(jobs):
    """Each (function, arguments) of jobs on WORKERS threads; their results in order, or the
    first job's error once all have ended."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


def code_decks(count=fit_model.CODES, decks=AC_DECKS):
    """The codes from the top down, split into decks of nearly equal length."""
    codes = list(range(count - 1, -1, -1))
    return [codes[k * count // decks:(k + 1) * count // decks] for k in range(decks)]


def blocks_ac_control(codes):
    """Control section of one blocks_ac deck: at each code the blocks' AC, the DAC's level and
    the rms noise over 10 to 400 MHz (the front's referred to its source, the back's at its
    output and at its first cell's output)."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op", "setplot const",
             "let supply = op1.v(vdd)"]
    for code in codes:
        for bit in range(5):
            lines += [f"let level = {(code >> bit) & 1} * supply", f"alter vb{bit} dc = $&level"]
        lines += ["ac dec 20 1k 10g"]
        for name, node in BLOCK_NODES:
            lines += [f"let {name}_r = real({node})", f"let {name}_i = imag({node})"]
        lines += [f"wrdata blocks_c{code} " + " ".join(f"{name}_r {name}_i" for name, _ in BLOCK_NODES),
                  "destroy all", "setplot const",
                  "op", "let dac = v(vctrl)", f'echo "dac_level {code} $&dac"', "destroy all", "setplot const",
                  "noise v(f_s1p, f_s1n) vsig dec 10 10meg 400meg",
                  f'echo "front_noise {code} $&inoise_total"', "destroy all", "setplot const",
                  "noise v(b_outp, b_outn) vbp dec 10 10meg 400meg",
                  f'echo "back_noise {code} $&onoise_total"', "destroy all", "setplot const",
                  "noise v(b_s1p, b_s1n) vbp dec 10 10meg 400meg",
                  f'echo "first_cell_noise {code} $&onoise_total"', "destroy all", "setplot const"]
    return "\n".join(lines + [".endc"])


def dac_step_control():
    """Control section of dac_step: the DAC from code 31 to code 0 at 5 ns."""
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "tran 50p 60n",
                      "wrdata dac_step v(vctrl)", ".endc"])


def block_tran_control(amplitudes, rest=True):
    """Control section of a blocks_tran deck: the rest at the top code (where rest is set), then
    each code's stepped sines. amplitudes: {code: (front, back)} first-segment peaks at the two
    sources."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    if rest:
        lines += ["op", "let rest_out = v(p_outp) - v(p_outn)", "let rest_s3 = v(p_s3p) - v(p_s3n)",
                  "print rest_out rest_s3", "destroy all"]
    for code, (front, back) in sorted(amplitudes.items()):
        lines += [f"alterparam code = {code}", f"alterparam front_amp = {front:.6g}",
                  f"alterparam back_amp = {back:.6g}", "reset",
                  f"tran 100p {fit_model.P1DB_COUNT * fit_model.P1DB_SEGMENT:.6g}",
                  "linearize v(f_sp) v(f_sn) v(f_s1p) v(f_s1n) v(p_s1p) v(p_s1n) v(p_outp) v(p_outn)",
                  "let front_in = v(f_sp) - v(f_sn)", "let front_out = v(f_s1p) - v(f_s1n)",
                  "let back_in = v(p_s1p) - v(p_s1n)", "let back_out = v(p_outp) - v(p_outn)",
                  f"wrdata blocks_p1db_c{code} front_in front_out back_in back_out", "destroy all"]
    return "\n".join(lines + [".endc"])


def chain_tran_control(steps):
    """Control section of chain_tran: {code: [peak of each segment]}."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for code, levels in sorted(steps.items()):
        if len(levels) != len(CHAIN_STEPS):
            raise Unusable(f"{len(levels)} segments for code {code}, chain_tran holds {len(CHAIN_STEPS)}")
        lines.append(f"alterparam code = {code}")
        lines += [f"alterparam step{k} = {level:.6g}" for k, level in enumerate(levels)]
        lines += ["reset", f"tran 100p {len(levels) * CHAIN_SEGMENT:.6g}",
                  "linearize v(sp) v(sn) v(outp) v(outn)",
                  "let vsrc = v(sp) - v(sn)", "let vout = v(outp) - v(outn)",
                  f"wrdata chain_p1db_c{code} vsrc vout", "destroy all"]
    return "\n".join(lines + [".endc"])


def block_amplitudes(blocks, codes):
    """{code: (front, back)}: source peaks that put BLOCK_FIRST_PEAK on the front's first cell
    output and on the back's output, from each code's gains at 100 MHz (the back's source in
    blocks_ac is 1 V differential)."""
    amplitudes = {}
    for code in codes:
        frequency, values = blocks[code]
        front = fit_model.gain_at(frequency, values["f_s1"] / values["f_src"])
        back = fit_model.gain_at(frequency, values["b_out"])
        amplitudes[code] = (BLOCK_FIRST_PEAK / 10 ** (front / 20), BLOCK_FIRST_PEAK / 10 ** (back / 20))
    return amplitudes


def polarity(time, source, output, start=PULSE_START, width=PULSE_WIDTH):
    """+1 where the output's pulse has the source's sign, -1 where it is inverted: the sign of
    the two swings' product summed over the pulse and 5 ns after it."""
    window = [i for i, t in enumerate(time) if start <= t <= start + width + 5e-9]
    before = [i for i, t in enumerate(time) if start - 4e-9 <= t <= start - 0.5e-9]
    if len(window) < 10 or len(before) < 2:
        raise Unusable("too few points around the pulse")
    base_in = sum(source[i] for i in before) / len(before)
    base_out = sum(output[i] for i in before) / len(before)
    total = sum((source[i] - base_in) * (output[i] - base_out) for i in window)
    if not max(abs(output[i] - base_out) for i in window) > 1e-6:
        raise Unusable("no pulse at the output")
    return 1 if total > 0 else -1


def pulse_pair(folder, params, code):
    """Pulse figures and polarity of the chain's run (chain_pulse) and of the model driven by
    the same source. Each is read with its own polarity, so that an inverted chain is a
    disagreement and not a run that fails."""
    table = read_table(folder / "pulse")
    time_axis, source, output = column(table, "time"), column(table, "vsrc"), column(table, "vout")
    sign = polarity(time_axis, source, output)
    chain = pulse_figures(time_axis, source, [sign * v for v in output], PULSE_START, PULSE_WIDTH) | {"polarity": sign}
    path = folder / "pulse_source"
    path.write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time_axis, source)))
    time_axis, source, output = simulate_model(folder, params, code, "model_pulse",
                                               [f"+source={path}", f"+stop_ns={PULSE_STOP_NS}"])
    sign = polarity(time_axis, source, output)
    model = pulse_figures(time_axis, source, [sign * v for v in output], PULSE_START, PULSE_WIDTH) | {"polarity": sign}
    return chain, model


def input_at_1db(vout_ppd, gain_db):
    """Input peak of a sine whose output is vout_ppd at a gain 1 dB below gain_db."""
    return vout_ppd / 2 / 10 ** ((gain_db - 1) / 20)


def main():
    started = time.monotonic()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER") or "an unnamed corner"
    cells = Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    for path in (Path(header), Path(netlist), cells):
        if not path.is_file():
            raise Unusable(f"{path}: no such file")
    (folder / ".spiceinit").write_text(SPICEINIT)

    # block runs, and the chain's small signal beside them
    front = [header, netlist, ROOT / "model" / "blocks_front.inc"]
    includes = [header, netlist, cells, ROOT / "bench" / "drive.inc"]
    decks = code_decks()
    jobs = [(ngspice, (folder, "chain_pulse", includes + [ROOT / "model" / "chain_pulse.inc",
                                                       ROOT / "bench" / "pulse_drive.inc"], vga_subcircuits())),
            (ngspice, (folder, "chain_ac", includes + [ROOT / "model" / "chain_ac.inc"], vga_subcircuits())),
            (ngspice, (folder, "dac_step", front + [ROOT / "model" / "dac_step.inc"], dac_step_control()))]
    jobs += [(ngspice, (folder, f"blocks_ac_{k}", front + [ROOT / "model" / "blocks_ac.inc"], blocks_ac_control(codes)))
             for k, codes in enumerate(decks)]
    logs = in_parallel(jobs)
    chain = logs[1]
    (folder / "blocks_ac.log").write_text("".join(logs[3:]))
    blocks = fit_model.read_blocks(folder)
    amplitudes = block_amplitudes(blocks, LIMIT_CODES)
    logs = in_parallel([(ngspice, (folder, f"blocks_tran_c{code}",
                                   [header, netlist, ROOT / "model" / "blocks_tran.inc"],
                                   block_tran_control({code: amplitudes[code]}, rest=code == max(LIMIT_CODES))))
                        for code in LIMIT_CODES])
    rest_log = logs[LIMIT_CODES.index(max(LIMIT_CODES))]
    rest = {name: printed_value(rest_log, name, "blocks_tran") for name in ("rest_out", "rest_s3")}
    (folder / "blocks_figures").write_text("".join(f"{name} = {value!r}\n" for name, value in rest.items()))
    blocks_done = time.monotonic()

    # fit
    model, block_figures = fit_model.fit(folder, LIMIT_CODES)
    params = folder / "vga_model.params"
    params.write_text(fit_model.params_text(
        model, f"Generated by python3 model/model_bench.py (make model-params) from the block runs at {corner}."))
    model = fit_model.read_params(params)
    codes = model["codes"]
    top = max(codes)
    gains = [codes[code][0] for code in sorted(codes)]

    # the model in Icarus, noise off
    quiet = folder / "vga_model_quiet.params"
    silent = {code: row[:8] + (0.0,) + row[9:] for code, row in codes.items()}
    quiet.write_text(fit_model.params_text(model | {"codes": silent},
                                           f"Written by model/model_bench.py at {corner}: the parameters with noise off."))
    compile_model(folder)
    wide = [BLOCK_FIRST_PEAK * fit_model.P1DB_RATIO ** k for k in range(fit_model.P1DB_COUNT)]
    jobs = [(run_model, (folder, quiet, code)) for code in GAIN_CODES]
    jobs += [(model_p1db, (folder, quiet, code, [peak / 10 ** (codes[code][0] / 20) for peak in wide],
                           fit_model.P1DB_SEGMENT, fit_model.P1DB_SETTLE, f"model_wide_c{code}"))
             for code in P1DB_CODES]
    jobs += [(pulse_pair, (folder, quiet, top))]
    results = in_parallel(jobs)
    model_gains = dict(zip(GAIN_CODES, results[:len(GAIN_CODES)]))
    wide_swings = dict(zip(P1DB_CODES, results[len(GAIN_CODES):len(GAIN_CODES) + len(P1DB_CODES)]))
    chain_pulse, model_pulse = results[-1]
    chain_steps = {code: [factor * input_at_1db(wide_swings[code], codes[code][0]) for factor in CHAIN_STEPS]
                   for code in P1DB_CODES}

    # the whole chain's stepped sines, beside the model's
    jobs = [(model_p1db, (folder, quiet, code, steps, CHAIN_SEGMENT, CHAIN_SETTLE, f"model_p1db_c{code}"))
            for code, steps in chain_steps.items()]
    jobs += [(ngspice, (folder, f"chain_tran_c{code}", includes + [ROOT / "model" / "chain_tran.inc"],
                        vga_subcircuits() + "\n" + chain_tran_control({code: steps})))
             for code, steps in chain_steps.items()]
    results = in_parallel(jobs)
    model_swings = dict(zip(chain_steps, results[:len(chain_steps)]))
    chain_gains = {code: printed_value(chain, f"chain_db_c{code}", "chain_ac") for code in GAIN_CODES}
    sweep = read_table(folder / "chain_sweep", least=10)
    chain_low, chain_high = fit_model.band_edges(column(sweep, "frequency"), column(sweep, "gdb"))
    chain_swings = {}
    for code in P1DB_CODES:
        table = read_table(folder / f"chain_p1db_c{code}")
        chain_swings[code] = p1db_figures(column(table, "time"), column(table, "vsrc"), column(table, "vout"),
                                          SINE_FREQUENCY, CHAIN_SEGMENT, len(CHAIN_STEPS), CHAIN_SETTLE)["vout_ppd"]

    gain, f0, q, fhp = codes[top][:4]
    grid = [10 ** (3 + k / 100) for k in range(701)]
    model_low, model_high = fit_model.band_edges(grid, 20 * np.log10(np.abs(fit_model.model_response(grid, f0, q, fhp))))
    figures = {
        "gain_error_db": gain_error(model_gains[top], chain_gains[top]),
        "model_gain_db": model_gains[top],
        "chain_gain_db": chain_gains[top],
        "block_gain_db": gain,
    }
    for code in GAIN_CODES:
        figures[f"gain_error_c{code}_db"] = gain_error(model_gains[code], chain_gains[code])
        figures[f"model_gain_c{code}_db"] = model_gains[code]
        figures[f"chain_gain_c{code}_db"] = chain_gains[code]
    for code in P1DB_CODES:
        figures[f"p1db_error_c{code}_db"] = swing_error(model_swings[code], chain_swings[code])
        figures[f"model_p1db_c{code}_vppd"] = model_swings[code]
        figures[f"chain_p1db_c{code}_vppd"] = chain_swings[code]
    figures |= {
        "pulse_gain_error_db": gain_error(model_pulse["gain_db"], chain_pulse["gain_db"]),
        "pulse_peak_error_db": swing_error(model_pulse["peak_mv"], chain_pulse["peak_mv"]),
        "pulse_delay_error_ps": abs(model_pulse["delay_ps"] - chain_pulse["delay_ps"]),
        "pulse_polarity_error": int(model_pulse["polarity"] != chain_pulse["polarity"]),
        "model_pulse_gain_db": model_pulse["gain_db"],
        "chain_pulse_gain_db": chain_pulse["gain_db"],
        "model_pulse_delay_ps": model_pulse["delay_ps"],
        "chain_pulse_delay_ps": chain_pulse["delay_ps"],
        "model_range_db": gains[-1] - gains[0],
        "model_min_step_db": min(b - a for a, b in zip(gains, gains[1:])),
        "model_f_high_mhz": model_high / 1e6,
        "chain_f_high_mhz": chain_high / 1e6,
        "model_f_low_mhz": model_low / 1e6,
        "chain_f_low_mhz": chain_low / 1e6,
        "model_f0_mhz": f0 / 1e6,
        "model_q": q,
        "model_noise_c0_nv": codes[0][8] * 1e9,
        "model_noise_c31_nv": codes[top][8] * 1e9,
        "model_dac_tau_ns": model["dac_tau_s"] * 1e9,
        "model_offset_mv": model["offset_v"] * 1e3,
        "block_runs_s": blocks_done - started,
        "bench_s": time.monotonic() - started,
    }
    figures |= block_figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Unusable, OSError, subprocess.SubprocessError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
