# Kit PCell area baseline

import argparse
import csv
import importlib
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import xml.etree.ElementTree as ET
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import area, rules, testcells
from .cell import LayoutError, all_cells, snapshot
from .checks.kit_lvs import python
from .tiler import layout_of

PRIMITIVES = ("cc_pair", "mirror_p", "mirror_n", "latch", "tgate", "inv", "nand2", "nor2", "starved", "delay")

KIT = "ihp-sg13g2"
KIT_PYTHON = ("libs.tech/klayout/python", "libs.tech/klayout/python/pycell4klayout-api/source/python")
KIT_MODULE = "sg13g2_pycell_lib"
LIBRARY = "SG13_dev"
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
DECK = "libs.tech/klayout/tech/drc"
DECK_GROUPS = ("feol", "beol", "forbidden", "geometry", "pin")

# Rule groups of the deck that are not run, with the reason printed on every run
LEFT_OUT = {
    "latchup": 'the kit\'s MOS PCells draw no well or substrate tie, and neither does a primitive, so every device '
               'would break LU.a and LU.b (section 7.2.2 of "SG13G2 Layout Rules"). The ties belong to the level above',
    "density": "the global densities (AFil.g, GFil.g, M1.j and the like) apply to a whole chip, which no "
               "primitive can meet alone",
}

# Spacing rules between the facing sides of two PCells or rows: (rule, layer of the first, layer of the
# second, whether it applies only between a PMOS and an NMOS side, with the layer of the first on the PMOS)
SPACES = [
    ("Act.b", "Activ", "Activ", False),
    ("Gat.b", "GatPoly", "GatPoly", False),
    ("Gat.d", "GatPoly", "Activ", False),
    ("Gat.d", "Activ", "GatPoly", False),
    ("M1.b", "Metal1", "Metal1", False),
    ("NW.d1", "NWell", "Activ", True),
    ("pSD.d", "pSD", "Activ", True),
    ("pSD.j1", "pSD", "Activ", True),
]

# Layers whose shapes on both sides must overlap, touch or keep the rule's space
MERGED = [("TGO.e", "ThickGateOx"), ("NW.b", "NWell"), ("pSD.b", "pSD")]

# Between rows the oxide is left out, because one ThickGateOx rectangle is drawn over the whole placement
ROW_MERGED = [(rule, name) for rule, name in MERGED if name != "ThickGateOx"]

SIDE_LAYERS = ("Activ", "GatPoly", "Metal1", "pSD", "NWell", "ThickGateOx")

# Between the placements of two primitives in the checked layout, far beyond every space rule
SPACING = 20000

TIME_LIMIT = 600
THREADS = 2

# The deck names each report after its tables, and the file system allows 255 bytes
NAME_BUDGET = 180

COLUMNS = ["primitive", "rows", "polarities", "pcells", "dummy_pcells", "added_wells", "added_metal1",
           "added_thickgateox", "drawn_width_um", "drawn_height_um", "drawn_area_um2", "baseline_width_um",
           "baseline_height_um", "baseline_area_um2", "ratio", "gaps", "drawn_edges", "baseline_edges"]


class BaselineError(RuntimeError):
    pass


@dataclass
class Part:
    """One PCell: a device's fingers in one row."""
    device: str
    model: str
    w: int  # one finger, nm
    l: int  # nm
    fingers: int
    dummy: bool

    @property
    def polarity(self):
        return rules.MODELS[self.model][1]


@dataclass
class Gap:
    kind: str
    rule: str
    value: int  # nm, between the facing Activ edges


@dataclass
class Placement:
    name: str
    cell: object
    rows: list
    gaps: list
    added: dict  # layer: shapes added to the PCells

    @property
    def pcells(self):
        return sum(len(row) for row in self.rows)

    @property
    def dummies(self):
        return sum(part.dummy for row in self.rows for part in row)


# Find the primitives

def find_primitives(names, test_cells=None):
    """The cells of names as the test cells place them. A name that no test cell places fails."""
    test_cells = testcells.TEST_CELLS if test_cells is None else test_cells
    found = {}
    for make in test_cells.values():
        for cell in all_cells(make()):
            if cell.name not in names:
                continue
            first = found.setdefault(cell.name, cell)
            if first is not cell and snapshot(first) != snapshot(cell):
                raise BaselineError(f"two test cells place different cells named {cell.name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BaselineError(f"no test cell places {', '.join(missing)}")
    return [found[name] for name in names]


def parts_of(cell):
    """One Part for each device in each row, in the order of its first finger there."""
    if not cell.rows:
        raise BaselineError(f"{cell.name} holds no row of devices")
    rows = []
    for row in cell.rows:
        counts = {}
        for finger in row.fingers:
            counts[finger.device] = counts.get(finger.device, 0) + 1
        parts = []
        for name, count in counts.items():
            device = cell.devices.get(name)
            if device is None:
                raise BaselineError(f"{cell.name}: a finger names device {name}, which the cell lacks")
            if device.model not in PCELLS:
                raise BaselineError(f"{cell.name}/{name}: the kit has no PCell for model {device.model}")
            parts.append(Part(name, device.model, device.w, device.l, count, device.dummy))
        if not parts:
            raise BaselineError(f"{cell.name}: a row has no finger")
        rows.append(parts)
    return rows


# Read the drawn sizes

def drawn_size(cell):
    """Width and height in um of the cell's bounding box over every layer, as pawtile.build measures it."""
    layout, top = layout_of(cell)
    box = top.dbbox()
    return round(box.width(), 3), round(box.height(), 3), round(box.area(), 3)


def read_drawn(path, names):
    """{primitive: (width, height, area)} from the rows of kind primitive in build/area.csv."""
    try:
        area.read_areas(path)
    except area.AreaError as error:
        raise BaselineError(str(error)) from None
    with open(path, newline="") as handle:
        rows = {row["cell"]: row for row in csv.DictReader(handle)}
    sizes = {}
    for name in names:
        row = rows.get(name)
        if row is None or row["kind"] != "primitive":
            raise BaselineError(f"{path} has no primitive row for {name}: run make layouts")
        sizes[name] = (float(row["width_um"]), float(row["height_um"]), float(row["area_um2"]))
    return sizes


# Load the kit's PCells

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BaselineError("PDK_ROOT is not set, so the IHP SG13G2 kit cannot be found")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise BaselineError(f"no IHP SG13G2 kit at {kit}")
    return kit


@contextmanager
def quiet_import():
    """Run the kit's import in a temporary folder of its own, with the kit's warnings about psutil dropped.

    The kit writes each preprocessed module to the temporary folder under a fixed name and deletes it again,
    so two runs at once would remove each other's files. Without psutil it warns once per module, and it
    needs psutil only to look for KLayout among the parent processes, which are Python here anyway.
    """
    sys.stdout.flush()
    sys.stderr.flush()
    streams = [(1, sys.stdout), (2, sys.stderr)]
    saved = [os.dup(number) for number, _ in streams]
    previous = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="pawtile_kit_") as private:
        captured = [tempfile.TemporaryFile(mode="w+", dir=private) for _ in streams]
        for (number, _), file in zip(streams, captured):
            os.dup2(file.fileno(), number)
        tempfile.tempdir = private
        try:
            yield
        finally:
            tempfile.tempdir = previous
            for (number, stream), copy, file in zip(streams, saved, captured):
                stream.flush()
                os.dup2(copy, number)
                os.close(copy)
                file.seek(0)
                stream.write("".join(line for line in file if "psutil" not in line))
                file.close()


def pcell_library(kit, name=LIBRARY):
    library = db.Library.library_by_name(name)
    if library is not None:
        return library
    folders = [kit / folder for folder in KIT_PYTHON]
    for folder in folders:
        if not folder.is_dir():
            raise BaselineError(f"the kit has no KLayout Python folder {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    try:
        with quiet_import():
            importlib.import_module(KIT_MODULE)
    except (Exception, SystemExit) as error:  # noqa: BLE001
        raise BaselineError(f"the kit's PCell module {KIT_MODULE} failed to load: {type(error).__name__}: {error}") from None
    library = db.Library.library_by_name(name)
    if library is None:
        raise BaselineError(f"the kit's PCell module {KIT_MODULE} registered no library {name}")
    return library


def layer(layout, name):
    return layout.layer(*rules.LAYERS[name])


def boxes_of(layout, cell):
    """{layer: bounding box} over the layers that set spaces, for the layers that the cell draws."""
    found = {}
    for name in SIDE_LAYERS:
        box = cell.bbox(layer(layout, name))
        if not box.empty():
            found[name] = box
    return found


def check_pcell(layout, cell, part):
    """Refuse a PCell that is empty or whose gates differ from the part's count, length or width. The kit
    returns an empty cell when its code fails on a parameter, and draws another size for some values."""
    what = f"{PCELLS[part.model]} for {part.device} ({part.fingers} x {part.w}/{part.l} nm)"
    if cell is None:
        raise BaselineError(f"the kit returned no cell for {what}")
    if cell.bbox().empty():
        raise BaselineError(f"the kit returned an empty cell for {what}")
    activ = db.Region(cell.begin_shapes_rec(layer(layout, "Activ")))
    poly = db.Region(cell.begin_shapes_rec(layer(layout, "GatPoly")))
    gates = list((activ & poly).merged().each())
    sizes = sorted({(gate.bbox().width(), gate.bbox().height()) for gate in gates})
    if len(gates) != part.fingers or sizes != [(part.l, part.w)]:
        raise BaselineError(f"the kit drew {len(gates)} gates of {', '.join(f'{l} x {w}' for l, w in sizes) or 'no size'} nm "
                            f"(length x width) for {what}")


def make_pcell(layout, library, part):
    name = PCELLS[part.model]
    if library.layout().pcell_declaration(name) is None:
        raise BaselineError(f"the kit's library {library.name()} has no PCell {name}")
    parameters = {"w": f"{part.w * part.fingers}n", "l": f"{part.l}n", "ng": part.fingers}
    try:
        cell = layout.create_cell(name, library.name(), parameters)
    except Exception as error:  # noqa: BLE001
        raise BaselineError(f"the kit refused {name} with {parameters}: {error}") from None
    check_pcell(layout, cell, part)
    return cell


def additions(layout, pcell, part, boxes, short=False):
    """Shapes that the PCell lacks, as (layer, box) in its coordinates: an NWell at NW.c1 around a PMOS's Activ
    where the PCell draws none, and Metal1 at the ends of every strap below M1.d, whose kit PCells draw
    0.16 um straps as long as the finger. short draws each such strap one grid step shorter than M1.d needs.
    """
    added = []
    if part.polarity == "p" and "NWell" not in boxes:
        added.append(("NWell", boxes["Activ"].enlarged(rules.value("NW.c1"), rules.value("NW.c1"))))
    least = rules.value("M1.d")
    for strap in db.Region(pcell.begin_shapes_rec(layer(layout, "Metal1"))).merged().each():
        if strap.area() >= least:
            continue
        if not strap.is_box():
            raise BaselineError(f"a Metal1 shape of {pcell.name} is below M1.d and no rectangle, so it cannot be lengthened")
        box = strap.bbox()
        across, along = sorted((box.width(), box.height()))
        length = along
        while length * across < least:
            length += rules.GRID
        extra = length - along - (rules.GRID if short else 0)
        low = extra // 2 // rules.GRID * rules.GRID
        high = extra - low
        if box.height() >= box.width():
            added.append(("Metal1", db.Box(box.left, box.bottom - low, box.right, box.top + high)))
        else:
            added.append(("Metal1", db.Box(box.left - low, box.bottom, box.right + high, box.top)))
    return added


# Space the PCells and rows

def facing(boxes, side):
    """How far each layer reaches beyond the Activ edge on side (left, right, bottom or top)."""
    activ = boxes["Activ"]
    reach = {"left": lambda box: activ.left - box.left, "right": lambda box: box.right - activ.right,
             "bottom": lambda box: activ.bottom - box.bottom, "top": lambda box: box.top - activ.top}[side]
    return {name: reach(box) for name, box in boxes.items()}


def least_gap(first, second, polarities, merged=MERGED):
    """The least space between the facing Activ edges of two sides, given as facing() extents, and its rule.

    The largest space that a rule asks for is taken first. Where it leaves two shapes of a layer in merged
    apart by less than their rule, they are moved apart to exactly that rule, because the deck accepts them
    only overlapping, touching or that far apart.
    """
    candidates = []
    for rule, first_layer, second_layer, only_mixed in SPACES:
        one, other = first, second
        if only_mixed:
            if polarities[0] == polarities[1]:
                continue
            if polarities[0] != "p":
                one, other = second, first
        if first_layer in one and second_layer in other:
            candidates.append((rules.value(rule) + one[first_layer] + other[second_layer], rule))
    if not candidates:
        raise BaselineError("no spacing rule applies between two sides, so no gap can be set")
    gap, limit = max(candidates, key=lambda candidate: candidate[0])
    moved = True
    while moved:
        moved = False
        for rule, name in merged:
            if name in first and name in second:
                space = gap - first[name] - second[name]
                if 0 < space < rules.value(rule):
                    gap, limit, moved = first[name] + second[name] + rules.value(rule), rule, True
    gap = -(-gap // rules.GRID) * rules.GRID
    return gap, limit


def shifted(boxes, dx, dy):
    return {name: box.moved(dx, dy) for name, box in boxes.items()}


def united(many):
    merged = {}
    for boxes in many:
        for name, box in boxes.items():
            merged[name] = merged[name] + box if name in merged else box
    return merged


def shared_oxide(layout, cell):
    """The bounding box of the ThickGateOx of every PCell placed in cell. A PCell without it fails, because
    the box could then miss its gates."""
    oxide = layer(layout, "ThickGateOx")
    box = db.Box()
    for instance in cell.each_inst():
        own = instance.cell.bbox(oxide)
        if own.empty():
            raise BaselineError(f"{instance.cell.name} in {cell.name} draws no ThickGateOx, so one oxide over "
                                f"the placement could miss its gates")
        box += own.transformed(instance.trans)
    if box.empty():
        raise BaselineError(f"{cell.name} places no PCell, so it has no ThickGateOx to draw")
    return box


def place(layout, library, name, rows, shrink=None):
    """Place one PCell per part, left to right in each row, and the rows from the bottom up, each at the
    least gap, and draw one ThickGateOx over them all. shrink is the index of one gap, in the order that they
    are set, to close by one grid step, or "M1.d" to draw the added Metal1 one grid step short."""
    cell = layout.create_cell(f"baseline_{name}")
    gaps, placed_rows = [], []

    def close(gap):
        if shrink == len(gaps):
            return gap - rules.GRID
        return gap

    # Set each row's PCells left to right
    for parts in rows:
        polarity = parts[0].polarity
        items, reaches, extent = [], [], db.Box()
        for part in parts:
            pcell = make_pcell(layout, library, part)
            boxes = boxes_of(layout, pcell)
            added = additions(layout, pcell, part, boxes, short=shrink == "M1.d")
            for name_of_layer, box in added:
                boxes[name_of_layer] = boxes[name_of_layer] + box if name_of_layer in boxes else box
            if not reaches:
                dx = -boxes["Activ"].left
            else:
                gap, rule = least_gap(facing(reaches[-1], "right"), facing(boxes, "left"), (polarity, polarity))
                gap = close(gap)
                gaps.append(Gap(f"in row {polarity}", rule, gap))
                dx = reaches[-1]["Activ"].right + gap - boxes["Activ"].left
            reaches.append(shifted(boxes, dx, 0))
            items.append((pcell, dx, added))
            extent += pcell.bbox().moved(dx, 0)
            for _, box in added:
                extent += box.moved(dx, 0)
        placed_rows.append((polarity, items, united(reaches), extent))

    # Align the rows' bounding boxes on the left and stack them from the bottom up
    below, counts = None, {"NWell": 0, "Metal1": 0, "ThickGateOx": 0}
    for polarity, items, boxes, extent in placed_rows:
        dx = -extent.left
        if below is None:
            dy = -boxes["Activ"].bottom
        else:
            gap, rule = least_gap(facing(below[1], "top"), facing(boxes, "bottom"), (below[0], polarity), ROW_MERGED)
            gap = close(gap)
            gaps.append(Gap(f"rows {below[0]}/{polarity}", rule, gap))
            dy = below[1]["Activ"].top + gap - boxes["Activ"].bottom
        for pcell, x, added in items:
            cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans(x + dx, dy)))
            for name_of_layer, box in added:
                cell.shapes(layer(layout, name_of_layer)).insert(box.moved(x + dx, dy))
                counts[name_of_layer] += 1
        below = (polarity, shifted(boxes, dx, dy))
    if isinstance(shrink, int) and shrink >= len(gaps):
        raise BaselineError(f"{name} has {len(gaps)} gaps, so gap {shrink} cannot be closed")

    # Draw one oxide over every row
    cell.shapes(layer(layout, "ThickGateOx")).insert(shared_oxide(layout, cell))
    counts["ThickGateOx"] += 1
    return Placement(name, cell, rows, gaps, counts)


def arrange(layout, placements):
    """Place the primitives' baselines in one top cell, left to right, SPACING apart."""
    top = layout.create_cell("baseline")
    x = 0
    for placement in placements:
        box = placement.cell.bbox()
        top.insert(db.CellInstArray(placement.cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + SPACING
    return top


# Name the layers at the edges

def layer_name(layout, index):
    info = layout.get_info(index)
    for name, numbers in rules.LAYERS.items():
        if numbers == (info.layer, info.datatype):
            return name
    return info.name.split(".")[0] if info.name else f"{info.layer}/{info.datatype}"


def edge_layers(layout, cell):
    """The layers that reach each side of the cell's bounding box, as 'left X, bottom Y, ...'."""
    box = cell.bbox()
    sides = {"left": [], "bottom": [], "right": [], "top": []}
    for index in layout.layer_indexes():
        own = cell.bbox(index)
        if own.empty():
            continue
        name = layer_name(layout, index)
        for side, reached in (("left", own.left == box.left), ("bottom", own.bottom == box.bottom),
                              ("right", own.right == box.right), ("top", own.top == box.top)):
            if reached and name not in sides[side]:
                sides[side].append(name)
    return ", ".join(f"{side} {'+'.join(sorted(names))}" for side, names in sides.items())


# Run the kit's DRC deck

@dataclass
class Marker:
    rule: str
    cell: str
    points: list  # (x, y) in um, in the coordinates of cell


def deck_folder(kit):
    folder = kit / DECK
    for script in (folder / "run_drc.py", folder / "rule_decks" / "sg13g2_maximal.drc"):
        if not script.is_file():
            raise BaselineError(f"the kit's DRC deck lacks {script}")
    return folder


def deck_tables(folder):
    """The main deck's tables as run_drc.py names them, less LEFT_OUT. A left-out table that the deck no
    longer has fails, because the reason printed for it would be stale."""
    names = []
    for group in DECK_GROUPS:
        for path in sorted((folder / "rule_decks" / group).glob("*.drc")):
            parts = path.stem.split("_")
            names.append("_".join(parts[2:]) if len(parts) >= 3 else path.stem)
    if "latchup" not in names:
        raise BaselineError(f"the deck in {folder} has no latchup table, which the baseline leaves out by name")
    return [name for name in names if name not in LEFT_OUT]


def table_groups(names, budget=NAME_BUDGET):
    groups = [[]]
    for name in names:
        if groups[-1] and len("_".join(groups[-1] + [name])) > budget:
            groups.append([])
        groups[-1].append(name)
    return groups


POINT = re.compile(r"(-?\d+(?:\.\d+)?(?:e-?\d+)?),(-?\d+(?:\.\d+)?(?:e-?\d+)?)")


def read_report(path):
    """The rule names that the report checked and its markers. A missing or unreadable report fails."""
    path = Path(path)
    if not path.is_file():
        raise BaselineError(f"the DRC deck wrote no report {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise BaselineError(f"cannot read the DRC report {path}: {error}") from None
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise BaselineError(f"{path} is no KLayout report database with categories and items")
    checked = {(category.findtext("name") or "").strip("'") for category in categories.findall("category")}
    checked.discard("")
    if not checked:
        raise BaselineError(f"the DRC report {path} names no rule")
    markers = []
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in checked:
            raise BaselineError(f"{path}: a marker names the rule {rule!r}, which the report does not list")
        values = " ".join(value.text or "" for value in item.iter("value"))
        points = [(float(x), float(y)) for x, y in POINT.findall(values)]
        markers.append(Marker(rule, (item.findtext("cell") or "").strip(), points))
    return checked, markers


def run_step(command, what, log):
    print(f"baseline: running the kit's DRC deck, {what}", flush=True)
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BaselineError(f"the DRC deck took more than {TIME_LIMIT} s on {what}") from None
    except OSError as error:
        raise BaselineError(f"the DRC deck cannot run: {error}") from None
    log.write_text(run.stdout + run.stderr)
    return run


def drc(gds, topcell, folder, kit=None):
    """Run the kit's deck on gds, less the LEFT_OUT groups, and return the rules checked and the markers.

    run_drc.py runs the main deck's tables in groups, because it names a report after all its tables. It runs
    the maximal deck only with every table, latchup included, so that deck is run here as run_drc.py would
    run it, with the deck's own switch latchUpRules off.
    """
    deck = deck_folder(kit or kit_folder())
    klayout = shutil.which("klayout")
    if klayout is None:
        raise BaselineError("klayout is not on PATH, so the kit's DRC deck cannot run")
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    gds = Path(gds).resolve()
    checked, markers = set(), []
    groups = table_groups(deck_tables(deck))
    for index, group in enumerate(groups):
        run_dir = folder / f"main{index + 1}"
        command = [python(), str(deck / "run_drc.py"), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
                   "--run_mode=deep", "--no_density", f"--density_thr={THREADS}"] + [f"--table={name}" for name in group]
        run = run_step(command, f"main tables {index + 1} of {len(groups)} ({' '.join(group)})", folder / f"main{index + 1}.log")
        report = run_dir / f"{gds.stem}_{topcell}_{'_'.join(group)}.lyrdb"
        names, found = read_tables_report(report, run, folder / f"main{index + 1}.log")
        checked |= names
        markers += found
    report = folder / "maximal.lyrdb"
    command = [klayout, "-b", "-r", str(deck / "rule_decks" / "sg13g2_maximal.drc"), "-rd", f"input={gds}",
               "-rd", f"topcell={topcell}", "-rd", f"report={report}", "-rd", f"log={folder / 'maximal_deck.log'}",
               "-rd", "run_mode=deep", "-rd", f"threads={THREADS}", "-rd", "latchUpRules=false"]
    run = run_step(command, "maximal rule set without its latch-up rules", folder / "maximal.log")
    names, found = read_tables_report(report, run, folder / "maximal.log")
    if {"LU.a", "LU.b"} & names:
        raise BaselineError(f"{report} still checks latch-up rules, so the deck ignored latchUpRules")
    return checked | names, markers + found


def read_tables_report(report, run, log):
    try:
        names, found = read_report(report)
    except BaselineError as error:
        last = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()][-3:]
        raise BaselineError(f"{error} (the deck exited {run.returncode}: {' / '.join(last)}; log in {log})") from None
    if run.returncode != 0 and not found:
        raise BaselineError(f"the DRC deck exited {run.returncode} with no marker in {report}, see {log}")
    return names, found


# Run the whole baseline

def commit_line():
    root = Path(__file__).resolve().parents[1]
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, timeout=30)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return "on a commit that git could not name"
    if commit.returncode != 0:
        return "on a commit that git could not name"
    return f"on commit {commit.stdout.strip()}" + (" with local changes" if status.stdout.strip() else "")


def um(value):
    return round(value / 1000, 3)


def write_outputs(folder, lines):
    with open(folder / "baseline.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([line[column] for column in COLUMNS] for line in lines)
    table = [f"Generated by `make baseline` (python -m pawtile.baseline) {commit_line()}.", "",
             "| Primitive | Rows | Kit PCells (dummies) | Drawn (um) | Drawn (um2) | Baseline (um) | Baseline (um2) | Drawn/baseline |",
             "|---|---|---|---|---|---|---|---|"]
    for line in lines:
        table.append(f"| {line['primitive']} | {line['rows']} ({line['polarities']}) | {line['pcells']} ({line['dummy_pcells']}) | "
                     f"{line['drawn_width_um']:g} x {line['drawn_height_um']:g} | {line['drawn_area_um2']:g} | "
                     f"{line['baseline_width_um']:g} x {line['baseline_height_um']:g} | {line['baseline_area_um2']:g} | "
                     f"{line['ratio']:.3f} |")
    table += ["", "Each dummy finger is a device of its own and has a PCell of its own. Both areas are bounding boxes "
              "over every drawn layer. The baseline is unrouted, with one ThickGateOx over each primitive's PCells, and "
              "the kit's DRC deck passed on it without "
              f"{' and '.join(LEFT_OUT)} rules."]
    (folder / "table.md").write_text("\n".join(table) + "\n")


def measure(placement, cell, drawn):
    """One line of baseline.csv."""
    box = placement.cell.bbox()
    layout = placement.cell.layout()
    width, height, drawn_area = drawn
    baseline_area = round(box.width() * box.height() / 1e6, 3)
    gaps = list(dict.fromkeys((gap.kind, gap.value, gap.rule) for gap in placement.gaps))
    return {
        "primitive": placement.name, "rows": len(placement.rows),
        "polarities": "/".join(row[0].polarity for row in placement.rows),
        "pcells": placement.pcells, "dummy_pcells": placement.dummies, "added_wells": placement.added["NWell"],
        "added_metal1": placement.added["Metal1"], "added_thickgateox": placement.added["ThickGateOx"],
        "drawn_width_um": width, "drawn_height_um": height, "drawn_area_um2": drawn_area,
        "baseline_width_um": um(box.width()), "baseline_height_um": um(box.height()), "baseline_area_um2": baseline_area,
        "ratio": round(drawn_area / baseline_area, 3),
        "gaps": "; ".join(f"{kind} {um(value):g} um {rule}" for kind, value, rule in gaps),
        "drawn_edges": edge_layers(*layout_of(cell)),
        "baseline_edges": edge_layers(layout, placement.cell),
    }


def baseline(build, names=PRIMITIVES):
    build = Path(build)
    folder = build / "baseline"
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    drawn = read_drawn(build / "area.csv", names)
    cells = find_primitives(names)
    library = pcell_library(kit_folder())
    for group, reason in LEFT_OUT.items():
        print(f"baseline: the {group} rules are left out, because {reason}")

    # Place the kit's PCells for each primitive
    layout = db.Layout()
    layout.dbu = 0.001
    placements = []
    for cell in cells:
        own = drawn_size(cell)
        if own != drawn[cell.name]:
            raise BaselineError(f"{cell.name} measures {own[0]} x {own[1]} um now and {drawn[cell.name][0]} x "
                                f"{drawn[cell.name][1]} um in {build / 'area.csv'}: run make layouts")
        placement = place(layout, library, cell.name, parts_of(cell))
        placements.append(placement)
        gaps = dict.fromkeys(f"{gap.kind} {um(gap.value):g} um {gap.rule}" for gap in placement.gaps)
        print(f"baseline: placed {cell.name}: {len(placement.rows)} rows, {placement.pcells} kit PCells "
              f"({placement.dummies} of them dummies), gaps {'; '.join(gaps) or 'none'}", flush=True)
    top = arrange(layout, placements)
    gds = folder / "baseline.gds"
    layout.write(str(gds))

    # Check every placement with the kit's deck
    checked, markers = drc(gds, top.name, folder / "drc")
    if markers:
        counts = {}
        for marker in markers:
            counts[(marker.rule, marker.cell)] = counts.get((marker.rule, marker.cell), 0) + 1
        raise BaselineError("the kit's DRC deck flags the baseline: " +
                            ", ".join(f"{rule} {count}x in {cell}" for (rule, cell), count in sorted(counts.items())))
    limits = {gap.rule for placement in placements for gap in placement.gaps}
    if limits - checked:
        raise BaselineError(f"the deck's reports do not list {', '.join(sorted(limits - checked))}, which set gaps here")
    print(f"baseline: the kit's DRC deck passed on {len(placements)} placements, with {len(checked)} rules checked", flush=True)

    # Compare the areas
    lines = []
    for placement, cell in zip(placements, cells):
        lines.append(measure(placement, cell, drawn[cell.name]))
        print(f"baseline: {cell.name}: drawn {lines[-1]['drawn_area_um2']:g} um2, baseline "
              f"{lines[-1]['baseline_area_um2']:g} um2, ratio {lines[-1]['ratio']:.3f}")
    write_outputs(folder, lines)
    print(f"baseline: wrote {folder / 'baseline.csv'} and {folder / 'table.md'} in {time.monotonic() - started:.0f} s")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pawtile.baseline")
    parser.add_argument("folder", nargs="?", default="build")
    parser.add_argument("--primitive", action="append", help="measure only this primitive (repeatable)")
    arguments = parser.parse_args(argv)
    try:
        baseline(arguments.folder, tuple(arguments.primitive or PRIMITIVES))
    except (BaselineError, LayoutError) as error:
        print(f"baseline failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
