#!/usr/bin/env python3
"""Command bench sequencer: gain_sequencer in ngspice's d_cosim (Icarus) on the whole chain."""

import os
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from measure import Unusable, column, print_figures, printed_value, read_table  # noqa: E402
import sequencer_measure as measure  # noqa: E402
from netlist import pick, subcircuits  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# clock, reset and shot
PERIOD = 5e-9
CLOCK_DELAY = 1e-9
EDGE = 100e-12
RESET_RELEASE = 10e-9
SHOT = 40e-9
SHOT_WIDTH = 20e-9

# the RTL's default ramp with the last code that bench/sequencer_cosim.sv writes, and the shot latency
IDLE_CODE = 31
RAMP = [3 + 4 * step for step in range(7)] + [30]
DWELL = 12
LATENCY = 3

# pulses: one early in each step, inside the DAC's settling, and one after it
EARLY_DELAY = 3e-9
EARLY_STAGGER = 1e-9
EARLY_SETTLE = 2e-9
PULSE_DELAY = 26e-9
PULSE_STAGGER = 2e-9
PULSE_WIDTH = 2e-9
PULSE_EDGE = 0.3e-9
PULSE_HEIGHT = 0.5e-3
COMMON_MODE = 1.1

STOP = SHOT + 505e-9
MAX_STEP = 40e-12
OFFSET = 3e-3

# bridges, d_cosim and the sequencer's own output edge
BRIDGE_DELAY = 50e-12
COSIM_DELAY = 350e-12
CODE_EDGE = 100e-12

FAILURES = ("mismatched XSPICE", "Cannot open", "failed to load", "Timestep too small",
            "simulation(s) aborted", "No such file", "Unable to find definition")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set; run through signoff sim")
    folder = Path(os.environ["SIGNOFF_DIR"])
    return folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"])


# netlists

def offset_chain(blocks, offset):
    """vga as vga_offset, with a source of offset volts between s3n and the offset loop's senp input."""
    for name in ("vga", "vga_core"):
        if name not in blocks:
            raise BenchError(f"no subcircuit {name} to build vga_offset from")
    core_ports = blocks["vga_core"][0].split()[2:]
    lines, placed = [], 0
    for line in blocks["vga"]:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = line.replace(" vga ", " vga_offset ", 1)
        elif words and words[-1] == "vga_core":
            ports = words[1:-1]
            if len(ports) != len(core_ports):
                raise BenchError("the vga_core instance in vga does not match its port list")
            where = core_ports.index("senp")
            if ports[where] != "s3n":
                raise BenchError(f"vga ties senp to {ports[where]}, not to s3n")
            ports[where] = "senp_offset"
            line = " ".join([words[0]] + ports + ["vga_core"]) + f"\nvos senp_offset s3n dc {offset:g}"
            placed += 1
        elif words and words[0].lower() == ".ends":
            line = ".ends vga_offset"
        lines.append(line)
    if placed != 1:
        raise BenchError(f"vga holds {placed} vga_core instances, not one")
    return "\n".join(lines) + "\n"


def write_netlists(folder):
    chain = subcircuits((ROOT / "circuit/vga.spice").read_text())
    text = pick(chain, ["vga", "vga_core", "vga_control"], "circuit/vga.spice")
    text += offset_chain(chain, OFFSET)
    (folder / "sequencer_chain.spice").write_text("* vga, vga_core and vga_control from circuit/vga.spice, and vga_offset\n" + text)
    if not CELLS.is_file():
        raise BenchError(f"{CELLS}: no such file")
    cells = subcircuits(CELLS.read_text())
    text = pick(cells, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2"], CELLS)
    (folder / "sequencer_cells.spice").write_text("* kit cells from sky130_fd_sc_hd\n" + text)


# timing

def step_starts():
    """Expected start of each step: the code moves two edges after the first edge that
    samples the shot, and each later step DWELL cycles after the one before, step 0 being
    LATENCY cycles short."""
    shot = SHOT + EDGE / 2
    edge = CLOCK_DELAY + EDGE / 2
    while edge <= shot:
        edge += PERIOD
    first = edge + (LATENCY - 1) * PERIOD
    return [first] + [first + (DWELL - LATENCY + DWELL * (step - 1)) * PERIOD for step in range(1, len(RAMP))]


def pulse_starts():
    return [start + PULSE_DELAY + step * PULSE_STAGGER for step, start in enumerate(step_starts())]


def early_pulse_starts():
    return [start + EARLY_DELAY + step * EARLY_STAGGER for step, start in enumerate(step_starts())]


def pulse_source(sign, starts):
    points = [(0, COMMON_MODE)]
    for start in sorted(starts):
        top = COMMON_MODE + sign * PULSE_HEIGHT
        points += [(start, COMMON_MODE), (start + PULSE_EDGE, top),
                   (start + PULSE_WIDTH, top), (start + PULSE_WIDTH + PULSE_EDGE, COMMON_MODE)]
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


# decks

def preamble(title, header, netlist, folder):
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {folder / 'sequencer_chain.spice'}\n"
            f".include {folder / 'sequencer_cells.spice'}\n\n")


def transient_deck(header, netlist, folder, supply, chain, table, pulses, max_step=MAX_STEP):
    half = supply / 2
    drive = [f"xinv{bit} n{bit} 0 0 vddd vddd c{bit} sky130_fd_sc_hd__inv_1\n"
             f"xbuf{bit} c{bit} 0 0 vddd vddd b{bit} sky130_fd_sc_hd__buf_2" for bit in range(5)]
    return preamble(f"sequencer transient, {chain}", header, netlist, folder) + f"""\
vdd vdd 0 dc {supply:g}
vddd vddd 0 dc {supply:g}
ibias vdd ibias 100u
rbias vdd ibias 1meg
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 {chain}
xcsp outp 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcsn outn 0 sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* transimpedance stage model
vsp sp 0 pwl({pulse_source(+1, pulses)})
vsn sn 0 pwl({pulse_source(-1, pulses)})
rsp sp inp 100
rsn sn inn 100

* clock, reset and shot through 50 Ohm
vclk clk_source 0 pulse(0 {supply:g} {CLOCK_DELAY:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})
vrst rst_source 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} {supply:g})
vshot shot_source 0 pwl(0 0 {SHOT:g} 0 {SHOT + EDGE:g} {supply:g} {SHOT + SHOT_WIDTH:g} {supply:g} {SHOT + SHOT_WIDTH + EDGE:g} 0)
rclk clk_source clk 50
rrst rst_source rst_n 50
rshot shot_source shot 50

* One threshold per bridge, because a bridge between two thresholds passes an unknown that
* Verilog counts as a second edge.
abridge [rst_n shot clk] [drst dshot dclk] control_bridge
.model control_bridge adc_bridge in_low={half:g} in_high={half:g} rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}

aseq [drst dshot dclk] [dn4 dn3 dn2 dn1 dn0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["{folder / 'sequencer_cosim'}"] delay={COSIM_DELAY:g}

* The code leaves the wrapper inverted and kit inverters restore it. d_cosim's outputs are
* zero at the operating point, so the chain's operating point is taken at code 31, the reset code.
acode [dn0 dn1 dn2 dn3 dn4] [n0 n1 n2 n3 n4] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={supply:g} t_rise={CODE_EDGE:g} t_fall={CODE_EDGE:g}
{chr(10).join(drive)}

.control
set wr_singlescale
set wr_vecnames
tran {max_step:g} {STOP:g}
let tran_end = time[length(time) - 1]
echo "tran_end = $&tran_end"
linearize v(sp) v(sn) v(outp) v(outn) v(b0) v(b1) v(b2) v(b3) v(b4)
let vsrc = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let bit0 = v(b0)
let bit1 = v(b1)
let bit2 = v(b2)
let bit3 = v(b3)
let bit4 = v(b4)
wrdata {folder / table} vsrc vout bit0 bit1 bit2 bit3 bit4
.endc
.end
"""


def ac_deck(header, netlist, folder, supply):
    lines = []
    for code in RAMP:
        lines += [f"alter vc{bit} dc = {supply * (code >> bit & 1):g}" for bit in range(5)]
        lines += ["ac lin 1 100meg 100meg", "let gain = vdb(outp, outn)",
                  f"wrdata {folder / f'sequencer_ac_c{code}'} gain", "destroy all"]
    body = "\n".join(lines)
    return preamble("sequencer ac, the ramp's codes through the kit buffers", header, netlist, folder) + f"""\
.include {ROOT / 'bench/drive.inc'}
xdut inp inn outp outn b0 b1 b2 b3 b4 ibias vdd 0 vga

vsp sp 0 dc {COMMON_MODE} ac 0.5
vsn sn 0 dc {COMMON_MODE} ac -0.5

.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


# runs

def run(command, folder, log, what):
    started = clock.time()
    with open(folder / log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    seconds = clock.time() - started
    print(f"sequencer: {what} took {seconds:.0f} s", file=sys.stderr)
    text = (folder / log).read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit {result.returncode}, see {folder / log}")
    for failure in FAILURES:
        if failure.lower() in text.lower():
            raise BenchError(f"{what}: '{failure}' in {folder / log}")
    return seconds


def simulate(deck, folder, name):
    (folder / f"{name}.sp").write_text(deck)
    return run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", name)


def transient_table(folder, name, supply):
    # linearize runs on to the stop time even after an aborted run, so the run's own end is read
    end = printed_value((folder / f"{name}.log").read_text(errors="replace"), "tran_end", f"{name}.log")
    if not end >= STOP * 0.999:
        raise Unusable(f"{name} ends at {end:g} s, before {STOP:g} s")
    table = read_table(folder / name)
    time = column(table, "time", name)
    bits = [column(table, f"bit{bit}", name) for bit in range(5)]
    first, changes = measure.code_steps(time, bits, supply)
    if first != 31:
        raise Unusable(f"{name}: the code starts at {first}, not at the reset code 31")
    return time, column(table, "vsrc", name), column(table, "vout", name), changes


def ramp_steps(changes, name):
    steps = measure.ramp_steps(changes, SHOT + EDGE / 2, IDLE_CODE)
    if len(steps) < len(RAMP):
        raise Unusable(f"{name}: {len(steps)} code steps after the shot, the ramp has {len(RAMP)}")
    return steps[:len(RAMP)]


def figures(folder, supply):
    gains = {}
    for code in RAMP:
        name = f"sequencer_ac_c{code}"
        table = read_table(folder / name, least=1)
        if column(table, "frequency", name) != [100e6]:
            raise Unusable(f"{name} holds no single point at 100 MHz")
        gains[code] = column(table, "gain", name)[0]

    time, source, output, changes = transient_table(folder, "sequencer_tran", supply)
    shot = SHOT + EDGE / 2
    result = {"steps": len(measure.ramp_steps(changes, shot, IDLE_CODE))}
    steps = ramp_steps(changes, "sequencer_tran")
    pulses = pulse_starts()
    for number, (start, code) in enumerate(steps):
        result[f"code_step{number}"] = code
        result[f"start_step{number}_ns"] = 1e9 * (start - shot)
    rows = measure.pulse_gains(time, source, output, steps, pulses, PULSE_WIDTH, gains)
    for number, (code, gain, ac_gain, error) in enumerate(rows):
        result[f"gain_step{number}_db"] = gain
        result[f"ac_gain_step{number}_db"] = ac_gain
        result[f"gain_error_step{number}_db"] = error
    result["gain_error_db"] = abs(measure.worst([row[3] for row in rows]))

    # Early pulses are printed only: they show how far the DAC has settled, which no row bounds.
    # A step whose early pulse rides on the code step's own settling cannot be read as a pulse,
    # and is said so in the log instead of printing a figure.
    early = early_pulse_starts()
    errors = []
    for number, (step, pulse, later) in enumerate(zip(steps, early, pulses)):
        result[f"early_delay_step{number}_ns"] = 1e9 * (pulse - step[0])
        try:
            row = measure.pulse_gains(time, source, output, [step], [pulse], PULSE_WIDTH, gains,
                                      settle=EARLY_SETTLE, next_pulses=[later])[0]
        except Unusable as error:
            print(f"sequencer: early pulse of step {number} (code {step[1]}) not read: {error}", file=sys.stderr)
            continue
        result[f"early_gain_error_step{number}_db"] = row[3]
        errors.append(row[3])
    if errors:
        result["early_gain_error_db"] = abs(measure.worst(errors))

    time, source, output, changes = transient_table(folder, "sequencer_offset", supply)
    steps = ramp_steps(changes, "sequencer_offset")
    before, shifts = measure.baselines(time, output, shot, steps, pulses)
    result["baseline_before_mv"] = 1000 * before
    for number, shift in enumerate(shifts):
        result[f"baseline_step{number}_mv"] = 1000 * shift
    result["baseline_mv"] = 1000 * abs(measure.worst(shifts))
    return result


def main():
    try:
        folder, header, netlist, supply = environment()
        folder.mkdir(parents=True, exist_ok=True)

        # stale tables of an earlier run in the same folder would stand in for a failed one
        for path in folder.glob("sequencer_*"):
            path.unlink()

        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        run(["iverilog", "-g2012", "-o", str(folder / "sequencer_cosim"),
             str(ROOT / "bench/sequencer_cosim.sv"), str(ROOT / "rtl/gain_sequencer.sv")],
            folder, "iverilog.log", "iverilog")
        write_netlists(folder)
        simulate(ac_deck(header, netlist, folder, supply), folder, "sequencer_ac")
        simulate(transient_deck(header, netlist, folder, supply, "vga", "sequencer_tran",
                                early_pulse_starts() + pulse_starts()), folder, "sequencer_tran")
        simulate(transient_deck(header, netlist, folder, supply, "vga_offset", "sequencer_offset",
                                pulse_starts()), folder, "sequencer_offset")
        result = figures(folder, supply)
    except (BenchError, Unusable, OSError, ValueError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
