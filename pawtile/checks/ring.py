# Guard ring check

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import description, rules
from ..description import DescriptionError
from . import Outcome, conclude

RING_LAYERS = ("Activ", "Metal1")


@dataclass
class Finding(Outcome):
    source: str
    cell: str = ""
    kind: str = ""
    net: str = ""
    shapes: dict = field(default_factory=dict)  # layer: (polygons, holes)
    gates: int = 0
    gates_checked: bool = False
    problems: list = field(default_factory=list)

    def line(self):
        if not self.cell:
            return f"{self.source}: fail: {self.reason}"
        parts = [f"{layer} {count(polygons, 'polygon')} {count(holes, 'hole')}" for layer, (polygons, holes) in self.shapes.items()]
        parts.append(f"{count(self.gates, 'gate')} inside" if self.gates_checked else "gates not checked")
        verdict = "pass" if self.passed else f"fail: {self.reason}"
        return f"{self.source}: {self.cell} ({self.kind}, {self.net}): {', '.join(parts)}, {verdict}"


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def layer_index(layout, name):
    return layout.layer(*rules.LAYERS[name])


def flat(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layer_index(layout, name))).merged()


def placements(layout, top, target):
    """Every transformation under which top places target, through any depth of hierarchy."""
    holders = {target, *layout.cell(target).caller_cells()}
    found = []

    def walk(cell, trans):
        if cell.cell_index() == target:
            found.append(trans)
            return
        for instance in cell.each_inst():
            if instance.cell_index not in holders:
                continue
            for element in instance.cell_inst.each_cplx_trans():
                walk(layout.cell(instance.cell_index), trans * element)

    walk(top, db.ICplxTrans())
    return found


def hole_of(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hole(0))))


def microns(layout, point):
    return f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) um"


def check_placement(layout, gates, wells, ring, trans, source):
    """Check one placed ring cell and return its finding."""
    cell = layout.cell(ring["cell"])
    finding = Finding(source, ring["cell"], ring["kind"], ring["net"])
    holes = {}

    # Merge the ring's own shapes in top coordinates
    for name in RING_LAYERS:
        # Merge with minimum coherence: a ring whose corner square is missing touches itself at
        # one point, and the default merge would report that point as a closed hole.
        region = db.Region(cell.begin_shapes_rec(layer_index(layout, name))).transformed(trans).merged(True, 0)
        polygons = list(region.each())
        hole_count = sum(polygon.holes() for polygon in polygons)
        finding.shapes[name] = (len(polygons), hole_count)
        if not polygons:
            finding.problems.append(f"the cell draws no {name}")
        elif len(polygons) > 1:
            finding.problems.append(f"{name} is split into {len(polygons)} polygons")
        elif hole_count == 0:
            finding.problems.append(f"{name} has no hole, so the ring is open")
        elif hole_count > 1:
            finding.problems.append(f"{name} has {hole_count} holes, so a shape bridges the ring")
        else:
            holes[name] = hole_of(polygons[0])
        if name == "Activ":
            activ = region

    # Select the gates that the ring guards
    if ring["kind"] == "p":
        if not activ.overlapping(wells).is_empty():
            finding.problems.append("the p ring overlaps NWell, where it ties no substrate")
        guarded = gates
        nothing = "the layout holds no gate"
    else:
        well = db.Region() if activ.is_empty() else wells.covering(activ)
        if well.count() != 1:
            finding.problems.append("no NWell polygon holds the whole n ring")
        guarded = gates.overlapping(well)
        nothing = "no gate lies in the NWell that holds the n ring"
    if guarded.is_empty():
        finding.problems.append(f"the ring guards nothing: {nothing}")

    # Check every guarded gate against both holes. A gate that touches the inner edge counts as
    # outside, because its Activ or Metal1 then merges with the ring's.
    if len(holes) == len(RING_LAYERS) and not guarded.is_empty():
        finding.gates_checked = True
        inside = guarded
        for name, hole in holes.items():
            interior = hole.sized(-1)
            outside = guarded.overlapping(guarded - interior)
            if not outside.is_empty():
                first = min((polygon.bbox().center() for polygon in outside.each()), key=lambda point: (point.x, point.y))
                finding.problems.append(f"{outside.count()} of {count(guarded.count(), 'gate')} lie outside the {name} hole "
                                        f"or touch its edge, the first near {microns(layout, first)}")
            inside = inside.not_overlapping(inside - interior)
        finding.gates = inside.count()
    return finding


def check_layout(layout, top_name, rings, source):
    """Findings for every placement of every listed ring cell in the layout's cell top_name."""
    top = layout.cell(top_name)
    if top is None:
        raise DescriptionError(f"the GDS holds no top cell {top_name}")
    activ, poly = flat(layout, top, "Activ"), flat(layout, top, "GatPoly")
    gates = (activ & poly).merged()
    wells = flat(layout, top, "NWell")
    findings = []
    for ring in rings:
        name = ring["cell"]
        cell = layout.cell(name)
        if cell is None:
            findings.append(Finding(source, name, ring["kind"], ring["net"], problems=[f"the GDS holds no cell {name}"]))
            continue
        where = placements(layout, top, cell.cell_index())
        if not where:
            findings.append(Finding(source, name, ring["kind"], ring["net"], problems=[f"{top_name} does not place {name}"]))
            continue
        for trans in where:
            findings.append(check_placement(layout, gates, wells, ring, trans, source))
    return findings


def read_gds(path):
    if not path.is_file():
        raise DescriptionError(f"{path.name} is missing beside its description")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DescriptionError(f"{path.name} cannot be read as a layout: {str(error).splitlines()[0]}") from None
    return layout


def reported(findings, progress):
    for finding in findings:
        if progress:
            progress(finding.line())
    return findings


def check_entry(data, gds, progress=None):
    """Findings for one description and its GDS."""
    try:
        findings = check_layout(read_gds(gds), data["top"], data["rings"], data["top"])
    except DescriptionError as error:
        findings = [Finding(data["top"], problems=[str(error)])]
    return reported(findings, progress)


def check_description(path, progress=None):
    """Findings for one description and the GDS of its top cell beside it. A description without rings fails."""
    path = Path(path)
    try:
        data = description.read(path)
        if not data["rings"]:
            raise DescriptionError(f"{path.name} lists no ring")
    except DescriptionError as error:
        return reported([Finding(path.stem, problems=[str(error)])], progress)
    return check_entry(data, path.parent / f"{data['top']}.gds", progress)


def check_folder(folder, progress=None):
    """Findings for every description in folder that lists rings. A folder that holds none fails."""
    try:
        entries = description.folder_entries(folder)
    except DescriptionError as error:
        return reported([Finding(str(folder), problems=[str(error)])], progress)
    findings = []
    for data, gds in entries:
        if not data["rings"]:
            if progress:
                progress(f"{data['top']}: lists no ring, not checked")
            continue
        findings += check_entry(data, gds, progress)
    if not findings:
        findings = reported([Finding(str(folder), problems=[f"no description in {folder} lists a ring"])], progress)
    return findings


def check(paths, progress=None):
    """Findings for each path, a folder of descriptions or one description."""
    findings = []
    for path in paths:
        if not Path(path).exists():
            findings += reported([Finding(str(path), problems=[f"{path} does not exist"])], progress)
        elif Path(path).is_dir():
            findings += check_folder(path, progress)
        else:
            findings += check_description(path, progress)
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pawtile.checks.ring",
                                     description="Check that every guard ring is closed and holds the gates that it guards.")
    parser.add_argument("paths", nargs="*", default=["build/gds"], metavar="PATH",
                        help="a folder of descriptions (*.json beside their GDS), or one description; default build/gds")
    arguments = parser.parse_args(argv)
    return conclude("ring", "ring", arguments.paths, lambda paths: check(paths, print))


if __name__ == "__main__":
    sys.exit(main())
