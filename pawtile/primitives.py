# Primitives

import klayout.db as db

from . import patterns, rules, sizes
from .cell import Cell, Device, Instance, LayoutError, Port, Ring, Row, TapRow, ring_outer
from .compiler import compile_cell
from .tiler import layout_of

EXTENT_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "pSD")


def extent(cell, layers=EXTENT_LAYERS, well=False):
    """Bounding box of the drawn shapes on layers, in nm, with NWell too where well is set."""
    layout, top = layout_of(cell)
    box = db.Box()
    for name in layers + (("NWell",) if well else ()):
        box += top.bbox(layout.layer(*rules.LAYERS[name]))
    return (box.left, box.bottom, box.right, box.top)


def placed_extent(instance, layers=EXTENT_LAYERS, well=False):
    """The extent of a placed cell, in the coordinates of the cell that places it."""
    left, bottom, right, top = extent(instance.cell, layers, well)
    return (left + instance.x, bottom + instance.y, right + instance.x, top + instance.y)


def snap(value):
    return value // rules.GRID * rules.GRID


def finger_width(width, fingers):
    if fingers < 1:
        raise LayoutError(f"a device needs at least one finger, got {fingers}")
    if width % fingers:
        raise LayoutError(f"{width} nm does not split into {fingers} equal fingers")
    return width // fingers


def label_tracks(cell, nets):
    """Port labels at the middle of each net's Metal2 track."""
    for net in nets:
        box = cell.wire_of(net, "Metal2").box
        cell.ports.append(Port(net, "Metal2", snap((box[0] + box[2]) // 2), snap((box[1] + box[3]) // 2)))


def cc_pair(name="cc_pair", width=28000, length=1000, fingers=4, dummies=1, pattern=patterns.abba):
    """The input pair: two sg13_hv_pmos of width/length each, in units of two fingers around a shared drain.

    The units are placed in a common-centroid row (ABBA and its repeats) with dummy fingers at both ends.
    The dummies' gates are tied to VDD and their diffusions to the common source. The NWell is left
    to the level above, which ties it with a ring, so the body is a port of its own (BULK).
    """
    if fingers % 2:
        raise LayoutError(f"{name}: {fingers} fingers per device is odd, and the pair is drawn in units of two fingers")
    w = finger_width(width, fingers)
    cell = Cell(name)
    a = cell.add_device(Device("MA", "sg13_hv_pmos", w, length, d="DP", g="INP", s="TAIL", b="BULK"))
    b = cell.add_device(Device("MB", "sg13_hv_pmos", w, length, d="DN", g="INN", s="TAIL", b="BULK"))
    units = fingers // 2
    sequence = patterns.with_dummies(pattern(units, units), dummies)

    def dummy(index):
        return cell.add_device(Device(f"MD{index + 1}", "sg13_hv_pmos", w, length, d="TAIL", g="VDD", s="TAIL", b="BULK", dummy=True))

    fingers_of, _ = patterns.unit_fingers(sequence, {"A": a, "B": b}, 2, dummy)
    # Shield the gate and drain tracks on both sides, so that INP and INN (and DP and DN) see the same neighbours.
    cell.rows.append(Row(fingers_of, gate_tracks=["VDD", "INP", "INN", "VDD"], diffusion_tracks=["TAIL", "DP", "DN", "TAIL"],
                         balanced=[["INP", "INN"], ["DP", "DN"]]))
    cell.matched.append(["MA", "MB"])
    compile_cell(cell)
    label_tracks(cell, ["INP", "INN", "VDD", "TAIL", "DP", "DN"])
    return cell


def ring(name, kind, net, hole, width=sizes.TAP_WIDTH):
    """A closed guard ring: p+ on the substrate, or n+ in an NWell that it fills."""
    cell = Cell(name)
    cell.rings.append(Ring(kind, net, tuple(hole), width))
    outer = ring_outer(cell.rings[0])
    cell.ports.append(Port(net, "Metal1", snap(outer[0] + width // 2), snap((outer[1] + outer[3]) // 2)))
    return compile_cell(cell)


def taps(name, kind, net, x, y, length, width=sizes.TAP_WIDTH, pitch=0):
    """A row of substrate (p) or well (n) contacts, at pitch or else the least pitch."""
    cell = Cell(name)
    cell.taps.append(TapRow(kind, net, x, y, length, width, pitch))
    cell.ports.append(Port(net, "Metal1", snap(x + length // 2), snap(y + width // 2)))
    return compile_cell(cell)


def place(cell, child, x=0, y=0, nets=None, name=None):
    """Place child in cell, its ports on nets of the same names unless nets maps them, and return the instance."""
    mapping = {port: port for port in child.port_names()} | (nets or {})
    instance = Instance(child, x, y, mapping, name or f"X{len(cell.instances) + 1}")
    cell.instances.append(instance)
    return instance


def relabel(cell, instance):
    """Copy a placed cell's port labels into cell, under the nets that they meet there."""
    for port in instance.cell.ports:
        cell.ports.append(Port(instance.nets[port.name], port.layer, port.x + instance.x, port.y + instance.y))


