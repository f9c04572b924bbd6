# Latch-up and wide-line cases

import klayout.db as db

from pawtile import rules, testcells
from pawtile.tiler import write_gds

GRID = rules.GRID
TIE = (0, 0, 2000, 2000)
CONTACT = rules.value("Cnt.a")
SD_MARGIN = rules.value("pSD.c1")
MARGIN = 2000  # wide line beyond each end of the run

# Every layer of every wide-line rule
WIDE_CASES = [(rule, layer) for rule, layers, _, _ in rules.WIDE_SPACING for layer in layers]


class Case:
    """A flat layout of one top cell, drawn box by box in nm."""

    def __init__(self, name="case", dbu=0.001):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(name)

    def add(self, layer, box):
        self.top.shapes(self.layout.layer(*rules.LAYERS[layer])).insert(db.Box(*box))

    def add_polygon(self, layer, points):
        self.top.shapes(self.layout.layer(*rules.LAYERS[layer])).insert(db.Polygon([db.Point(x, y) for x, y in points]))

    def transform(self, trans):
        self.top.transform(trans)

    def write(self, folder):
        """Write <name>.gds into folder and return its path."""
        folder.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        path = folder / f"{self.name}.gds"
        self.layout.write(str(path), options)
        return path


# LU.b

def tie(case, box=TIE, contact=True):
    """P+ Activ under pSD, with one contact in its middle."""
    left, bottom, right, top = box
    case.add("Activ", box)
    case.add("pSD", (left - SD_MARGIN, bottom - SD_MARGIN, right + SD_MARGIN, top + SD_MARGIN))
    if contact:
        x, y = (left + right - CONTACT) // 2, (bottom + top - CONTACT) // 2
        case.add("Cont", (x, y, x + CONTACT, y + CONTACT))


def nplus_right(case, distance, size=1000):
    """N+ Activ right of TIE whose far edge lies distance from the tie, facing it straight."""
    far = TIE[2] + distance
    case.add("Activ", (far - size, TIE[1] + 500, far, TIE[3] - 500))


def nplus_left(case, distance, size=1000):
    far = TIE[0] - distance
    case.add("Activ", (far, TIE[1] + 500, far + size, TIE[3] - 500))


def nplus_diagonal(case, dx, dy, size=500):
    """N+ Activ beyond the upper right corner of TIE, its far corner dx and dy from the tie's corner."""
    x, y = TIE[2] + dx, TIE[3] + dy
    case.add("Activ", (x - size, y - size, x, y))


def latchup_case(distance, rotation=0, name="case"):
    """One tie and one N+ area straight beside it, turned by rotation quarter turns."""
    case = Case(name)
    tie(case)
    nplus_right(case, distance)
    case.transform(db.Trans(rotation, False, 0, 0))
    return case


def wide_nmos_taps(finger_width, folder, name="wide_taps"):
    """A taps cell of the build's kind, with its one tap row below an NMOS of two fingers of finger_width.

    Past 19.52 um of finger the top of the N+ area lies more than 20 um from the row, which the
    kit's deck passes. Written as <name>.gds into folder, whose path it returns.
    """
    model = "sg13_hv_nmos"
    row = testcells.simple_row(f"{name}_row", model, dict(d="D", g="G", s="S", b="VSS"), 2 * finger_width,
                               rules.min_length(model), 2)
    cell = testcells.tapped(name, row, sides=("below",))
    path = folder / f"{name}.gds"
    write_gds(cell, path)
    return path


# Wide-line spacing

def wide_rule(rule):
    """(space, width, run) in nm."""
    for name, _, width, run in rules.WIDE_SPACING:
        if name == rule:
            return rules.value(name), width, run
    raise KeyError(rule)


def narrow_width(rule):
    """A width for the facing line that is not wide for the rule."""
    return min(wide_rule(rule)[1], 1000)


def wide_pair(rule, layer, width=None, space=None, run=None, rotation=0, name="case"):
    """A line of width along x and a narrow line above it, space away, facing it over run.

    Each value defaults to one grid step past the rule's threshold, so that only the value under
    test decides. The case is turned by rotation quarter turns.
    """
    rule_space, rule_width, rule_run = wide_rule(rule)
    width = rule_width + GRID if width is None else width
    space = rule_space - GRID if space is None else space
    run = rule_run + GRID if run is None else run
    case = Case(name)
    case.add(layer, (0, 0, run + 2 * MARGIN, width))
    case.add(layer, (MARGIN, width + space, MARGIN + run, width + space + narrow_width(rule)))
    case.transform(db.Trans(rotation, False, 0, 0))
    return case
