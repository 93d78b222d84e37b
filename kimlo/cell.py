# ------------------------------------------------------------------------------
# cell.py    a drawn cell with its own netlist and pin list
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

from kimlo import draw
from kimlo.tech import DBU, DEVICES, LABELS, PINS, snap

JUNCTIONS = ("ad", "as", "pd", "ps")


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    layout.kimlo_cells = {}
    return layout


def shared(layout, name, make):
    """The cell of this name in the layout, drawn by make() the first time."""
    cells = layout.kimlo_cells
    if name not in cells:
        cells[name] = make()
    return cells[name]


class Cell:
    """A layout cell and the netlist that describes it.

    The netlist is written from the devices and instances recorded here,
    never extracted from the shapes.
    """

    def __init__(self, layout, name, ports):
        if layout.has_cell(name):
            raise ValueError(f"cell {name} drawn twice")
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.ports = list(ports)
        self.directions = {port: "inout" for port in self.ports}
        self.lines = []
        self.children = []
        self.count = 0

    # ==========================================================================
    # Netlist
    # ==========================================================================

    def direction(self, port, value):
        if port not in self.directions:
            raise KeyError(f"{self.name} has no port {port}")
        if value not in ("input", "output", "inout", "power", "ground"):
            raise ValueError(f"{self.name}: unknown direction {value!r} for {port}")
        self.directions[port] = value

    def device(self, kind, drain, gate, source, body, w, l, junctions):
        """A MOS device; junctions holds ad, as, pd and ps in um2 and um."""
        if set(junctions) != set(JUNCTIONS):
            raise ValueError(f"{self.name}: junctions need exactly {' '.join(JUNCTIONS)}, got {junctions!r}")
        if any(not junctions[key] > 0 for key in JUNCTIONS):
            raise ValueError(f"{self.name}: junction values must be positive, got {junctions!r}")
        self.count += 1
        model = DEVICES[kind]
        geometry = " ".join(f"{key}={junctions[key]:g}" for key in JUNCTIONS)
        self.lines.append(
            f"XM{self.count} {drain} {gate} {source} {body} {model} "
            f"w={snap(w):g} l={snap(l):g} {geometry}")

    def place(self, child, x, y, nets, mirror=False, flip=False):
        """Instance a child cell at (x, y) and connect its ports by name.

        mirror reflects the child in the x axis and flip in the y axis, so a
        flipped child spans from x less its width to x; both together turn it
        half round.
        """
        missing = [port for port in child.ports if port not in nets]
        if missing:
            raise KeyError(f"{child.name} in {self.name}: ports {missing} not connected")
        orientation = {(False, False): kdb.DTrans.R0, (True, False): kdb.DTrans.M0,
                       (False, True): kdb.DTrans.M90, (True, True): kdb.DTrans.R180}[(mirror, flip)]
        trans = kdb.DTrans(orientation, snap(x), snap(y))
        self.cell.insert(kdb.DCellInstArray(child.cell.cell_index(), trans))
        if child not in self.children:
            self.children.append(child)
        self.count += 1
        wires = " ".join(nets[port] for port in child.ports)
        self.lines.append(f"X{self.count} {wires} {child.name}")

    def pins(self):
        """{port: (layer name, box)} of the pins drawn in this cell itself."""
        found = {}
        for name, (number, datatype) in PINS.items():
            index = self.layout.find_layer(number, datatype)
            label = self.layout.find_layer(*LABELS[name])
            if index is None or label is None:
                continue
            texts = [(shape.text_string, shape.text_dpos) for shape in
                     self.cell.shapes(label).each() if shape.is_text()]
            for shape in self.cell.shapes(index).each():
                box = shape.dbox
                for text, at in texts:
                    if box.contains(at):
                        found[text] = (name, box)
        return found

    def repin(self, child, x, y, names):
        """Pins of this cell over the pins of a child placed at (x, y),
        names mapping each child port to this cell's net."""
        found = child.pins()
        for port, net in names.items():
            layer, box = found[port]
            moved = box.moved(x, y)
            draw.pin(self.cell, layer, net, moved.left, moved.bottom, moved.right, moved.top)

    def subckt(self):
        header = f".subckt {self.name} {' '.join(self.ports)}"
        return "\n".join([header, *self.lines, f".ends {self.name}"])

    def netlist(self):
        """This cell's subcircuit after those of every cell below it."""
        seen, blocks = set(), []

        def visit(cell):
            for child in cell.children:
                visit(child)
            if cell.name not in seen:
                seen.add(cell.name)
                blocks.append(cell.subckt())

        visit(self)
        return "\n\n".join(blocks) + "\n"

    # ==========================================================================
    # Files
    # ==========================================================================

    def write(self, build="build"):
        build = Path(build)
        for folder in ("gds", "spice", "pins"):
            (build / folder).mkdir(parents=True, exist_ok=True)

        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_all_layers()
        options.clear_cells()
        options.add_cell(self.cell.cell_index())
        self.layout.write(str(build / "gds" / f"{self.name}.gds"), options)

        title = f"* {self.name}    netlist written by kimlo from the cell's description\n"
        (build / "spice" / f"{self.name}.spice").write_text(title + self.netlist())

        pins = [f"{port} {self.directions[port]}" for port in self.ports]
        (build / "pins" / f"{self.name}.pins").write_text("\n".join(pins) + "\n")
