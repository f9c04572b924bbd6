# Latch-up and wide-line spacing check

"""Measure LU.b and the wide-line spacing rules on flattened GDS layouts.

LU.b ("SG13G2 Layout Rules", section 7.2.2) is read as follows. N+ area is Activ outside pSD and
outside NWell. A substrate tie is a polygon of Activ and pSD outside NWell that overlaps at least one
Cont. Every point of the N+ area must lie within 20 um of a tie, in Euclidean distance. A layout with
N+ area and no tie fails, and a layout without N+ area passes.

The wide-line rules (sections 5.16, 5.17 and 5.25) come from rules.WIDE_SPACING. The wide part of a
merged metal polygon is its opening by a square of the rule's width, so a line exactly that wide is
not wide. From every edge of a wide part, rays are cast outward. A ray that meets another polygon of
the same layer before the rule's space faces that polygon, and the run is the length of a continuous
stretch of such rays that meet the same polygon. A run longer than the rule's run is a violation.

The check leaves out the following:

- Notches. A ray that meets its own polygon first is dropped, and that polygon shields whatever
  lies behind it.
- Facing at the rule's space or more. The run counts only the length where the space is below the
  rule, so a pair that runs far apart and comes close for a short length passes.
- Corner to corner spaces, which have no run.
- Non-Manhattan metal, which fails the layout instead of being judged.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .. import rules
from . import Outcome, conclude

LATCHUP_RULE = "LU.b"

# Corners of the polygon that stands in for a circle. A multiple of four puts corners on both axes.
SIDES = 256


class OwnRulesError(Exception):
    """A layout that the check cannot judge."""


@dataclass
class Latchup:
    areas: int = 0  # N+ polygons
    ties: int = 0
    limit: Fraction = Fraction(0)  # nm
    worst: Fraction | None = None  # nm, an upper bound (see grown)
    where: tuple | None = None  # um

    @property
    def passed(self):
        return self.areas == 0 or (self.worst is not None and self.worst <= self.limit)

    def summary(self):
        if self.areas == 0:
            return f"{LATCHUP_RULE} no N+ area, pass"
        found = f"{LATCHUP_RULE} {count(self.areas, 'N+ area')}, {count(self.ties, 'tie')}"
        if self.worst is None:
            return f"{found}, fail"
        return f"{found}, worst {microns(self.worst)} um, {'pass' if self.passed else 'fail'}"

    def reason(self):
        if self.ties == 0:
            return f"{LATCHUP_RULE}: {count(self.areas, 'N+ area')} and no substrate tie"
        return (f"{LATCHUP_RULE}: N+ area near {point(self.where)} lies {microns(self.worst)} um from the "
                f"nearest tie, over {microns(self.limit)} um")


@dataclass
class Facing:
    layer: str
    space: Fraction  # nm
    run: Fraction  # nm
    where: tuple  # um, the middle of the gap


@dataclass
class WideResult:
    rule: str
    space: int  # nm
    width: int
    run: int
    parts: int = 0  # wide parts over every layer of the rule
    facings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.facings

    @property
    def closest(self):
        return min(self.facings, key=lambda facing: facing.space) if self.facings else None

    def summary(self):
        parts = count(self.parts, "wide part") if self.parts else "no wide part"
        return f"{self.rule} {parts}, {'pass' if self.passed else 'fail'}"

    def reason(self):
        closest = self.closest
        return (f"{self.rule}: {count(len(self.facings), 'space')} under {self.space} nm over a run above "
                f"{self.run} nm, the closest {nanometres(closest.space)} nm on {closest.layer} over a run of "
                f"{nanometres(closest.run)} nm near {point(closest.where)}")


@dataclass
class Finding(Outcome):
    source: str
    cell: str = ""
    latchup: Latchup | None = None
    wide: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    def line(self):
        if self.latchup is None:
            return f"{self.where}: fail: {self.reason}"
        parts = [self.latchup.summary()] + [result.summary() for result in self.wide]
        return f"{self.where}: {'; '.join(parts)}"


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def microns(nm):
    return f"{float(nm) / 1000:.3f}"


def nanometres(nm):
    return f"{float(nm):g}"


def point(where):
    return f"({where[0]:g}, {where[1]:g}) um"


# Units and layers

def nm_per_unit(layout):
    return Fraction(repr(layout.dbu)) * 1000


def units(layout, nm, what):
    """nm in database units. Refuse a database unit that does not resolve the value."""
    value = Fraction(nm) / nm_per_unit(layout)
    if value.denominator != 1:
        raise OwnRulesError(f"the database unit of {layout.dbu:g} um does not resolve {what} of {nm} nm")
    return value.numerator


def in_microns(layout, x, y):
    return (round(float(x * layout.dbu), 4), round(float(y * layout.dbu), 4))


def flat(layout, top, name):
    index = layout.find_layer(*rules.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.b

def disc(radius):
    """A regular SIDES-gon with corners on the axes, inside the circle of radius."""
    corners = []
    for index in range(SIDES):
        angle = 2 * math.pi * index / SIDES
        # Truncate towards the centre so that no corner lies outside the circle
        corners.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    quarter = SIDES // 4
    for index, (x, y) in zip(range(0, SIDES, quarter), ((radius, 0), (0, radius), (-radius, 0), (0, -radius))):
        corners[index] = db.Point(x, y)
    return db.Polygon(corners)


def grown(ties, radius):
    """The ties grown by radius.

    The polygon lies inside the circle, so a distance can only come out too large, never too small.
    It comes out exact along x and y, and elsewhere at most radius * (1 - cos(pi / SIDES)) plus
    1.5 database units too large, which is under 3 nm at 20 um.
    """
    if radius <= 0:
        return ties
    return ties.minkowski_sum(disc(radius)).merged()


def check_latchup(layout, top):
    activ, psd, well = flat(layout, top, "Activ"), flat(layout, top, "pSD"), flat(layout, top, "NWell")
    cont = flat(layout, top, "Cont")
    nplus = (activ - psd - well).merged()
    ties = ((activ & psd) - well).merged().overlapping(cont)
    scale = nm_per_unit(layout)
    limit = units(layout, rules.value(LATCHUP_RULE), LATCHUP_RULE)
    result = Latchup(areas=nplus.count(), ties=ties.count(), limit=limit * scale)
    if nplus.is_empty() or ties.is_empty():
        return result

    def uncovered(radius):
        return nplus - grown(ties, radius)

    # Bound the search by the diagonal of everything involved, corrected for the polygon
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / SIDES)) + 2
    if not uncovered(high).is_empty():
        raise OwnRulesError(f"{LATCHUP_RULE}: the ties grown by {high} units still leave N+ area uncovered")

    # Search for the least radius that covers the N+ area, on the side of the limit that holds it
    if uncovered(limit).is_empty():
        low, high = -1, limit
    else:
        low = limit
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    result.worst = high * scale
    left = uncovered(high - 1)
    if not left.is_empty():
        centre = min((polygon.bbox().center() for polygon in left.each()), key=lambda centre: (centre.x, centre.y))
        result.where = in_microns(layout, centre.x, centre.y)
    return result


# Wide-line spacing

def rectangles(polygons):
    """(box, owner) for a decomposition of every polygon into rectangles."""
    found = []
    for owner, polygon in enumerate(polygons):
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise OwnRulesError(f"a polygon near {piece.bbox().center()} does not decompose into rectangles")
            found.append((piece.bbox(), owner))
    return found


def outward(edge):
    """Axis and sign of the outward normal of a Manhattan polygon edge (the inside lies on its right)."""
    dx, dy = edge.dx(), edge.dy()
    if dx == 0:
        return "x", -1 if dy > 0 else 1
    return "y", 1 if dx > 0 else -1


def window(edge, axis, sign, space):
    """The box that the rays from edge sweep over space, with the edge's line and its span along the edge."""
    if axis == "x":
        origin, start, end = edge.p1.x, min(edge.p1.y, edge.p2.y), max(edge.p1.y, edge.p2.y)
        return db.Box(origin, start, origin + sign * space, end), origin, start, end
    origin, start, end = edge.p1.y, min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x)
    return db.Box(start, origin, end, origin + sign * space), origin, start, end


def across(box, axis, sign, origin):
    """Distance from the edge's line to the near side of box, and the box's span along the edge."""
    if axis == "x":
        near = box.left - origin if sign > 0 else origin - box.right
        return near, box.bottom, box.top
    near = box.bottom - origin if sign > 0 else origin - box.top
    return near, box.left, box.right


def rays(edge, own, pieces, space):
    """(start, end, space, owner) for every stretch of the edge whose rays meet another polygon first."""
    axis, sign = outward(edge)
    swept, origin, start, end = window(edge, axis, sign, space)
    spans = []
    for box, owner in pieces:
        if box.overlaps(swept):
            spans.append((*across(box & swept, axis, sign, origin), owner))
    if not spans:
        return axis, sign, origin, []

    # Find the nearest polygon between each pair of neighbouring span ends
    cuts = sorted({start, end, *(low for _, low, _, _ in spans), *(high for _, _, high, _ in spans)})
    found = []
    for low, high in zip(cuts, cuts[1:]):
        if low < start or high > end:
            continue
        hits = [(near, owner) for near, first, last, owner in spans if first <= low and last >= high]
        if not hits:
            continue
        near, owner = min(hits)
        if owner != own:
            found.append((low, high, near, owner))
    return axis, sign, origin, found


def merged_runs(stretches):
    """Join stretches that touch into runs of (start, end, least space, its origin and span)."""
    runs = []
    for low, high, near, origin in sorted(stretches):
        if runs and low <= runs[-1][1]:
            run = runs[-1]
            run[1] = max(run[1], high)
            if near < run[2]:
                run[2:] = [near, origin, low, high]
        else:
            runs.append([low, high, near, origin, low, high])
    return runs


def prepared(layout, top, layer):
    """The merged polygons of layer and their rectangles. Refuse non-Manhattan metal."""
    polygons = list(flat(layout, top, layer).each())
    for polygon in polygons:
        if not polygon.is_rectilinear():
            centre = polygon.bbox().center()
            raise OwnRulesError(f"{layer} holds a non-Manhattan polygon near {point(in_microns(layout, centre.x, centre.y))}, "
                                "which the wide-line check does not judge")
    return polygons, rectangles(polygons)


def facings_on(layout, layer, polygons, pieces, space, half, run):
    """The wide parts of the polygons and the runs over which they face another polygon closer than space."""

    # Collect the stretches of every wide part that face another polygon
    parts, stretches = 0, {}
    for own, polygon in enumerate(polygons):
        single = db.Region(polygon)
        wide = single.sized(-half).sized(half) & single
        parts += wide.count()
        for part in wide.each():
            for edge in part.each_edge():
                axis, sign, origin, found = rays(edge, own, pieces, space)
                for low, high, near, other in found:
                    stretches.setdefault((own, other, axis, sign), []).append((low, high, near, origin))

    # Keep the runs above the rule's run, once for a gap that both sides report
    facings = {}
    for (own, other, axis, sign), found in stretches.items():
        for low, high, near, origin, near_low, near_high in merged_runs(found):
            if high - low <= run:
                continue
            along = (near_low + near_high) / 2
            middle = origin + sign * near / 2
            x, y = (middle, along) if axis == "x" else (along, middle)
            facings.setdefault((frozenset((own, other)), axis, low, high, near), (high - low, near, x, y))
    scale = nm_per_unit(layout)
    return parts, [Facing(layer, near * scale, length * scale, in_microns(layout, x, y))
                   for length, near, x, y in facings.values()]


def check_wide(layout, top):
    results, metals = [], {}
    for rule, layers, width, run in rules.WIDE_SPACING:
        space = rules.value(rule)
        result = WideResult(rule, space, width, run)
        half = units(layout, Fraction(width, 2), f"half the {rule} width")
        for layer in layers:
            if layer not in metals:
                metals[layer] = prepared(layout, top, layer)
            parts, facings = facings_on(layout, layer, *metals[layer], units(layout, space, f"the {rule} space"),
                                        half, units(layout, run, f"the {rule} run"))
            result.parts += parts
            result.facings += facings
        results.append(result)
    return results


# Layouts and files

def only_top(layout, source):
    tops = layout.top_cells()
    if not tops:
        raise OwnRulesError(f"{source} holds no top cell")
    if len(tops) > 1:
        raise OwnRulesError(f"{source} holds {len(tops)} top cells ({', '.join(sorted(cell.name for cell in tops))}), not one")
    return tops[0]


def check_layout(layout, source):
    """The finding for the layout's one top cell, flattened."""
    finding = Finding(source)
    try:
        top = only_top(layout, source)
        finding.cell = top.name
        finding.latchup = check_latchup(layout, top)
        finding.wide = check_wide(layout, top)
    except OwnRulesError as error:
        finding.latchup, finding.wide = None, []
        finding.problems.append(str(error))
        return finding
    if not finding.latchup.passed:
        finding.problems.append(finding.latchup.reason())
    finding.problems += [result.reason() for result in finding.wide if not result.passed]
    return finding


def read_layout(path):
    if not path.is_file():
        raise OwnRulesError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise OwnRulesError(f"{path.name} cannot be read as a layout: {str(error).splitlines()[0]}") from None
    return layout


def reported(finding, progress):
    if progress:
        progress(finding.line())
    return finding


def check_file(path, progress=None):
    path = Path(path)
    try:
        layout = read_layout(path)
    except OwnRulesError as error:
        return reported(Finding(path.name, problems=[str(error)]), progress)
    return reported(check_layout(layout, path.name), progress)


def check_folder(folder, progress=None):
    """Findings for every GDS file in folder. A folder without one fails."""
    folder = Path(folder)
    paths = sorted(path for path in folder.iterdir() if path.suffix.lower() == ".gds")
    if not paths:
        return [reported(Finding(str(folder), problems=[f"{folder} holds no GDS file"]), progress)]
    return [check_file(path, progress) for path in paths]


def check(paths, progress=None):
    """Findings for each path, a folder of GDS files or one GDS file."""
    findings = []
    for path in map(Path, paths):
        if path.is_dir():
            findings += check_folder(path, progress)
        elif path.exists():
            findings.append(check_file(path, progress))
        else:
            findings.append(reported(Finding(str(path), problems=[f"{path} does not exist"]), progress))
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pawtile.checks.own_rules",
                                     description="Check LU.b and the wide-line spacing rules on every GDS file of a build.")
    parser.add_argument("paths", nargs="+", metavar="PATH", help="a folder of GDS files, such as build/gds, or one GDS file")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as exit:
        # Turn a usage error into the check's own failure line, so that no caller reads it as a pass
        if exit.code:
            print("own rules check failed: the command line names no folder")
            return 1
        return 0

    return conclude("own rules", "layout", arguments.paths, lambda paths: check(paths, lambda line: print(line, flush=True)))


if __name__ == "__main__":
    sys.exit(main())
