#!/usr/bin/env python3
"""Command bench 'model': block runs, the model's parameter file, and the model against the chain."""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
from measure import Unusable, column, fundamental, printed_value, read_table  # noqa: E402
from netlist import pick, subcircuits  # noqa: E402
import fit_model  # noqa: E402

SPICE_TIMEOUT = 600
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


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise Unusable(f"{name} is not set")
    return value


def vga_subcircuits():
    """vga and vga_core from circuit/vga.spice, without its .include lines."""
    path = ROOT / "circuit" / "vga.spice"
    return pick(subcircuits(path.read_text()), ["vga", "vga_core"], path)


def ngspice(folder, name, includes, body):
    """Write and run one deck; its log, or Unusable for any error."""
    deck = folder / f"{name}.sp"
    lines = [f"* {name}: model bench, written by model/model_bench.py"]
    lines += [f".include {path}" for path in includes]
    lines += [body, ".end", ""]
    deck.write_text("\n".join(lines))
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
    return log


def gain_error(model_db, chain_db):
    return abs(model_db - chain_db)


def run_model(folder, params, code):
    """Gain in dB of the model at one code, from a 1 mV sine at 100 MHz."""
    build = folder / "model_tb.vvp"
    wave = folder / "model_wave"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model" / "vga_model.sv"),
                                  str(ROOT / "model" / "model_tb.sv")], capture_output=True, text=True, timeout=120)
    if compile_run.returncode != 0:
        raise Unusable(f"iverilog: {compile_run.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(build), f"+vga_model_params={params}",
                          f"+code={code}", f"+amplitude={SINE_AMPLITUDE}", f"+frequency={SINE_FREQUENCY}",
                          f"+stop_ns={SINE_STOP_NS}", f"+wave={wave}"],
                         capture_output=True, text=True, timeout=300)
    (folder / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|ERROR", run.stdout + run.stderr):
        raise Unusable("vvp: the model run failed, see model_tb.log")
    table = read_table(wave)
    time_axis = column(table, "time", wave)
    stop = SINE_STOP_NS * 1e-9 - 1e-11
    source = fundamental(time_axis, column(table, "vsrc", wave), SINE_FREQUENCY, SINE_FROM, stop)
    output = fundamental(time_axis, column(table, "vout", wave), SINE_FREQUENCY, SINE_FROM, stop)
    return 20 * math.log10(output / source)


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

    # block runs
    log = ngspice(folder, "blocks_ac", [header, netlist, ROOT / "model" / "blocks_ac.inc"], "")
    noise = printed_value(log, "model_vn", "blocks_ac")
    log = ngspice(folder, "blocks_tran", [header, netlist, ROOT / "model" / "blocks_tran.inc"], "")
    rest = {name: printed_value(log, name, "blocks_tran") for name in ("rest_out", "rest_s3")}
    (folder / "blocks_figures").write_text(f"model_vn = {noise!r}\n" + "".join(f"{name} = {value!r}\n" for name, value in rest.items()))
    blocks_done = time.monotonic()

    # fit
    model, block_figures = fit_model.fit(folder)
    params = folder / "vga_model.params"
    params.write_text(fit_model.params_text(
        model, f"Generated by python3 model/model_bench.py (make model-params) from the block runs at {corner}."))
    model = fit_model.read_params(params)
    codes = model["codes"]
    top = max(codes)
    gains = [codes[code][0] for code in sorted(codes)]

    # the model in Icarus at the top code
    quiet = folder / "vga_model_quiet.params"
    quiet.write_text(fit_model.params_text(model | {"noise_v_rthz": 0.0},
                                           f"Written by model/model_bench.py at {corner}: the parameters with noise off."))
    model_gain = run_model(folder, quiet, top)

    # the whole chain
    chain = ngspice(folder, "chain_ac", [header, netlist, cells, ROOT / "bench" / "drive.inc", ROOT / "model" / "chain_ac.inc"],
                    vga_subcircuits())
    chain_gain = printed_value(chain, "chain_db", "chain_ac")
    sweep = read_table(folder / "chain_sweep", least=10)
    chain_low, chain_high = fit_model.band_edges(column(sweep, "frequency"), column(sweep, "gdb"))

    gain, f0, q, fhp = codes[top]
    grid = [10 ** (3 + k / 100) for k in range(701)]
    model_low, model_high = fit_model.band_edges(grid, 20 * np.log10(np.abs(fit_model.model_response(grid, f0, q, fhp))))
    figures = {
        "gain_error_db": gain_error(model_gain, chain_gain),
        "model_gain_db": model_gain,
        "chain_gain_db": chain_gain,
        "block_gain_db": gain,
        "model_range_db": gains[-1] - gains[0],
        "model_min_step_db": min(b - a for a, b in zip(gains, gains[1:])),
        "model_f_high_mhz": model_high / 1e6,
        "chain_f_high_mhz": chain_high / 1e6,
        "model_f_low_mhz": model_low / 1e6,
        "chain_f_low_mhz": chain_low / 1e6,
        "model_f0_mhz": f0 / 1e6,
        "model_q": q,
        "model_noise_nv": model["noise_v_rthz"] * 1e9,
        "model_limit_v": model["limit_v"],
        "model_offset_mv": model["offset_v"] * 1e3,
        "block_runs_s": blocks_done - started,
        "bench_s": time.monotonic() - started,
    } | block_figures
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (Unusable, OSError, subprocess.SubprocessError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
