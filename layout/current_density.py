"""Current in a drawn block's straps and via arrays against the kit's limits at 125 C:
current_density.py GDS TABLE [--lef TLEF]."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import klayout.db as db

# The kit gives its average-current limits at a junction temperature of 90 C. We take them to
# 125 C by Black's equation, J^-n exp(Ea / kT) held constant, with Ea = 0.7 eV and n = 2 for
# the kit's aluminium and copper-free stack; that gives 0.374 of the 90 C figure.
EA_EV = 0.7
EXPONENT = 2
BOLTZMANN_EV = 8.617e-5
KIT_TEMP_C = 90.0
PART_TEMP_C = 125.0
DERATING = math.exp(EA_EV / (EXPONENT * BOLTZMANN_EV)
                    * (1 / (PART_TEMP_C + 273.15) - 1 / (KIT_TEMP_C + 273.15)))

DEFAULT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

# GDS layers of the metal stack, their names in the technology LEF, and label purposes
METALS = {"li": ((67, 20), "li1"), "met1": ((68, 20), "met1"), "met2": ((69, 20), "met2"),
          "met3": ((70, 20), "met3"), "met4": ((71, 20), "met4")}
CUTS = {"mcon": ((67, 44), "mcon"), "via1": ((68, 44), "via"), "via2": ((69, 44), "via2"),
        "via3": ((70, 44), "via3")}
CAPM = (89, 44)
LABELS = {"li": [(67, 5), (67, 16)], "met1": [(68, 5), (68, 16)], "met2": [(69, 5), (69, 16)],
          "met3": [(70, 5), (70, 16)], "met4": [(71, 5), (71, 16)]}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]
ARRAY_GAP_UM = 0.3  # cuts closer than this belong to one array


class Unusable(Exception):
    pass


def kit_limits(lef_text):
    """LEF layer name -> DC average current limit at 90 C (mA per cut, or mA per um of width)."""
    limits = {}
    for match in re.finditer(r"^LAYER\s+(\S+)(.*?)^END\s+\1", lef_text, re.M | re.S):
        found = re.search(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9.]+)\s*;", match.group(2))
        if found:
            limits[match.group(1)] = float(found.group(1))
    if not limits:
        raise Unusable("the technology LEF gives no DCCURRENTDENSITY AVERAGE figure")
    return limits


def read_table(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Unusable(f"{path}: {error}") from error
    scale = table.get("scale")
    branches = table.get("branch")
    if not isinstance(scale, (int, float)) or scale <= 0:
        raise Unusable(f"{path}: no positive scale (the corner's currents over the table's)")
    if not branches:
        raise Unusable(f"{path}: no [[branch]]")
    for branch in branches:
        for key, kind in (("net", str), ("ma", (int, float)), ("layers", list), ("source", str)):
            if not isinstance(branch.get(key), kind):
                raise Unusable(f"{path}: a branch without a proper {key}: {branch}")
        unknown = [layer for layer in branch["layers"] if layer not in METALS and layer not in CUTS]
        if unknown:
            raise Unusable(f"{path}: branch {branch['net']}: unknown layers {unknown}")
    return table


def nets_of(layout):
    """The block's metal connectivity, named by its labels: (LayoutToNetlist, layer regions)."""
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name, ((layer, datatype), _) in {**METALS, **CUTS}.items():
        regions[name] = l2n.make_layer(layout.layer(layer, datatype), name)
    capm = l2n.make_layer(layout.layer(*CAPM), "capm")
    # a via3 on a MIM's top plate joins the plate to met4, never the bottom plate on met3
    via3_plate = regions["via3"] & capm
    via3_metal = regions["via3"] - capm
    l2n.register(via3_plate, "via3_plate")
    l2n.register(via3_metal, "via3_metal")
    for name in METALS:
        l2n.connect(regions[name])
    for lower, cut, upper in (("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3")):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    l2n.connect(capm)
    l2n.connect(regions["met3"], via3_metal)
    l2n.connect(via3_metal, regions["met4"])
    l2n.connect(capm, via3_plate)
    l2n.connect(via3_plate, regions["met4"])
    for name, pairs in LABELS.items():
        for layer, datatype in pairs:
            texts = l2n.make_text_layer(layout.layer(layer, datatype), f"{name}_{datatype}")
            l2n.connect(regions[name], texts)
    l2n.extract_netlist()
    regions["via3"] = via3_plate + via3_metal
    return l2n, regions


def net_named(l2n, name):
    circuit = next(l2n.netlist().each_circuit_top_down(), None)
    found = [net for net in circuit.each_net() if name in net.name.split(",")] if circuit else []
    if not found:
        raise Unusable(f"no net labelled {name} in the layout")
    return found


def arrays(cuts):
    """Groups of cuts closer than ARRAY_GAP_UM to each other: (box, count) for each."""
    half = round(ARRAY_GAP_UM * 500)
    groups = cuts.sized(half).merged()
    found = []
    for polygon in groups.each():
        inside = cuts.interacting(db.Region(polygon))
        found.append((inside.bbox(), inside.count()))
    return found


def check(layout, table, limits):
    """Rows (net, layer, figure, need, where, ok), each strap layer's worst place of each branch."""
    l2n, regions = nets_of(layout)
    scale = table["scale"]
    rows = []
    for branch in table["branch"]:
        current = branch["ma"] * scale
        nets = net_named(l2n, branch["net"])
        for layer in branch["layers"]:
            shapes = db.Region()
            for net in nets:
                shapes += l2n.shapes_of_net(net, regions[layer], True)
            if shapes.is_empty():
                raise Unusable(f"net {branch['net']} has no shape on {layer}")
            if layer in CUTS:
                limit = limits.get(CUTS[layer][1])
                if limit is None:
                    raise Unusable(f"the technology LEF gives no current limit for {CUTS[layer][1]}")
                per_cut = limit * DERATING
                box, count = min(arrays(shapes), key=lambda item: item[1])
                need = math.ceil(current / per_cut - 1e-9)
                rows.append((branch["net"], layer, f"{count} cuts", f"{need} cuts", box, count >= need))
            else:
                limit = limits.get(METALS[layer][1])
                if limit is None:
                    raise Unusable(f"the technology LEF gives no current limit for {METALS[layer][1]}")
                width = current / (limit * DERATING)
                dbu = layout.dbu
                narrow = shapes.merged().width_check(round(width / dbu), False, db.Metrics.Projection)
                box = narrow.bbox() if not narrow.is_empty() else shapes.bbox()
                worst = min((pair.distance() * dbu for pair in narrow.each()), default=None)
                figure = f"{worst:.3f} um" if worst is not None else "none narrower"
                rows.append((branch["net"], layer, figure, f"{width:.3f} um", box, narrow.is_empty()))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("table")
    parser.add_argument("--lef", default=os.path.join(os.environ.get("PDK_ROOT", ""), DEFAULT_LEF))
    args = parser.parse_args(arguments)
    try:
        if not os.path.isfile(args.gds):
            raise Unusable(f"{args.gds}: no such layout")
        try:
            limits = kit_limits(Path(args.lef).read_text())
        except OSError as error:
            raise Unusable(f"technology LEF: {error}") from error
        table = read_table(args.table)
        layout = db.Layout()
        layout.read(args.gds)
        rows = check(layout, table, limits)
    except Unusable as error:
        print(f"current_density: {error}", file=sys.stderr)
        return 2
    print(f"limits at {PART_TEMP_C:.0f} C: {DERATING:.3f} of the kit's {KIT_TEMP_C:.0f} C figures; "
          f"currents {table['scale']} times the table's")
    failed = 0
    for net, layer, figure, need, box, ok in rows:
        where = f"({box.left / 1000:.2f}, {box.bottom / 1000:.2f})"
        print(f"{'ok  ' if ok else 'OVER'} {net:8s} {layer:5s} {figure:>14s}, needs {need} at {where}")
        failed += not ok
    print(f"current density: {failed} of {len(rows)} strap layers over the limit")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
