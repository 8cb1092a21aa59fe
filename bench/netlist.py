"""Subcircuits taken by name from a SPICE netlist, for the command benches' own decks."""

from measure import Unusable


def subcircuits(text):
    """{name: lines} of every .subckt block, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if current:
                raise Unusable(f"subcircuit {current} has no .ends before {words[1]} begins")
            current = words[1]
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    if current:
        raise Unusable(f"subcircuit {current} has no .ends")
    return blocks


def pick(blocks, names, source):
    """The named blocks as text, in the order asked. Anything before or between them, such
    as .include lines, is left out."""
    missing = [name for name in names if name not in blocks]
    if missing:
        raise Unusable(f"{source} holds no subcircuit {' '.join(missing)}")
    return "\n".join("\n".join(blocks[name]) for name in names) + "\n"
