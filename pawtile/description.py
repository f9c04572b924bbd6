# Build description for the own checks

import json
from pathlib import Path

from . import rules
from .cell import KINDS, all_cells


class DescriptionError(Exception):
    """A description, or a folder of them, that a check cannot use."""


def matched_groups(top):
    """Every matched group of top and the cells that it places, as members on top's nets, each group once."""
    groups, seen = [], set()

    def walk(cell, prefix, nets):
        for group in cell.matched:
            paths = tuple(prefix + path for path in group)
            if paths in seen:
                continue
            seen.add(paths)
            members = []
            for path in group:
                device, mapping = resolve(cell, path, nets)
                members.append({"device": prefix + path, "polarity": rules.MODELS[device.model][1], "gate": mapping(device.g),
                                "drain": mapping(device.d), "fingers": device.fingers})
            groups.append(members)
        for instance in cell.instances:
            walk(instance.cell, f"{prefix}{instance.name}/", outer(instance, nets))

    walk(top, "", {})
    return groups


def outer(instance, nets):
    """The nets of the level above for the ports of a placed cell."""
    return {port: nets.get(net, net) for port, net in instance.nets.items()}


def resolve(cell, path, nets):
    """The device at path below cell, and a function that names its nets at the level of nets."""
    instances, device = cell.device_path(path)
    for instance in instances:
        nets = outer(instance, nets)
    return device, lambda net: nets.get(net, net)


def symmetry(top):
    """The pairs, net map and supplies of top and the cells that it places, on top's nets.

    A pair, image or supply of a placed cell must reach top through its ports, because the extracted
    netlist names inner nets in its own way.
    """
    pairs, images, supplies = [], {}, []

    def walk(cell, nets, path):
        def lift(net):
            if nets is not None and net not in nets:
                raise DescriptionError(f"{top.name}: {path}{net} of {cell.name} is no port there, so the extraction cannot name it")
            return net if nets is None else nets[net]

        for first, second, kind in cell.pairs:
            pair = {"first": lift(first), "second": lift(second), "kind": kind}
            if pair not in pairs:
                pairs.append(pair)
        for net, image in cell.images.items():
            images[lift(net)] = lift(image)
        for net in map(lift, cell.supplies):
            if net not in supplies:
                supplies.append(net)
        for instance in cell.instances:
            walk(instance.cell, instance.nets if nets is None else {port: nets[net] for port, net in instance.nets.items() if net in nets},
                 f"{path}{instance.name}/")

    walk(top, None, "")
    return {"pairs": pairs, "map": images, "supplies": supplies}


def describe(top):
    rings = [{"cell": one.name, "kind": one.rings[0].kind, "net": one.rings[0].net} for one in all_cells(top) if one.rings]
    return {"top": top.name, "ports": top.port_names(), "rings": list({ring["cell"]: ring for ring in rings}.values()),
            "matched": matched_groups(top)} | symmetry(top)


def write(top, folder):
    path = Path(folder) / f"{top.name}.json"
    path.write_text(json.dumps(describe(top), indent=1) + "\n")
    return path


def text(value):
    return isinstance(value, str) and bool(value)


def names(value):
    return isinstance(value, list) and all(text(name) for name in value)


def read(path):
    """A description with every field checked: {"top", "ports", "rings", "matched", "pairs", "map", "supplies"}."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise DescriptionError(f"{path.name} cannot be read: {error.strerror or error}") from None
    except (UnicodeDecodeError, ValueError) as error:
        raise DescriptionError(f"{path.name} is not valid JSON: {error}") from None
    if not isinstance(data, dict) or not text(data.get("top")):
        raise DescriptionError(f"{path.name} names no top cell")
    if not isinstance(data.get("rings"), list):
        raise DescriptionError(f"{path.name} has no list of rings")
    if not isinstance(data.get("matched"), list):
        raise DescriptionError(f"{path.name} has no list of matched groups")
    for index, ring in enumerate(data["rings"]):
        if not isinstance(ring, dict) or not all(text(ring.get(key)) for key in ("cell", "kind", "net")):
            raise DescriptionError(f"{path.name}: ring entry {index + 1} lacks a cell, kind or net")
        if ring["kind"] not in KINDS:
            raise DescriptionError(f"{path.name}: ring {ring['cell']} is of kind {ring['kind']!r}, not p or n")
    for group in data["matched"]:
        if not isinstance(group, list) or len(group) < 2:
            raise DescriptionError(f"{path.name}: a matched group needs a list of at least two members, got {group!r}")
        for member in group:
            if not isinstance(member, dict) or not all(text(member.get(key)) for key in ("device", "gate", "drain")):
                raise DescriptionError(f"{path.name}: a member needs a device, a gate and a drain net, got {member!r}")
            if member.get("polarity") not in KINDS:
                raise DescriptionError(f"{path.name}: a member needs its polarity, p or n, got {member!r}")
            if not isinstance(member.get("fingers"), int) or member["fingers"] < 1:
                raise DescriptionError(f"{path.name}: a member needs its count of fingers, got {member!r}")

    # Check the pair-symmetry fields
    if not names(data.get("ports")):
        raise DescriptionError(f"{path.name} has no list of port names")
    if not isinstance(data.get("pairs"), list):
        raise DescriptionError(f"{path.name} has no list of pairs")
    for pair in data["pairs"]:
        if not isinstance(pair, dict) or not all(text(pair.get(key)) for key in ("first", "second", "kind")):
            raise DescriptionError(f"{path.name}: a pair needs a first net, a second net and a kind, got {pair!r}")
    images = data.get("map")
    if not isinstance(images, dict) or not all(text(net) and text(image) for net, image in images.items()):
        raise DescriptionError(f"{path.name} has no net map from net names to net names")
    for net, image in images.items():
        if images.get(image, image) != net:
            raise DescriptionError(f"{path.name}: the net map takes {net} to {image} but {image} to {images.get(image, image)}")
    if not names(data.get("supplies")):
        raise DescriptionError(f"{path.name} has no list of supply nets")
    return data


def folder_entries(folder):
    """(description, GDS path) for every description in folder. Every GDS there needs a description that names it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DescriptionError(f"{folder} is not a folder")
    entries = []
    for path in sorted(folder.glob("*.json")):
        data = read(path)
        gds = folder / f"{data['top']}.gds"
        if not gds.is_file():
            raise DescriptionError(f"{data['top']}: {gds.name} is missing beside its description {path.name}")
        entries.append((data, gds))
    named = {gds.name for _, gds in entries}
    if orphans := sorted(path.name for path in folder.glob("*.gds") if path.name not in named):
        raise DescriptionError(f"{', '.join(orphans)} in {folder} has no description, so its rings and groups would go unchecked")
    if not entries:
        raise DescriptionError(f"{folder} holds no description")
    return entries
