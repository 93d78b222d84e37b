#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# wire_nets.py    port nets of a cell with no transistor
# ------------------------------------------------------------------------------

import argparse
import fnmatch
import sys
from pathlib import Path

import klayout.db as kdb

# ==============================================================================
# Layers (GDS layer, datatype)
# ==============================================================================

CONDUCTORS = {
    "poly": (66, 20),
    "diff": (65, 20),
    "tap":  (65, 44),
    "li":   (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
}

# cut: the layers below it and the layer above it
CUTS = {
    (66, 44): (("poly", "diff", "tap"), "li"),
    (67, 44): (("li",), "met1"),
    (68, 44): (("met1",), "met2"),
    (69, 44): (("met2",), "met3"),
}

LABELS = {
    "poly": (66, 5),
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}


class InputError(Exception):
    """A layout or pin list that the check cannot read."""


# ==============================================================================
# Inputs
# ==============================================================================

def read_layout(path):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not readable as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def read_ports(path):
    """Port names of a pin list, one 'PORT DIRECTION' line each."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not readable ({error})") from None
    ports = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2:
            raise InputError(f"{path}: line {number} is not 'PORT DIRECTION': {line!r}")
        if words[0] in ports:
            raise InputError(f"{path}: port {words[0]} listed twice")
        ports.append(words[0])
    if not ports:
        raise InputError(f"{path}: no port listed")
    return ports


# ==============================================================================
# Nets
# ==============================================================================

def extract(layout, top):
    """The flattened cell's netlist extractor and its conductor regions."""
    top.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*key), name) for name, key in CONDUCTORS.items()}

    # a gate cuts its diffusion into source and drain
    regions["diff"] -= regions["poly"]
    l2n.register(regions["diff"], "source_drain")
    for region in regions.values():
        l2n.connect(region)
    for n, (key, (below, above)) in enumerate(CUTS.items()):
        cut = l2n.make_layer(layout.layer(*key), f"cut{n}")
        l2n.connect(cut)
        for name in below:
            l2n.connect(regions[name], cut)
        l2n.connect(cut, regions[above])
    l2n.extract_netlist()
    return l2n, regions


def labels(layout, top):
    """(text, conductor, point in um) of every label in the cell."""
    found = []
    for name, key in LABELS.items():
        index = layout.find_layer(*key)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, name, shape.text_dpos))
    return found


def net_box(l2n, regions, net):
    box = kdb.Box()
    for region in regions.values():
        box += l2n.shapes_of_net(net, region, True).bbox()
    return box


def check(layout, top, ports, across=(), tied=None):
    """Problems of the cell's port nets, and the count of nets they take."""
    problems = []
    gates = kdb.Region(top.begin_shapes_rec(layout.layer(*CONDUCTORS["poly"]))) & \
        kdb.Region(top.begin_shapes_rec(layout.layer(*CONDUCTORS["diff"])))
    if not gates.is_empty():
        problems.append(f"{gates.merged().count()} transistor gates: a cell with devices is judged by LVS")
    outline = top.bbox()
    dbu = layout.dbu
    l2n, regions = extract(layout, top)

    # every port labelled, each on one net of its own
    nets, owners = {}, {}
    for text, layer, point in labels(layout, top):
        if text not in ports:
            problems.append(f"label {text} at ({point.x:g}, {point.y:g}) names no port")
            continue
        net = l2n.probe_net(regions[layer], point)
        if net is None:
            problems.append(f"label {text} at ({point.x:g}, {point.y:g}) lies on no {layer}")
            continue
        nets.setdefault(text, {})[net.cluster_id] = net
    for port in ports:
        found = nets.get(port, {})
        if not found:
            problems.append(f"port {port} has no label on a conductor")
        elif len(found) > 1:
            problems.append(f"port {port} is open: its labels lie on {len(found)} nets")
        for cluster in found:
            owners.setdefault(cluster, []).append(port)
    for names in owners.values():
        if len(names) > 1:
            problems.append(f"ports {' and '.join(names)} are shorted")

    # nets that must cross the cell from its left edge to its right edge
    crossing = [port for port in ports if any(fnmatch.fnmatchcase(port, pattern) for pattern in across)]
    if across and not crossing:
        problems.append(f"no port matches {' '.join(across)}")
    for port in crossing:
        for net in nets.get(port, {}).values():
            box = net_box(l2n, regions, net)
            for side, short in (("left", box.left - outline.left), ("right", outline.right - box.right)):
                if short > 0:
                    problems.append(f"port {port} stops {short * dbu:.3f} um short of the {side} edge")

    # every tap on the tied port's net
    if tied is not None:
        if tied not in ports:
            problems.append(f"tied port {tied} is not in the pin list")
        taps = list(regions["tap"].merged().each())
        if not taps:
            problems.append("no tap")
        tied_nets = set(nets.get(tied, {}))
        for polygon in taps:
            centre = polygon.bbox().center()
            net = l2n.probe_net(regions["tap"], kdb.DPoint(centre.x * dbu, centre.y * dbu))
            if net is None or net.cluster_id not in tied_nets:
                problems.append(f"tap at ({centre.x * dbu:g}, {centre.y * dbu:g}) is not on {tied}")
    return problems, len(owners)


# ==============================================================================
# Main
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="check the port nets of a cell with no transistor")
    parser.add_argument("gds", type=Path, help="the cell's GDS file")
    parser.add_argument("pins", type=Path, help="the cell's pin list")
    parser.add_argument("--across", action="append", default=[], metavar="PATTERN",
                        help="ports whose net must reach both side edges of the cell")
    parser.add_argument("--tied", metavar="PORT", help="the port that every tap must be on")
    args = parser.parse_args(argv)

    try:
        for path in (args.gds, args.pins):
            if not path.is_file():
                raise InputError(f"{path}: no such file")
        layout, top = read_layout(args.gds)
        ports = read_ports(args.pins)
    except InputError as error:
        print(f"wire_nets: {error}", file=sys.stderr)
        return 2

    name = top.name
    problems, count = check(layout, top, ports, args.across, args.tied)
    for text in problems:
        print(f"wire_nets: {name}: {text}")
    if problems:
        print(f"wire_nets: FAIL, {len(problems)} problems in {name}")
        return 1
    print(f"wire_nets: PASS, {name}: {len(ports)} ports on {count} nets of their own")
    return 0


if __name__ == "__main__":
    sys.exit(main())
