# Baseline gap cases

from dataclasses import dataclass

from pawtile.cell import Cell, Device, Finger, Row

NMOS = ("sg13_hv_nmos", 1000, 450)
PMOS = ("sg13_hv_pmos", 1000, 400)


def stacked(name, rows):
    """A cell of rows from the bottom up, each a list of (device, model, finger width, length, fingers)."""
    cell = Cell(name)
    for devices in rows:
        fingers = []
        for device, model, width, length, count in devices:
            cell.add_device(Device(device, model, width, length, d="D", g=f"G{device}", s="S", b="B"))
            fingers += [Finger(device, f"G{device}", *(("S", "D") if index % 2 == 0 else ("D", "S"))) for index in range(count)]
        cell.rows.append(Row(fingers))
    return cell


def ladder():
    """Every gap of two polarities from the bottom up: two NMOS side by side, an NMOS row above, a PMOS row,
    and two PMOS side by side. Each row starts with a one-finger device of one size, so the gates of
    neighbouring rows of one polarity line up."""
    return stacked("ladder", [
        [("MA", *NMOS, 1), ("MB", *NMOS, 2)],
        [("MC", *NMOS, 1)],
        [("MD", *PMOS, 1)],
        [("ME", *PMOS, 1), ("MF", *PMOS, 2)],
    ])


def flipped():
    """A PMOS row below an NMOS row."""
    return stacked("flipped", [[("MA", *PMOS, 1)], [("MB", *NMOS, 1)]])


def narrow():
    """A 0.5 um NMOS finger, whose kit straps fall below M1.d."""
    return stacked("narrow", [[("MA", "sg13_hv_nmos", 500, 450, 1)]])


@dataclass(frozen=True)
class GapCase:
    cell: object
    # the gap to close by one grid step, as an index in the order that the baseline sets them, or "M1.d"
    shrink: object
    # the gap's kind and its rule, which the kit's deck must then flag, from "SG13G2 Layout Rules"
    kind: str
    rule: str


CASES = [
    GapCase(ladder, 0, "in row n", "Act.b"),  # 5.5 Activ
    GapCase(ladder, 1, "in row p", "Act.b"),
    GapCase(ladder, 2, "rows n/n", "Gat.b"),  # 5.8 GatPoly
    GapCase(ladder, 3, "rows n/p", "NW.d1"),  # 5.1 NWell
    GapCase(ladder, 4, "rows p/p", "Gat.b"),
    GapCase(flipped, 0, "rows p/n", "NW.d1"),
    GapCase(narrow, "M1.d", "", "M1.d"),  # 5.16 Metal1
]
