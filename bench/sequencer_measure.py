"""Figures of the sequencer bench: code steps from the bit waveforms, each pulse's gain against
its code's gain, and the output baseline at each step."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import Unusable, ascending, mean_between, pulse_figures  # noqa: E402,F401

BITS = 5


def crossings(time, values, level):
    """(time, new state) at each crossing of level, interpolated between points."""
    events = []
    for i in range(1, len(time)):
        before, after = values[i - 1] >= level, values[i] >= level
        if before != after:
            share = (level - values[i - 1]) / (values[i] - values[i - 1])
            events.append((time[i - 1] + share * (time[i] - time[i - 1]), after))
    return events


def code_steps(time, bits, supply, glitch=1e-9):
    """(code at the start, [(time, code)] of each change) from the DAC's input bits, b0 first.

    A bit is read at half supply. Bits that cross within glitch of a first crossing count as
    one step, so the skew between the bits of one code change gives no step of its own, and a
    cluster that ends on the code it started from is no step at all. A bit that dwells between
    a fifth and four fifths of the supply for longer than glitch is no logic level."""
    if len(bits) != BITS:
        raise Unusable(f"{len(bits)} bit waveforms, the code has {BITS}")
    ascending(time, "time")
    for number, values in enumerate(bits):
        if len(values) != len(time):
            raise Unusable(f"bit {number} has {len(values)} points against {len(time)} times")
        dwell = 0.0
        for i in range(1, len(time)):
            if all(0.2 * supply < v < 0.8 * supply for v in (values[i - 1], values[i])):
                dwell += time[i] - time[i - 1]
                if dwell > glitch:
                    raise Unusable(f"bit {number} sits near {values[i]:.3g} V at {time[i]:g} s, no logic level")
            else:
                dwell = 0.0

    state = [values[0] >= supply / 2 for values in bits]
    first = sum(1 << number for number, high in enumerate(state) if high)
    events = sorted((t, number, high) for number, values in enumerate(bits)
                    for t, high in crossings(time, values, supply / 2))

    changes, code, index = [], first, 0
    while index < len(events):
        start = events[index][0]
        while index < len(events) and events[index][0] - start <= glitch:
            _, number, high = events[index]
            state[number] = high
            index += 1
        new = sum(1 << number for number, high in enumerate(state) if high)
        if new != code:
            changes.append((start, new))
            code = new
    return first, changes


def steps_after(changes, shot, span=500e-9):
    """The code changes later than the shot and at most span after it."""
    return [(t, code) for t, code in changes if shot < t <= shot + span]


def ramp_steps(changes, shot, idle, span=500e-9):
    """The code changes later than the shot and at most span after it, up to the first return
    to the idle code, which is no step of the ramp."""
    steps = []
    for t, code in steps_after(changes, shot, span):
        if code == idle:
            break
        steps.append((t, code))
    return steps


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise Unusable("nothing to pick the worst of")
    return max(values, key=abs)


def window(time, *columns, start, stop):
    """The points between start and stop of time and of each column."""
    picked = [i for i, t in enumerate(time) if start <= t <= stop]
    return [[values[i] for i in picked] for values in (time,) + columns]


def pulse_gains(time, source, output, steps, pulses, width, ac_gains, settle=10e-9, response=15e-9,
                next_pulses=None, lead=5e-9):
    """Per step: (code, pulse gain, AC gain of that code, difference), all in dB.

    steps: [(start, code)] of the ramp, in order; pulses: the start of the pulse at each step;
    next_pulses: a later pulse in each step, whose window opens lead before it.
    A pulse that starts less than settle after its step, or whose response is not over a
    response time before the next step or the next pulse's window, or a code without an AC
    gain, is an error."""
    if len(pulses) != len(steps) or (next_pulses is not None and len(next_pulses) != len(steps)):
        raise Unusable(f"{len(pulses)} pulses for {len(steps)} steps")
    results = []
    for number, ((start, code), pulse) in enumerate(zip(steps, pulses)):
        stop = steps[number + 1][0] if number + 1 < len(steps) else math.inf
        if next_pulses is not None:
            stop = min(stop, next_pulses[number] - lead)
        if not start + settle <= pulse or pulse + width + response > stop:
            raise Unusable(f"the pulse at {pulse:g} s does not lie inside step {number} ({start:g} to {stop:g} s)")
        if code not in ac_gains:
            raise Unusable(f"step {number} holds code {code}, which has no AC gain")
        picked = window(time, source, output, start=pulse - lead, stop=pulse + width + 10e-9)
        gain = pulse_figures(*picked, pulse, width, ring_from=0.5e-9, ring_to=2e-9)["gain_db"]
        results.append((code, gain, ac_gains[code], gain - ac_gains[code]))
    return results


def baselines(time, output, shot, steps, pulses, settle=10e-9, guard=1e-9, before=15e-9):
    """(mean output over the before window up to the shot, [mean at each step less that]).

    Each step's window runs from settle after its code step to guard before its pulse."""
    if len(pulses) != len(steps):
        raise Unusable(f"{len(pulses)} pulses for {len(steps)} steps")
    reference = mean_between(time, output, shot - before, shot)
    shifts = []
    for number, ((start, _), pulse) in enumerate(zip(steps, pulses)):
        if start + settle >= pulse - guard:
            raise Unusable(f"step {number} leaves no quiet window before its pulse")
        shifts.append(mean_between(time, output, start + settle, pulse - guard) - reference)
    return reference, shifts
