# Comparator floorplan estimate

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

from .area import AreaError, read_sizes

# Budgets and the ring band, from the architecture plan, section Floorplan (um and um2)
RING_HEIGHT = 15.0
RING_BUDGET = 800.0
DEAD_BUDGET = 400.0
PLAN_TOTAL = 2400.0
LIMIT = 3000.0

RING_LINE = "rings, taps, well spacing and channels between groups"
DEAD_LINE = "dead space, from fitting every group to the widest"

# build/area.csv rounds width, height and area to 1 nm and 0.001 um2
AREA_ROUNDING = 0.0005


class FloorplanError(ValueError):
    pass


class Part(NamedTuple):
    primitive: str
    count: int
    use: str
    stand_in: str = ""


class Group(NamedTuple):
    name: str
    budget: float
    parts: tuple


# Groups of the architecture plan, section Floorplan, with their budgets
GROUPS = (
    # One pair, section Starting sizes and budgets
    Group("input pair with its routing", 150.0, (
        Part("cc_pair", 1, "PMOS input pair"),
    )),

    # One 1:8 mirror from IBIAS, section Starting sizes and budgets
    Group("tail mirror, 1:8 with dummies, two rows", 210.0, (
        Part("mirror_p", 1, "tail mirror"),
    )),

    # Two NMOS diodes and a cross-coupled NMOS pair, section Starting sizes and budgets
    Group("loads", 150.0, (
        Part("mirror_n", 2, "NMOS diodes and cross-coupled pair",
             "the loads are not drawn, so each pair of load devices is taken as one 2:2 mirror_n"),
    )),

    # One StrongARM latch, section Starting sizes and budgets
    Group("latch", 200.0, (
        Part("latch", 1, "StrongARM latch"),
    )),

    # One series gate, one VCM tie and one VDD tie for each of GP and GN, section Operation
    Group("switches (series, VCM and VDD ties, both sides)", 120.0, (
        Part("tgate", 2, "series switches INP to GP and INN to GN"),
        Part("tgate", 2, "VCM ties"),
        Part("tgate", 2, "VDD ties",
             "the single PMOS removal switch is not drawn, so a tgate stands in for it and overstates it by its NMOS row"),
    )),

    # The decision logic, the t_p delay and the switch logic of the comparator's reference schematic
    Group("logic, interlock and t_p delay", 350.0, (
        Part("nor2", 1, "DONEb from OUTP and OUTN"),
        Part("nand2", 1, "GATE_CTRL from CLK and DONEb"),
        Part("inv", 2, "RDY and DONE from DONEb"),
        Part("inv", 2, "OUTP and OUTN from the latch nodes"),
        Part("delay", 1, "t_p delay, three starved stages with their bias mirrors"),
        Part("inv", 3, "COMP_CLK, sharpening the delay's edge and restoring its polarity"),
        Part("nor2", 2, "switch requests: EQ or RM, VCM tie"),
        Part("nand2", 3, "switch requests: series switches, RM with CLK, VDD tie"),
        Part("inv", 4, "switch requests: their complements"),
        Part("nor2", 2, "open states of the series switches and the VCM ties"),
        Part("inv", 8, "open states: the PMOS lines sensed, and two gate delays on each"),
        Part("nand2", 3, "interlock, the other two groups open"),
        Part("nor2", 3, "interlock, each group's request with the other two open"),
        Part("inv", 5, "drives of the switch lines SP, SN, CP, CN and VP"),
    )),
)


class Fit(NamedTuple):
    group: Group
    shelves: list
    height: float
    drawn: float
    fitted: float
    dead: float


class Estimate(NamedTuple):
    width: float
    widest: tuple
    fits: list
    ring: float
    height: float
    total: float


def nm(value):
    return round(value * 1000)


def check_groups(groups, sizes):
    """Refuse a group table that names a cell without a primitive row in area.csv, or a row whose area is off."""
    if not groups:
        raise FloorplanError("the group table is empty")
    for group in groups:
        if not group.parts:
            raise FloorplanError(f"{group.name}: the group holds no primitive")
        for part in group.parts:
            if not isinstance(part.count, int) or isinstance(part.count, bool) or part.count < 1:
                raise FloorplanError(f"{group.name}: {part.count!r} instances of {part.primitive} is not a positive count")
            size = sizes.get(part.primitive)
            if size is None:
                raise FloorplanError(f"{group.name}: {part.primitive} has no row in area.csv")
            if size.kind != "primitive":
                raise FloorplanError(f"{group.name}: {part.primitive} is a {size.kind}, not a primitive")
            if abs(size.width * size.height - size.area) > AREA_ROUNDING * (size.width + size.height + 1):
                raise FloorplanError(f"{group.name}: {part.primitive} is listed as {size.width} x {size.height} um "
                                     f"but {size.area} um2")


def block_width(groups, sizes):
    """(width in nm, group name, primitive) of the widest instance, the first of equals."""
    widest = None
    for group in groups:
        for part in group.parts:
            width = nm(sizes[part.primitive].width)
            if widest is None or width > widest[0]:
                widest = (width, group.name, part.primitive)
    return widest


def shelves(cells, sizes, width):
    """Shelves of width nm, filled left to right with the tallest instances first."""
    rows, used = [], 0
    for cell in sorted(cells, key=lambda cell: -nm(sizes[cell].height)):
        cell_width = nm(sizes[cell].width)
        if not rows or used + cell_width > width:
            rows.append([])
            used = 0
        rows[-1].append(cell)
        used += cell_width
    return rows


def fit_group(group, sizes, width):
    cells = [part.primitive for part in group.parts for _ in range(part.count)]
    rows = shelves(cells, sizes, width)

    # Sum heights and areas in nm and nm2, then convert
    height = sum(max(nm(sizes[cell].height) for cell in row) for row in rows)
    drawn = sum(nm(sizes[cell].width) * nm(sizes[cell].height) for cell in cells)
    fitted = width * height
    return Fit(group, rows, height / 1e3, drawn / 1e6, fitted / 1e6, (fitted - drawn) / 1e6)


def estimate(groups, sizes):
    check_groups(groups, sizes)
    width, group, primitive = block_width(groups, sizes)
    fits = [fit_group(one, sizes, width) for one in groups]

    # Add the ring band across the full width
    ring = width * nm(RING_HEIGHT) / 1e6
    height = sum(fit.height for fit in fits) + RING_HEIGHT
    total = sum(fit.fitted for fit in fits) + ring
    return Estimate(width / 1e3, (group, primitive), fits, ring, height, total)


def counted(group):
    counts = {}
    for part in group.parts:
        counts[part.primitive] = counts.get(part.primitive, 0) + part.count
    return ", ".join(f"{count} {primitive}" for primitive, count in counts.items())


def estimated(group):
    return any(part.stand_in for part in group.parts)


def report(result, source):
    lines = [
        f"Generated by `make floorplan` from {source}.",
        "",
        "# Comparator floorplan estimate",
        "",
        "| Group | Instances | Drawn (um2) | Fitted height (um) | Fitted (um2) | Dead space (um2) | Budget (um2) |",
        "|---|---|---:|---:|---:|---:|---:|",
    ]

    # One row for each group, then the ring band, the dead space and the totals
    for fit in result.fits:
        name = fit.group.name + (", estimated" if estimated(fit.group) else "")
        shelf_count = f"{len(fit.shelves)} shelf" if len(fit.shelves) == 1 else f"{len(fit.shelves)} shelves"
        lines.append(f"| {name} | {counted(fit.group)} in {shelf_count} | {fit.drawn:.1f} | {fit.height:.3f} | "
                     f"{fit.fitted:.1f} | {fit.dead:.1f} | {fit.group.budget:.0f} |")
    dead = sum(fit.dead for fit in result.fits)
    drawn = sum(fit.drawn for fit in result.fits)
    budget = sum(fit.group.budget for fit in result.fits) + RING_BUDGET + DEAD_BUDGET
    lines += [
        f"| {RING_LINE} | {RING_HEIGHT:g} um of height across the block | | {RING_HEIGHT:.3f} | {result.ring:.1f} | | {RING_BUDGET:.0f} |",
        f"| {DEAD_LINE} | included in the groups' fitted areas | | | | {dead:.1f} | {DEAD_BUDGET:.0f} |",
        f"| total | | {drawn:.1f} | {result.height:.3f} | {result.total:.1f} | {dead:.1f} | {budget:.0f} |",
        "",
    ]

    # Block size and verdict
    primitive = result.widest[1]
    verdict = "within" if result.total <= LIMIT else "over"
    lines += [
        f"The block is {result.width:.3f} um wide, the width of {primitive}, its widest primitive, and "
        f"{result.height:.3f} um high. Each group is packed into shelves of that width, tallest instances first, "
        f"with no space between instances.",
        "",
        f"The estimate is {result.total:.0f} um2, against the plan's budget of about {PLAN_TOTAL:.0f} um2 "
        f"({result.total - PLAN_TOTAL:+.0f} um2), and {verdict} the limit of {LIMIT:.0f} um2 "
        f"({result.total - LIMIT:+.0f} um2).",
    ]

    # Stand-ins and counted gates for what is not drawn yet
    notes = {}
    for fit in result.fits:
        for part in fit.group.parts:
            if part.stand_in:
                counts = notes.setdefault(part.stand_in, {})
                counts[part.primitive] = counts.get(part.primitive, 0) + part.count
    if notes:
        lines += ["", "The estimated rows rest on these assumptions:", ""]
        lines += [f"- {', '.join(f'{count} {primitive}' for primitive, count in counts.items())}: {reason}."
                  for reason, counts in notes.items()]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawtile.floorplan")
    parser.add_argument("areas", help="build/area.csv")
    parser.add_argument("--output", help="the report, by default floorplan/floorplan.md beside the areas")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output) if arguments.output else Path(arguments.areas).parent / "floorplan" / "floorplan.md"

    # Read the areas and fit the groups
    print(f"reading {arguments.areas}")
    try:
        result = estimate(GROUPS, read_sizes(arguments.areas))
    except (AreaError, FloorplanError) as error:
        print(f"floorplan estimate failed: {error}")
        return 1
    lines = report(result, arguments.areas)
    print("\n".join(lines[2:]))

    # Write the report
    try:
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text("\n".join(lines) + "\n")
    except OSError as error:
        print(f"floorplan estimate failed: cannot write {output}: {error}")
        return 1
    print(f"floorplan estimate written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
