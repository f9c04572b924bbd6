# Array compiler

from dataclasses import dataclass, field

from . import rules
from .cell import LayoutError, Row, Wire, bounds, enlarged, finger_counts, snapshot, validate
from .sizes import FIRST_TRACK, RING_MARGIN, STRAP, TAP_WIDTH, TRACK, TRACK_END, TRACK_PITCH


@dataclass
class RowPlan:
    polarity: str
    device_class: str
    w: int
    l: int
    x: int
    y: int
    gates: list = field(default_factory=list)  # left edges of the gate poly
    segments: list = field(default_factory=list)  # Activ pieces (left, right)
    straps: list = field(default_factory=list)  # (centre x, net) of each contact column
    contact_rows: list = field(default_factory=list)  # bottom y of each contact in a column
    tracks: dict = field(default_factory=dict)  # (side, net): [centre y]
    extent: tuple = None  # the row with its implant, straps and tracks, once routed

    @property
    def activ_box(self):
        return (self.segments[0][0], self.y, self.segments[-1][1], self.y + self.w)

    def value(self, name):
        return rules.value(name, self.device_class)

    def poly_box(self, gate):
        return (gate, self.y - self.value("Gat.c"), gate + self.l, self.y + self.w + self.poly_head)

    @property
    def poly_head(self):
        return self.value("Cnt.e") + self.value("Cnt.a") + self.value("Cnt.d")

    def gate_centre(self, gate):
        """The middle of a gate, rounded down to the grid.

        A length that is an odd multiple of the grid has its true middle half a grid step off it, so its
        gate contact and strap sit 2.5 nm left of centre, well inside Cnt.d on either side.
        """
        return gate + self.l // 2 // rules.GRID * rules.GRID

    def gate_contact(self, gate):
        size, centre = self.value("Cnt.a"), self.gate_centre(gate)
        bottom = self.y + self.w + self.value("Cnt.e")
        return (centre - size // 2, bottom, centre + size // 2, bottom + size)


def plan_row(cell, row):
    """Place the gates of a row and share or break its diffusions."""
    first = cell.devices[row.fingers[0].device]
    device_class, polarity = rules.MODELS[first.model]
    plan = RowPlan(polarity, device_class, first.w, first.l, row.x, row.y)
    rule = plan.value
    inner = 2 * rule("Cnt.f") + rule("Cnt.a")
    end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    if end < rule("Act.c"):
        raise LayoutError("the end diffusion is shorter than Act.c")

    start = row.x
    plan.straps.append((start + rule("Cnt.c") + rule("Cnt.a") // 2, row.fingers[0].left))
    x = start + end
    for index, finger in enumerate(row.fingers):
        plan.gates.append(x)
        x += plan.l
        following = row.fingers[index + 1] if index + 1 < len(row.fingers) else None
        if following is not None and following.left == finger.right:
            plan.straps.append((x + inner // 2, finger.right))
            x += inner
            continue
        plan.straps.append((x + rule("Cnt.f") + rule("Cnt.a") // 2, finger.right))
        plan.segments.append((start, x + end))
        if following is not None:
            start = x + end + rule("Act.b")
            plan.straps.append((start + rule("Cnt.c") + rule("Cnt.a") // 2, following.left))
            x = start + end
    plan.contact_rows = [row.y + bottom for bottom in rules.contact_column(plan.w, rule)]
    row.plan = plan
    return plan


def _order(wanted, found):
    """Track order: the nets that the row asked for, a net twice where it shields both sides, then the rest."""
    extra = [net for net in wanted if net not in found]
    if extra:
        raise LayoutError(f"track order names nets that the row lacks: {', '.join(extra)}")
    return list(wanted) + [net for net in found if net not in wanted]


def route_row(cell, row):
    """Metal1 straps from every terminal to the Metal2 tracks of its net, gates above and diffusions below.

    A strap runs to the farthest track of its net and drops a Via1 on each track of that net that it meets.
    """
    plan = row.plan
    first_wire = len(cell.wires)
    via, endcap = plan.value("V1.a"), plan.value("V1.c1")
    top = plan.y + plan.w
    gate_nets = _order(row.gate_tracks, list(dict.fromkeys(finger.gate for finger in row.fingers)))
    diffusion_nets = _order(row.diffusion_tracks, list(dict.fromkeys(net for _, net in plan.straps)))
    plan.tracks = {}
    for index, net in enumerate(gate_nets):
        plan.tracks.setdefault(("gate", net), []).append(top + FIRST_TRACK + index * TRACK_PITCH)
    for index, net in enumerate(diffusion_nets):
        plan.tracks.setdefault(("diffusion", net), []).append(plan.y - FIRST_TRACK - index * TRACK_PITCH)
    reach = via // 2 + endcap
    xs = {}

    def vias(key, centre):
        for y in plan.tracks[key]:
            cell.wires.append(Wire("Via1", key[1], (centre - via // 2, y - via // 2, centre + via // 2, y + via // 2)))
        xs.setdefault(key, []).append(centre)

    # Strap the diffusions down to their tracks
    contact_top = plan.contact_rows[-1] + plan.value("Cnt.a")
    for centre, net in plan.straps:
        lowest = min(plan.tracks["diffusion", net])
        cell.wires.append(Wire("Metal1", net, (centre - STRAP // 2, lowest - reach, centre + STRAP // 2, contact_top + plan.value("M1.c1"))))
        vias(("diffusion", net), centre)

    # Strap the gates up to theirs
    for gate, finger in zip(plan.gates, row.fingers):
        centre, highest = plan.gate_centre(gate), max(plan.tracks["gate", finger.gate])
        contact = plan.gate_contact(gate)
        cell.wires.append(Wire("Metal1", finger.gate, (centre - STRAP // 2, contact[1] - plan.value("M1.c1"), centre + STRAP // 2, highest + reach)))
        vias(("gate", finger.gate), centre)

    # Draw the tracks, no shorter than Mn.d allows
    shortest = -(-plan.value("Mn.d") // TRACK) // (2 * rules.GRID) * 2 * rules.GRID + 2 * rules.GRID
    spans = {}
    for key, centres in xs.items():
        left, right = min(centres) - TRACK_END, max(centres) + TRACK_END
        if right - left < shortest:
            middle = (left + right) // 2 // rules.GRID * rules.GRID
            left, right = middle - shortest // 2, middle + shortest // 2
        spans[key] = (left, right)

    # Stretch balanced groups to their common span
    # A group balances on each side (gates, diffusions) that holds all of its nets.
    for group in row.balanced:
        sides = [[(side, net) for net in group] for side in ("gate", "diffusion")]
        sides = [keys for keys in sides if all(key in spans for key in keys)]
        if not sides:
            raise LayoutError(f"{cell.name}: balanced tracks {', '.join(group)} name nets that the row lacks")
        for keys in sides:
            common = (min(spans[key][0] for key in keys), max(spans[key][1] for key in keys))
            spans.update(dict.fromkeys(keys, common))

    for key, (left, right) in spans.items():
        for y in plan.tracks[key]:
            cell.wires.append(Wire("Metal2", key[1], (left, y - TRACK // 2, right, y + TRACK // 2)))

    # Record what the row covers, for rings and spacing at the level above
    boxes = [wire.box for wire in cell.wires[first_wire:]] + [plan.poly_box(gate) for gate in plan.gates]
    activ = plan.activ_box
    boxes.append((activ[0] - plan.value("pSD.c"), activ[1] - plan.value("pSD.i1"), activ[2] + plan.value("pSD.c"),
                  activ[3] + plan.value("pSD.i1")) if plan.polarity == "p" else activ)
    plan.extent = (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes))


def compile_cell(cell):
    """Plan and route every row of a validated cell, once, and record what the plans were made from."""
    if cell.compiled is not None:
        raise LayoutError(f"{cell.name} is compiled already, and a second pass would route its rows twice")
    validate(cell)
    for row in cell.rows:
        plan_row(cell, row)
        route_row(cell, row)
    for name, count in finger_counts(cell).items():
        cell.devices[name].fingers = count
    cell.compiled = snapshot(cell)
    return cell


# Stack rows

def track_counts(cell, row):
    """The number of gate tracks above a row and of diffusion tracks below it."""
    gates = list(dict.fromkeys(finger.gate for finger in row.fingers))
    diffusions = list(dict.fromkeys(net for finger in row.fingers for net in (finger.left, finger.right)))
    return len(_order(row.gate_tracks, gates)), len(_order(row.diffusion_tracks, diffusions))


def row_width(cell, row):
    """The Activ length of a row, from a plan of a copy of it."""
    trial = Row(row.fingers)
    return plan_row(cell, trial).activ_box[2]


def stack(cell, rows, ring_room=True):
    """Place rows from the bottom up, centred on x = 0, with room for the tracks between them.

    Where an NMOS row meets a PMOS row, ring_room leaves space for an n ring around the PMOS side
    (margin, ring, its well and the well's space to N+ Activ), drawn at the level above.
    """
    y = 0
    below = None
    for row in rows:
        if not row.fingers or any(finger.device not in cell.devices for finger in row.fingers):
            raise LayoutError(f"{cell.name}: a stacked row is empty or names a device that the cell lacks")
        polarity = rules.MODELS[cell.devices[row.fingers[0].device].model][1]
        gates, diffusions = track_counts(cell, row)
        under = FIRST_TRACK + (diffusions - 1) * TRACK_PITCH + TRACK // 2
        over = FIRST_TRACK + (gates - 1) * TRACK_PITCH + TRACK // 2
        if below is not None:
            last_polarity, last_over = below
            gap = last_over + TRACK_PITCH - TRACK + under
            if ring_room and polarity != last_polarity:
                p_side, n_side = (last_over, under) if last_polarity == "p" else (under, last_over)
                p_side = max(p_side, rules.value("pSD.i1"))
                gap = p_side + RING_MARGIN + TAP_WIDTH + max(rules.value("NW.e1") + rules.value("NW.d1"), rules.value("M1.b") + n_side)
            y += -(-gap // rules.GRID) * rules.GRID
        row.x = -(row_width(cell, row) // 2 // rules.GRID * rules.GRID)
        row.y = y
        y += cell.devices[row.fingers[0].device].w
        below = (polarity, over)
        cell.rows.append(row)


def polarity_extent(cell, polarity):
    """The box around the routed rows of one polarity and the wires that lie in their band."""
    boxes = [row.plan.extent for row in cell.rows if row.plan is not None and row.plan.polarity == polarity]
    if not boxes:
        raise LayoutError(f"{cell.name} has no routed {polarity} row")
    bottom, top = min(box[1] for box in boxes), max(box[3] for box in boxes)
    boxes += [wire.box for wire in cell.wires if wire.layer in ("Metal1", "Metal2") and wire.box[1] >= bottom and wire.box[3] <= top]
    return (min(box[0] for box in boxes), bottom, max(box[2] for box in boxes), top)


def join_wells(cell):
    """Cover each run of neighbouring PMOS rows of a stacked cell with one NWell.

    Each row draws its own NWell, so two PMOS rows with tracks between them would sit in two wells,
    and the cell's own layout would leave its body port in two nets. Returns the boxes drawn.
    """
    runs, run = [], []
    for row in cell.rows:
        if row.plan is None:
            raise LayoutError(f"{cell.name}: its wells are joined after it is compiled")
        if row.plan.polarity == "p":
            run.append(row)
        elif run:
            runs, run = runs + [run], []
    if run:
        runs.append(run)
    drawn = []
    for run in runs:
        if len(run) > 1:
            box = bounds(enlarged(row.plan.activ_box, row.plan.value("NW.c1")) for row in run)
            cell.cover("NWell", box)
            drawn.append(box)
    return drawn
