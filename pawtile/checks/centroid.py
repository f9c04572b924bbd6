# Common-centroid check

import argparse
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from itertools import combinations
from pathlib import Path

import klayout.db as db

from .. import description, rules
from ..description import DescriptionError

LIMIT_NM = 5  # widest centroid offset of a matched group, in x and in y separately
LABEL_LAYERS = ("Metal1.text", "Metal2.text", "Metal3.text")


class CentroidError(Exception):
    """A layout or description that the check cannot judge."""


@dataclass
class Finger:
    device: int  # the extracted device's id
    gate: str
    diffusions: tuple
    area: Fraction  # nm2
    x: Fraction  # centre of the channel, nm
    y: Fraction
    polarity: str = ""  # "p" or "n"


@dataclass
class Centroid:
    device: str
    gate: str
    drain: str
    fingers: int
    x: Fraction  # nm
    y: Fraction


@dataclass
class GroupResult:
    top: str
    centroids: list
    dx: Fraction  # nm
    dx_pair: tuple
    dy: Fraction
    dy_pair: tuple

    @property
    def passed(self):
        return self.dx <= LIMIT_NM and self.dy <= LIMIT_NM

    def line(self):
        members = ", ".join(f"{one.device} ({one.gate}, {one.drain}, {one.fingers} fingers) at "
                            f"({microns(one.x)}, {microns(one.y)}) um" for one in self.centroids)
        verdict = "pass" if self.passed else "fail"
        return f"{self.top}: {members}: dx = {nanometres(self.dx)} nm, dy = {nanometres(self.dy)} nm, {verdict}"

    def reason(self):
        parts = [f"{pair[0]} and {pair[1]} are {nanometres(offset)} nm apart in {axis}"
                 for axis, offset, pair in (("x", self.dx, self.dx_pair), ("y", self.dy, self.dy_pair))
                 if offset > LIMIT_NM]
        return f"{self.top}: {' and '.join(parts)}, over the {LIMIT_NM} nm limit"


def microns(nm):
    return f"{float(nm) / 1000:.4f}"


def nanometres(nm):
    return f"{float(nm):g}"


def contour_moments(points):
    """Twice the signed area and six times the first moments of a closed contour, by the shoelace sum."""
    area, moment_x, moment_y = 0, 0, 0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    sign = 1 if area >= 0 else -1
    return sign * area, sign * moment_x, sign * moment_y


def polygon_moments(polygon):
    """Area and first moments of a polygon in database units, holes taken out."""
    area, moment_x, moment_y = contour_moments(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour_moments(list(polygon.each_point_hole(hole)))
        area, moment_x, moment_y = area - hole_area, moment_x - hole_x, moment_y - hole_y
    return Fraction(area, 2), Fraction(moment_x, 6), Fraction(moment_y, 6)


def net_name(net):
    return net.name if net is not None and net.name else ""


def read_layout(path, top_name):
    path = Path(path)
    if not path.is_file():
        raise CentroidError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CentroidError(f"{path} is not a readable layout: {error}") from error
    top = layout.cell(top_name)
    if top is None:
        raise CentroidError(f"{path} has no cell {top_name}")
    return layout, top


def top_labels(layout, top):
    """Copy the top cell's own port labels to scratch layers, one per label layer."""
    scratch = {}
    for name in LABEL_LAYERS:
        target = layout.insert_layer(db.LayerInfo())
        source = layout.find_layer(*rules.LAYERS[name])
        if source is not None:
            for shape in top.shapes(source).each(db.Shapes.STexts):
                top.shapes(target).insert(shape.text)
        scratch[name] = target
    return scratch


def extract_fingers(path, top_name):
    """Every gate of the flattened top cell as a Finger, and a count of the extracted nets that carry each name.

    Fingers are never combined, so each gate stripe over Activ is a device of its own.
    """
    layout, top = read_layout(path, top_name)
    scratch = top_labels(layout, top)
    top.flatten(True)
    nm_per_unit = Fraction(repr(layout.dbu)) * 1000

    # Load the layers
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*rules.LAYERS[name]), name)
             for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "pSD", "NWell")}
    texts = {name: l2n.make_text_layer(index, name) for name, index in scratch.items()}
    activ, poly = drawn["Activ"], drawn["GatPoly"]

    # Derive gates and diffusions. N+ Activ in an NWell is a well tie, never an NMOS.
    p_active = activ & drawn["pSD"] & drawn["NWell"]
    n_active = activ - drawn["pSD"] - drawn["NWell"]
    p_gate, n_gate = p_active & poly, n_active & poly
    p_diffusion, n_diffusion = p_active - p_gate, n_active - n_gate
    substrate = l2n.make_layer("substrate")
    for region, name in ((p_gate, "p_gate"), (n_gate, "n_gate"), (p_diffusion, "p_diffusion"), (n_diffusion, "n_diffusion")):
        l2n.register(region, name)

    # Extract the transistors
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"), {"SD": p_diffusion, "G": p_gate, "P": poly, "W": drawn["NWell"]})
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("NMOS"), {"SD": n_diffusion, "G": n_gate, "P": poly, "W": substrate})

    # Connect the nets
    conductors = [p_diffusion, n_diffusion, p_gate, n_gate, poly, drawn["Cont"], drawn["Metal1"], drawn["Via1"], drawn["Metal2"],
                  drawn["Via2"], drawn["Metal3"], drawn["NWell"]]
    for region in conductors:
        l2n.connect(region)
    for lower, upper in ((p_diffusion, drawn["Cont"]), (n_diffusion, drawn["Cont"]), (poly, drawn["Cont"]),
                         (p_gate, poly), (n_gate, poly), (drawn["Cont"], drawn["Metal1"]),
                         (drawn["Metal1"], drawn["Via1"]), (drawn["Via1"], drawn["Metal2"]),
                         (drawn["Metal2"], drawn["Via2"]), (drawn["Via2"], drawn["Metal3"]),
                         (drawn["Metal1"], texts["Metal1.text"]), (drawn["Metal2"], texts["Metal2.text"]),
                         (drawn["Metal3"], texts["Metal3.text"])):
        l2n.connect(lower, upper)
    l2n.connect_global(substrate, "SUBSTRATE")
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top_name)
    if circuit is None:
        raise CentroidError(f"{path}: the extraction holds no circuit {top_name}")

    # Clip each gate terminal to the channel, so that only GatPoly over Activ is weighed
    channel = db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["Activ"]))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["GatPoly"])))
    gates = {}
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_def().name == "G":
                gates[terminal.device().id()] = terminal
    fingers = []
    for device in circuit.each_device():
        if device.id() not in gates:
            raise CentroidError(f"{path}: device {device.id()} has no gate terminal")
        terminal = gates[device.id()]
        shape = db.Region()
        for region in l2n.shapes_of_terminal(terminal).values():
            shape += region
        shape = (shape & channel).merged()
        area, moment_x, moment_y = Fraction(0), Fraction(0), Fraction(0)
        for polygon in shape.each():
            part, part_x, part_y = polygon_moments(polygon)
            area, moment_x, moment_y = area + part, moment_x + part_x, moment_y + part_y
        if area <= 0:
            raise CentroidError(f"{path}: the gate of device {device.id()} has no channel area")
        device_class = device.device_class()
        diffusions = tuple(net_name(device.net_for_terminal(device_class.terminal_id(name))) for name in ("S", "D"))
        polarity = {"PMOS": "p", "NMOS": "n"}[device_class.name]
        fingers.append(Finger(device.id(), net_name(terminal.net()), diffusions, area * nm_per_unit ** 2,
                              moment_x / area * nm_per_unit, moment_y / area * nm_per_unit, polarity))

    names = Counter()
    for net in circuit.each_net():
        if net.name:
            names[net.name] += 1
    return fingers, names


def check_net(top, names, net):
    """Refuse a net name that no single extracted net carries on its own."""
    if names.get(net, 0) > 1:
        raise CentroidError(f"{top}: net {net} falls apart into {names[net]} unconnected pieces")
    if names.get(net, 0) == 1:
        return
    for joined in names:
        if net in joined.split(","):
            others = ", ".join(name for name in joined.split(",") if name != net)
            raise CentroidError(f"{top}: net {net} is shorted to {others}")
    raise CentroidError(f"{top}: net {net} is missing from the layout")


def member_fingers(fingers, member):
    """The fingers of a member: its polarity, its gate net on the gate and its drain net on either diffusion.

    The polarity parts a latch's NMOS and PMOS pairs, which share their gate and drain nets.
    """
    return [finger for finger in fingers if finger.gate == member["gate"] and member["drain"] in finger.diffusions
            and finger.polarity == member["polarity"]]


def centroid(member, fingers):
    area = sum(finger.area for finger in fingers)
    x = sum(finger.area * finger.x for finger in fingers) / area
    y = sum(finger.area * finger.y for finger in fingers) / area
    return Centroid(member["device"], member["gate"], member["drain"], len(fingers), x, y)


def worst(centroids):
    """The largest offset in x and in y over every pair of centroids, with the pair that gives it."""
    if len(centroids) < 2:
        raise CentroidError("a matched group needs at least two members")
    dx, dx_pair, dy, dy_pair = Fraction(-1), None, Fraction(-1), None
    for first, second in combinations(centroids, 2):
        if abs(first.x - second.x) > dx:
            dx, dx_pair = abs(first.x - second.x), (first.device, second.device)
        if abs(first.y - second.y) > dy:
            dy, dy_pair = abs(first.y - second.y), (first.device, second.device)
    return dx, dx_pair, dy, dy_pair


def judge(top, centroids):
    return GroupResult(top, list(centroids), *worst(centroids))


def check_group(top, fingers, names, group):
    claimed, centroids = {}, []
    for member in group:
        for net in (member["gate"], member["drain"]):
            check_net(top, names, net)
        found = member_fingers(fingers, member)
        if not found:
            raise CentroidError(f"{top}: {member['device']} matches no {member['polarity']}-channel finger with gate "
                                f"{member['gate']} and a diffusion on {member['drain']}")
        if "fingers" in member and len(found) != member["fingers"]:
            raise CentroidError(f"{top}: {member['device']} has {len(found)} fingers on gate {member['gate']} and drain "
                                f"{member['drain']} in the layout, and {member['fingers']} in its description")
        for finger in found:
            if finger.device in claimed:
                raise CentroidError(f"{top}: {claimed[finger.device]} and {member['device']} claim the same fingers, "
                                    "so their gate and drain nets do not tell them apart")
            claimed[finger.device] = member["device"]
        centroids.append(centroid(member, found))
    return judge(top, centroids)


def check_layout(path, top, groups):
    """Centroids and worst offsets of every matched group of top in the GDS at path."""
    fingers, names = extract_fingers(path, top)
    return [check_group(top, fingers, names, group) for group in groups]


def groups_in(folder):
    """(GDS path, top, groups) for every description in folder that holds a matched group."""
    found = [(gds, data["top"], data["matched"]) for data, gds in description.folder_entries(folder) if data["matched"]]
    if not found:
        raise CentroidError(f"{folder} holds no cell description with a matched group")
    return found


def check_folder(folder):
    results = []
    for path, top, groups in groups_in(folder):
        results += check_layout(path, top, groups)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pawtile.checks.centroid",
                                     description="Check that every matched group of a build shares one centroid.")
    parser.add_argument("folder", help="the folder of GDS files and their JSON descriptions, such as build/gds")
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as exit:
        # Turn a usage error into the check's own failure line, so that no caller reads it as a pass
        if exit.code:
            print("centroid check failed: the command line names no single folder")
            return 1
        return 0

    # Stop at the first layout that cannot be judged, but judge every group of those that can
    failed, count = [], 0
    try:
        for path, top, groups in groups_in(arguments.folder):
            for result in check_layout(path, top, groups):
                print(result.line(), flush=True)
                count += 1
                if not result.passed:
                    failed.append(result.reason())
    except (CentroidError, DescriptionError) as error:
        print(f"centroid check failed: {error}")
        return 1
    except Exception as error:  # a crash must fail the check, never pass it
        print(f"centroid check failed: {type(error).__name__}: {error}")
        return 1
    if failed:
        print(f"centroid check failed: {len(failed)} group{'s' if len(failed) != 1 else ''} off centre: {'; '.join(failed)}")
        return 1
    print(f"centroid check passed: {count} group{'s' if count != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
