# Guard ring cases

import json

import klayout.db as db

from pawtile import primitives, rules
from pawtile.tiler import draw_cell, ring_outer

GRID = rules.GRID
HOLE = (0, 0, 6000, 4000)
GATE_LENGTH = 500
GATE_WIDTH = 1000
DRAIN = 600
ENDCAP = rules.value("Gat.c")


def layer(layout, name):
    return layout.layer(*rules.LAYERS[name])


class RingCase:
    """A top cell that places one ring cell of pawtile.primitives.ring, with gates drawn beside it.

    The ring can be placed under a transformation, and through a holder cell with one of its own.
    Gates are drawn in the top cell, where hole gives the ring's inner edge in top coordinates.
    """

    def __init__(self, kind="p", net="VSS", hole=HOLE, trans=None, holder=None, name="case"):
        self.name, self.kind, self.net = name, kind, net
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        description = primitives.ring(f"{name}_ring", kind, net, hole)
        self.hole_local = tuple(hole)
        self.outer_local = ring_outer(description.rings[0])
        self.ring = draw_cell(self.layout, description, {})
        trans = trans or db.Trans()

        # Place the ring, through a holder cell where one is given
        if holder is None:
            self.top.insert(db.CellInstArray(self.ring.cell_index(), trans))
            total = trans
        else:
            holder_cell = self.layout.create_cell(f"{name}_holder")
            holder_cell.insert(db.CellInstArray(self.ring.cell_index(), trans))
            self.top.insert(db.CellInstArray(holder_cell.cell_index(), holder))
            total = holder * trans
        # Record the hole and outer edge in top coordinates
        box = db.Box(*hole).transformed(total)
        self.hole = (box.left, box.bottom, box.right, box.top)
        box = db.Box(*self.outer_local).transformed(total)
        self.outer = (box.left, box.bottom, box.right, box.top)

    @property
    def ring_name(self):
        return self.ring.name

    def cut(self, name, box):
        """Remove box, in the ring cell's own coordinates, from the ring's shapes on layer name."""
        shapes = self.ring.shapes(layer(self.layout, name))
        remaining = db.Region(shapes) - db.Region(db.Box(*box))
        shapes.clear()
        shapes.insert(remaining)

    def add(self, name, box, cell=None):
        (cell or self.ring).shapes(layer(self.layout, name)).insert(db.Box(*box))

    def gate(self, x, y=None):
        """A gate of GATE_LENGTH by GATE_WIDTH with its lower left corner at (x, y), and its drain to the right.

        y defaults to the middle of the hole. The Activ does not reach left of the gate, so a gate
        near the left side of the hole touches the ring with its channel only.
        """
        if y is None:
            y = ((self.hole[1] + self.hole[3]) // 2 - GATE_WIDTH // 2) // GRID * GRID
        self.add("Activ", (x, y, x + GATE_LENGTH + DRAIN, y + GATE_WIDTH), self.top)
        self.add("GatPoly", (x, y - ENDCAP, x + GATE_LENGTH, y + GATE_WIDTH + ENDCAP), self.top)
        return (x, y, x + GATE_LENGTH, y + GATE_WIDTH)

    def middle_gate(self):
        return self.gate(((self.hole[0] + self.hole[2]) // 2) // GRID * GRID)

    def description(self):
        return {"top": self.name, "ports": [self.net], "rings": [{"cell": self.ring_name, "kind": self.kind, "net": self.net}],
                "matched": [], "pairs": [], "map": {}, "supplies": [self.net]}

    def write(self, folder):
        """Write <name>.gds and <name>.json into folder, and return the description's path."""
        folder.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(folder / f"{self.name}.gds"), options)
        path = folder / f"{self.name}.json"
        path.write_text(json.dumps(self.description(), indent=1) + "\n")
        return path


def side_gap(case, name, side="right", size=GRID):
    """Cut one side of the ring across its whole width, size high, at mid height."""
    hole, outer = case.hole_local, case.outer_local
    middle = (hole[1] + hole[3]) // 2 // GRID * GRID
    across = (hole[2], outer[2]) if side == "right" else (outer[0], hole[0])
    case.cut(name, (across[0], middle, across[1], middle + size))


def corner_cut(case, name):
    """Remove the lower left corner square of the ring."""
    hole, outer = case.hole_local, case.outer_local
    case.cut(name, (outer[0], outer[1], hole[0], hole[1]))


def bridge(case, name, width=300):
    """Join the left and right sides of the ring with a strip across the hole."""
    hole = case.hole_local
    middle = (hole[1] + hole[3]) // 2 // GRID * GRID
    case.add(name, (hole[0], middle, hole[2], middle + width))
