# GDS writer

import os
import tempfile
from pathlib import Path

import klayout.db as db

from . import rules
from .cell import check_cells, enlarged, ring_outer


def ring_contacts(ring, rule):
    """Contacts all along a ring: one in each corner square and a column along each side."""
    size, left, bottom, right, top = rule("Cnt.a"), *ring.hole
    width = ring.width
    boxes = []
    offset = (width - size) // 2
    corners = [(left - width, bottom - width), (right, bottom - width), (left - width, top), (right, top)]
    for x, y in corners:
        boxes.append((x + offset, y + offset, x + offset + size, y + offset + size))
    # Side columns keep Cnt.b from the corner contacts as well.
    gap = rule("Cnt.b") - offset
    for start, end, fixed, horizontal in ((left, right, bottom - width, True), (left, right, top, True),
                                          (bottom, top, left - width, False), (bottom, top, right, False)):
        length = end - start - 2 * (gap - rule("Cnt.c"))
        if length < size + 2 * rule("Cnt.c"):
            continue
        for at in rules.contact_column(length, rule):
            along = start + gap - rule("Cnt.c") + at
            boxes.append((along, fixed + offset, along + size, fixed + offset + size) if horizontal
                         else (fixed + offset, along, fixed + offset + size, along + size))
    return boxes


class Drawing:
    def __init__(self, layout, target):
        self.layout, self.target = layout, target

    def box(self, layer, box):
        self.target.shapes(self.layout.layer(*rules.LAYERS[layer])).insert(db.Box(*box))

    def region(self, layer, region):
        self.target.shapes(self.layout.layer(*rules.LAYERS[layer])).insert(region)

    def text(self, layer, name, x, y):
        self.target.shapes(self.layout.layer(*rules.LAYERS[layer])).insert(db.Text(name, db.Trans(x, y)))


def draw_row(drawing, row):
    plan = row.plan
    rule = plan.value
    size = rule("Cnt.a")
    for left, right in plan.segments:
        drawing.box("Activ", (left, plan.y, right, plan.y + plan.w))
    for gate in plan.gates:
        drawing.box("GatPoly", plan.poly_box(gate))
        drawing.box("Cont", plan.gate_contact(gate))
    for centre, _ in plan.straps:
        for bottom in plan.contact_rows:
            drawing.box("Cont", (centre - size // 2, bottom, centre + size // 2, bottom + size))
    activ = plan.activ_box
    if plan.polarity == "p":
        drawing.box("pSD", enlarged(activ, rule("pSD.c"), rule("pSD.i1")))
        drawing.box("NWell", enlarged(activ, rule("NW.c1")))
    drawing.box("ThickGateOx", enlarged(activ, rule("TGO.c")))


def draw_ring(drawing, ring, rule):
    outer = ring_outer(ring)
    band = db.Region(db.Box(*outer)) - db.Region(db.Box(*ring.hole))
    drawing.region("Activ", band)
    drawing.region("Metal1", band)
    for contact in ring_contacts(ring, rule):
        drawing.box("Cont", contact)
    if ring.kind == "p":
        margin = rule("pSD.c1")
        drawing.region("pSD", db.Region(db.Box(*enlarged(outer, margin))) - db.Region(db.Box(*enlarged(ring.hole, -margin))))
    else:
        drawing.box("NWell", enlarged(outer, rule("NW.e1")))
    drawing.box("ThickGateOx", enlarged(outer, rule("TGO.a")))


def draw_taps(drawing, tap, rule):
    box = (tap.x, tap.y, tap.x + tap.length, tap.y + tap.width)
    drawing.box("Activ", box)
    drawing.box("Metal1", box)
    size = rule("Cnt.a")
    bottom = tap.y + (tap.width - size) // 2
    for at in rules.contact_column(tap.length, rule, tap.pitch):
        drawing.box("Cont", (tap.x + at, bottom, tap.x + at + size, bottom + size))
    if tap.kind == "p":
        drawing.box("pSD", enlarged(box, rule("pSD.c1")))
    drawing.box("ThickGateOx", enlarged(box, rule("TGO.a")))


def draw_cell(layout, cell, made, device_class="hv"):
    if cell.name in made:
        return made[cell.name]
    target = layout.create_cell(cell.name)
    made[cell.name] = target
    drawing = Drawing(layout, target)
    rule = lambda name: rules.value(name, device_class)  # noqa: E731
    for row in cell.rows:
        draw_row(drawing, row)

    # Cover all rows with one oxide, because two rows may lie closer than TGO.e, which a gap in it would break
    if len(cell.rows) > 1:
        oxide = [enlarged(row.plan.activ_box, rule("TGO.c")) for row in cell.rows]
        drawing.box("ThickGateOx", (min(box[0] for box in oxide), min(box[1] for box in oxide),
                                    max(box[2] for box in oxide), max(box[3] for box in oxide)))
    for ring in cell.rings:
        draw_ring(drawing, ring, rule)
    for tap in cell.taps:
        draw_taps(drawing, tap, rule)
    for wire in cell.wires:
        drawing.box(wire.layer, wire.box)
    for layer, boxes in cell.covers.items():
        for box in boxes:
            drawing.box(layer, box)
    for port in cell.ports:
        drawing.text(f"{port.layer}.text", port.name, port.x, port.y)
    for instance in cell.instances:
        child = draw_cell(layout, instance.cell, made, device_class)
        trans = db.Trans(instance.x, instance.y) * (db.Trans(db.Trans.M90) if instance.mirrored else db.Trans())
        target.insert(db.CellInstArray(child.cell_index(), trans))
    return target


def layout_of(cell):
    check_cells(cell)
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, draw_cell(layout, cell, {})


def write_gds(cell, path):
    """Write cell and everything that it places. A description that fails leaves no file behind."""
    layout, top = layout_of(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format, options.write_context_info = "GDS2", False
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=path.parent)
    os.close(handle)
    try:
        top.write(temporary, options)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return top.dbbox()
