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
    lines: dict = field(default_factory=dict)  # side: [(centre y, net left of the axis, net right of it, crossover)]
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
        """The middle of a gate, on the grid.

        A length that is an odd multiple of the grid has its true middle half a grid step off it. The gate
        contact and strap then sit 2.5 nm left of centre in the left half of the row and 2.5 nm right of it
        in the right half, well inside Cnt.d on either side, so that a row stays its own mirror image.
        """
        centre = gate + self.l // 2 // rules.GRID * rules.GRID
        if self.l % (2 * rules.GRID) and 2 * gate + self.l > self.segments[0][0] + self.segments[-1][1]:
            centre += rules.GRID
        return centre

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


def terminals(plan, row, side):
    """(x, net) of every strap on side: the gate contacts above the row, or the diffusion columns below it."""
    if side == "gate":
        return [(plan.gate_centre(gate), finger.gate) for gate, finger in zip(plan.gates, row.fingers)]
    return list(plan.straps)


def axis2(plan):
    """Twice the x of the row's middle, which may lie half a grid step off the grid."""
    return plan.activ_box[0] + plan.activ_box[2]


def plan_lines(cell, plan, row, side):
    """The lines of Metal2 tracks on side, from the row outward, each as (net left of the axis, net right of it,
    and on the near line of a crossover the net that climbs to Metal3 there, else None).

    The track order lists nets, a net twice where it shields both sides, and pairs as (first, second). A pair
    whose nets lie on both sides of the axis gets two lines that swap at the axis, so that reflecting the row
    maps one net's tracks onto the other's. The net with the strap nearest the axis takes the near line on the
    left, which keeps the crossover short, and second climbs over first there. A pair whose nets lie on one
    side each shares one line.
    """
    wanted = row.gate_tracks if side == "gate" else row.diffusion_tracks
    ends = terminals(plan, row, side)
    found = list(dict.fromkeys(net for _, net in ends))
    row_nets = {finger.gate for finger in row.fingers} | {net for finger in row.fingers for net in (finger.left, finger.right)}
    middle = axis2(plan)
    lines, listed = [], set()
    for entry in wanted:
        if isinstance(entry, str):
            if entry not in row_nets:
                raise LayoutError(f"{cell.name}: track order names nets that the row lacks: {entry}")
            lines.append((entry, entry, None))
            listed.add(entry)
            continue
        first, second = entry
        if missing := [net for net in entry if net not in found]:
            raise LayoutError(f"{cell.name}: the pair {first}, {second} has no {side} terminal of {', '.join(missing)} in the row")

        # Refuse a row whose reflection does not swap the pair
        image = {first: second, second: first}
        held = {(x, net) for x, net in ends if net in image}
        if {(middle - x, image[net]) for x, net in held} != held:
            raise LayoutError(f"{cell.name}: reflecting the row about its middle does not swap the {side} terminals of {first} and {second}")

        sides = {net: {2 * x > middle for x, other in held if other == net} for net in entry}
        if sides[first] == {False}:
            lines.append((first, second, None))
        elif sides[first] == {True}:
            lines.append((second, first, None))
        else:
            nearest = max((x, net) for x, net in held if 2 * x < middle)[1]
            lines += [(nearest, image[nearest], second), (image[nearest], nearest, None)]
        listed |= {first, second}
    return lines + [(net, net, None) for net in found if net not in listed]


def route_row(cell, row):
    """Metal1 straps from every terminal to the Metal2 tracks of its net, gates above and diffusions below.

    A strap runs to the farthest track of its net on its side of the axis and drops a Via1 on each track of
    that net that it meets. The lines of a pair that swap at the axis are joined by a crossover there.
    """
    plan = row.plan
    first_wire = len(cell.wires)
    via, endcap = plan.value("V1.a"), plan.value("V1.c1")
    top = plan.y + plan.w
    middle = axis2(plan)
    plan.lines = {}
    for side, start, step in (("gate", top + FIRST_TRACK, TRACK_PITCH), ("diffusion", plan.y - FIRST_TRACK, -TRACK_PITCH)):
        plan.lines[side] = [(start + index * step, *nets) for index, nets in enumerate(plan_lines(cell, plan, row, side))]
    reach = via // 2 + endcap
    xs = {}

    def lines_at(side, net, x):
        return [y for y, left, right, _ in plan.lines[side] if (right if 2 * x > middle else left) == net]

    def vias(side, net, centre):
        for y in lines_at(side, net, centre):
            cell.wires.append(Wire("Via1", net, (centre - via // 2, y - via // 2, centre + via // 2, y + via // 2)))
            xs.setdefault((side, net, y), []).append(centre)

    # Strap the diffusions down to their tracks
    contact_top = plan.contact_rows[-1] + plan.value("Cnt.a")
    for centre, net in plan.straps:
        lowest = min(lines_at("diffusion", net, centre))
        cell.wires.append(Wire("Metal1", net, (centre - STRAP // 2, lowest - reach, centre + STRAP // 2, contact_top + plan.value("M1.c1"))))
        vias("diffusion", net, centre)

    # Strap the gates up to theirs
    for gate, finger in zip(plan.gates, row.fingers):
        centre = plan.gate_centre(gate)
        highest = max(lines_at("gate", finger.gate, centre))
        contact = plan.gate_contact(gate)
        cell.wires.append(Wire("Metal1", finger.gate, (centre - STRAP // 2, contact[1] - plan.value("M1.c1"), centre + STRAP // 2, highest + reach)))
        vias("gate", finger.gate, centre)

    # Draw the tracks, no shorter than Mn.d allows
    # A shield line that meets no strap of its net spans every strap of its side.
    shortest = -(-plan.value("Mn.d") // TRACK) // (2 * rules.GRID) * 2 * rules.GRID + 2 * rules.GRID
    for side, lines in plan.lines.items():
        every = [x for x, _ in terminals(plan, row, side)]
        for y, left, right, _ in lines:
            if left == right and (side, left, y) not in xs:
                xs[side, left, y] = [min(every), max(every)]
    spans = {}
    for key, centres in xs.items():
        left, right = min(centres) - TRACK_END, max(centres) + TRACK_END
        if right - left < shortest:
            centre = (left + right) // 2 // rules.GRID * rules.GRID
            left, right = centre - shortest // 2, centre + shortest // 2
        spans[key] = (left, right)

    # Stretch balanced groups to their common span
    # A group balances on each side (gates, diffusions) that holds all of its nets.
    for group in row.balanced:
        sides = [[key for key in spans if key[0] == side and key[1] in group] for side in ("gate", "diffusion")]
        sides = [keys for keys in sides if {key[1] for key in keys} == set(group)]
        if not sides:
            raise LayoutError(f"{cell.name}: balanced tracks {', '.join(group)} name nets that the row lacks")
        for keys in sides:
            common = (min(spans[key][0] for key in keys), max(spans[key][1] for key in keys))
            spans.update(dict.fromkeys(keys, common))

    # Cross the lines of every pair that swaps at the axis, and cover the crossovers on their shield lines
    for side, lines in plan.lines.items():
        covers = {}
        for index, (near, first, second, over) in enumerate(lines):
            if over:
                beside = [line for line in (lines[index - 1] if index else None, lines[index + 2] if index + 2 < len(lines) else None)
                          if line is not None and line[1] == line[2]]
                crossover(cell, side, first, second, near, lines[index + 1][0], xs, spans, middle, over, beside, covers)
        for (y, net), wanted in covers.items():
            draw_cover(cell, side, net, y, [span for span in wanted if span], spans, middle)

    for (side, net, y), (left, right) in spans.items():
        cell.wires.append(Wire("Metal2", net, (left, y - TRACK // 2, right, y + TRACK // 2)))

    # Record what the row covers, for rings and spacing at the level above
    boxes = [wire.box for wire in cell.wires[first_wire:]] + [plan.poly_box(gate) for gate in plan.gates]
    activ = plan.activ_box
    boxes.append((activ[0] - plan.value("pSD.c"), activ[1] - plan.value("pSD.i1"), activ[2] + plan.value("pSD.c"),
                  activ[3] + plan.value("pSD.i1")) if plan.polarity == "p" else activ)
    plan.extent = (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes), max(box[3] for box in boxes))


def crossover(cell, side, first, second, near, far, xs, spans, middle, over, beside, covers):
    """Join first from the near line left of the axis to the far line right of it, and second the other way.

    Both near pieces are brought in to the least space either side of the axis. The net that stays under jogs
    to the far line on Metal2 at the end of its near piece. The net named over climbs to Metal3 at the end of
    its own and runs along the far line to a Via2 on its piece there. Only this short stretch breaks the
    reflection's map of one net onto the other. The lines beside it shield it on Metal2. The near one also gets
    a Metal3 cover over the crossover, because the climb would otherwise reach the row's own nets beyond it,
    and the far one a short cover at the axis. A whole far cover would give the climbing net more capacitance
    than the jogging net, and none would give it less, so its length was chosen on the extraction.
    """
    space = rules.value("Mn.b")

    # Bring both near pieces in to the axis alike, so that the crossover stays short whatever the unit
    inner = (middle - 2 * TRACK_END - space) // 2 // rules.GRID * rules.GRID
    image = middle - inner
    landing = inner - 2 * TRACK_END - space
    if max(xs[side, second, far]) > landing:
        raise LayoutError(f"{cell.name}: the {side} tracks of {first} and {second} leave no room for a crossover at the axis")
    for net, x in ((first, inner), (second, image)):
        left, right = spans[side, net, near]
        spans[side, net, near] = (min(left, x - TRACK_END), max(right, x + TRACK_END))

    if over == second:
        under, jog, climb, land = first, inner, image, landing
    else:
        under, jog, climb, land = second, image, inner, middle - landing
    for net, x in ((under, jog), (over, land)):
        left, right = spans[side, net, far]
        spans[side, net, far] = (min(left, x - TRACK_END), max(right, x + TRACK_END))
    low, high = min(near, far), max(near, far)
    size = rules.value("Vn.a")

    # Ask for a cover on each shield line beside it: the whole crossover on the near side, where it shields
    # the row, and the least Metal3 on the far side, which balances the climb against the jog
    reach = min(land, climb, jog) - TRACK_END
    for y, net, _, _ in beside:
        covers.setdefault((y, net), []).append(abs(y - near) < abs(y - far) and (reach, middle - reach))

    cell.wires += [
        Wire("Metal2", under, (jog - TRACK // 2, low - TRACK // 2, jog + TRACK // 2, high + TRACK // 2)),
        Wire("Via2", over, (climb - size // 2, near - size // 2, climb + size // 2, near + size // 2)),
        Wire("Metal3", over, (climb - TRACK // 2, low - TRACK // 2, climb + TRACK // 2, high + TRACK // 2)),
        Wire("Metal3", over, (min(land, climb) - TRACK // 2, far - TRACK // 2, max(land, climb) + TRACK // 2, far + TRACK // 2)),
        Wire("Via2", over, (land - size // 2, far - size // 2, land + size // 2, far + size // 2)),
    ]


def draw_cover(cell, side, net, y, whole, spans, middle):
    """A Metal3 cover on the shield line of net at y, over every crossover that asked for a whole one, or else
    the least that Mn.d allows, centred on the axis. A Via2 at each end, or one at the axis, ties it."""
    size = rules.value("Vn.a")
    if whole:
        cover = (min(span[0] for span in whole), max(span[1] for span in whole))
        vias = (cover[0] + TRACK_END, cover[1] - TRACK_END)
    else:
        start = (middle - -(-rules.value("Mn.d") // TRACK)) // 2 // rules.GRID * rules.GRID
        cover = (start, middle - start)
        vias = (middle // 2 // rules.GRID * rules.GRID,)
    if not (spans[side, net, y][0] <= cover[0] and cover[1] <= spans[side, net, y][1]):
        raise LayoutError(f"{cell.name}: the shield line of {net} at y = {y} is shorter than the crossover cover that it carries")
    cell.wires.append(Wire("Metal3", net, (cover[0], y - TRACK // 2, cover[1], y + TRACK // 2)))
    cell.wires += [Wire("Via2", net, (x - size // 2, y - size // 2, x + size // 2, y + size // 2)) for x in vias]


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
    """The number of gate tracks above a row and of diffusion tracks below it, from a plan of a copy of it."""
    trial = Row(row.fingers, gate_tracks=row.gate_tracks, diffusion_tracks=row.diffusion_tracks)
    plan = plan_row(cell, trial)
    return len(plan_lines(cell, plan, trial, "gate")), len(plan_lines(cell, plan, trial, "diffusion"))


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
