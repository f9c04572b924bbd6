# Swapped row cells

from pawtile import patterns, primitives
from pawtile.cell import Cell, Device, Finger, Row
from pawtile.compiler import compile_cell

NMOS = "sg13_hv_nmos"


def swapped_row(name="swapped", gate_tracks=None, diffusion_tracks=None, pattern=patterns.swapped, units=4):
    """An NMOS pair of two-finger units with dummies, drains DA and DB, gates GA and GB, common source S."""
    cell = Cell(name)
    a = cell.add_device(Device("MA", NMOS, 1000, 500, d="DA", g="GA", s="S", b="BULK"))
    b = cell.add_device(Device("MB", NMOS, 1000, 500, d="DB", g="GB", s="S", b="BULK"))
    sequence = patterns.with_dummies(pattern(units, units))
    fingers, _ = patterns.unit_fingers(sequence, {"A": a, "B": b}, 2, primitives.dummy_maker(cell, NMOS, 1000, 500, "VSS", "S", "BULK"))
    cell.rows.append(Row(fingers, gate_tracks=gate_tracks or ["VSS", ("GA", "GB"), "VSS"],
                         diffusion_tracks=diffusion_tracks or ["S", ("DA", "DB"), "S"]))
    return compile_cell(cell)


def one_side_each():
    """Two single fingers whose drains and gates lie on one side of the axis each, so each pair shares a line."""
    cell = Cell("one_side_each")
    cell.add_device(Device("MA", NMOS, 1000, 500, d="DA", g="GA", s="S", b="VSS"))
    cell.add_device(Device("MB", NMOS, 1000, 500, d="DB", g="GB", s="S", b="VSS"))
    cell.rows.append(Row([Finger("MA", "GA", "DA", "S"), Finger("MB", "GB", "S", "DB")],
                         gate_tracks=[("GA", "GB")], diffusion_tracks=["S", ("DA", "DB")]))
    return compile_cell(cell)


def abba_named_as_pair():
    """ABBA maps each device onto itself, so a pair of its nets cannot swap lines."""
    return swapped_row("abba_pair", pattern=patterns.abba, units=2)


def pair_of_unknown_net():
    return swapped_row("unknown_pair", diffusion_tracks=["S", ("DA", "DX"), "S"])


def shield_of_gate_net():
    """VSS is a gate net only (the dummies), so its diffusion line meets no strap and spans the row."""
    return swapped_row("gate_shield", diffusion_tracks=["S", "VSS", ("DA", "DB"), "VSS"])
