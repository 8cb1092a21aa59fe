"""Merges the parallel fingers of an extracted netlist into one device each, and holds each device's
finger width and count to the schematic: merge_fingers.py EXTRACTED MERGED [SCHEMATIC]."""

import re
import sys
from pathlib import Path

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Unusable(Exception):
    pass


def number(text):
    """A SPICE number with its scale suffix (1.26k, 3meg)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise Unusable(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def merge(lines):
    """Returns the merged lines and the number of transistors before and after."""
    groups = {}
    order = []
    out = []
    count = 0
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            if line.startswith("X") and "fet" in line:
                raise Unusable(f"a transistor line that cannot be read: {line}")
            out.append(line)
            continue
        count += 1
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = dict(PARAMETER.findall(rest))
        for key in ("w", "l") + SUMMED:
            if key not in values:
                raise Unusable(f"{name} has no {key}")
        # fingers of one device: same model, gate, bulk, length and width, same two channel nets
        key = (model, frozenset((drain, source)), gate, bulk, values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "l": values["l"], "w": 0.0, "nf": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += number(values["w"])
        group["nf"] += 1
        for k in SUMMED:
            group[k] += number(values[k])

    merged = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, bulk = group["nets"]
            merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {group['model']} "
                          f"w={group['w']:.6g} l={group['l']} nf={group['nf']} "
                          + " ".join(f"{k}={group[k]:.6g}" for k in SUMMED))
        else:
            merged.append(item)
    return merged, count, len(order)


def fingers(lines, width_key, length_key):
    """Finger count for each kind of finger: model, channel nets, gate, bulk, length and the
    width of one finger. Devices with the same nets add up, as their fingers do."""
    found = {}
    for line in lines:
        text = line.split(";")[0]
        if not (text.startswith(("X", "x")) and "fet" in text):
            continue
        fields = text.split()
        if len(fields) < 7 or "fet" not in fields[5]:
            raise Unusable(f"a transistor line that cannot be read: {line}")
        # SPICE names know no case, and Magic writes the schematic's Ma1 as ma1
        name, drain, gate, source, bulk, model = [field.lower() for field in fields[:6]]
        values = {k.lower(): v for k, v in PARAMETER.findall(" ".join(fields[6:]))}
        if width_key not in values or length_key not in values:
            raise Unusable(f"{name} has no width or length")
        count = int(number(values.get("nf", "1")))
        if count < 1:
            raise Unusable(f"{name} has no fingers")
        width = number(values[width_key]) / count
        key = (model, frozenset((drain, source)), gate, bulk, round(number(values[length_key]), 4))
        found.setdefault(key, []).append((width, count))
    return found


def compare(merged, schematic):
    """Fails on any device whose finger width or count differs from the schematic's, which
    LVS's summed widths let through."""
    drawn = fingers(merged, "w", "l")
    wanted = fingers(schematic, "w", "l")
    problems = []
    for key in sorted(set(drawn) | set(wanted), key=str):
        model, channel, gate, bulk, length = key
        label = f"{model} {'/'.join(sorted(channel))} gate {gate} L={length}"
        need = totals(wanted.get(key, []))
        have = totals(drawn.get(key, []), list(need))
        for width in sorted(set(have) | set(need)):
            if have.get(width, 0) != need.get(width, 0) and (have.get(width, 0) or need.get(width, 0)):
                problems.append(f"{label}: {have.get(width, 0)} fingers of {width:g} um drawn, "
                                f"{need.get(width, 0)} in the schematic")
    if problems:
        raise Unusable("fingers differ from the schematic: " + "; ".join(problems))


def totals(entries, widths=()):
    """Finger counts by finger width; widths within 1% are one width."""
    result = {width: 0 for width in widths}
    for width, count in entries:
        match = next((w for w in result if abs(w - width) <= 0.01 * width), None)
        result[match if match is not None else round(width, 4)] = result.get(match, 0) + count
    return result


def subcircuit(lines, name):
    inside, body = False, []
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == name:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            body.append(line)
    if not body:
        raise Unusable(f"no subcircuit {name}")
    return body


def main(arguments):
    if len(arguments) not in (2, 3):
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED [SCHEMATIC]")
    source, target = map(Path, arguments[:2])
    if not source.is_file():
        raise SystemExit(f"{source}: no extracted netlist")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"{source}: no subcircuit")
    try:
        merged, before, after = merge(lines)
        if len(arguments) == 3:
            schematic = Path(arguments[2])
            if not schematic.is_file():
                raise Unusable(f"no schematic {schematic}")
            cell = next(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
            compare(subcircuit(merged, cell), subcircuit(schematic.read_text().splitlines(), cell))
    except Unusable as error:
        raise SystemExit(f"{source}: {error}")
    if before == 0:
        raise SystemExit(f"{source}: no transistor")
    header = f"* generated by layout/merge_fingers.py from {source.name}: {before} fingers in {after} devices"
    target.write_text("\n".join([header] + merged) + "\n")
    print(f"{target}: {before} fingers in {after} devices")


if __name__ == "__main__":
    main(sys.argv[1:])
