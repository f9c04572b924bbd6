# Array compiler

from dataclasses import dataclass, field

from . import rules
from .cell import Apart, Cell, LayoutError, Row, Wire, bounds, enlarged, finger_counts, snapshot, validate
from .sizes import GATE_LINE, PAD_END, RING_MARGIN, STRAP, TAP_WIDTH, TRACK, TRACK_END, TRACK_PITCH, VIA_PAD, VIA_SPACE


@dataclass
class RowPlan:
    polarity: str
    device_class: str
    w: int
    l: int
    x: int
    y: int
    gates: list = field(default_factory=list)  # left edges of the gate poly
    lengths: dict = field(default_factory=dict)  # gate length at each left edge, where it is not l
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

    def length(self, gate):
        return self.lengths.get(gate, self.l)

    def poly_box(self, gate):
        return (gate, self.y - self.value("Gat.c"), gate + self.length(gate), self.y + self.w + self.poly_head)

    @property
    def poly_head(self):
        return self.value("Cnt.e") + self.value("Cnt.a") + self.value("Cnt.d")

    def gate_centre(self, gate):
        """The middle of a gate, on the grid.

        A length that is an odd multiple of the grid has its true middle half a grid step off it. The gate
        contact and strap then sit 2.5 nm left of centre in the left half of the row and 2.5 nm right of it
        in the right half, well inside Cnt.d on either side, so that a row stays its own mirror image.
        """
        length = self.length(gate)
        centre = gate + length // 2 // rules.GRID * rules.GRID
        if length % (2 * rules.GRID) and 2 * gate + length > self.segments[0][0] + self.segments[-1][1]:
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
        length = cell.devices[finger.device].l
        if length != plan.l:
            plan.lengths[x] = length
        x += length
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


def least_track(plan):
    """The shortest Metal2 track that Mn.d allows, on a whole number of double grid steps."""
    return -(-plan.value("Mn.d") // TRACK) // (2 * rules.GRID) * 2 * rules.GRID + 2 * rules.GRID


def track_span(plan, centres):
    """The Metal2 that reaches every via centre with its endcap, stretched about its middle to the least length."""
    left, right = min(centres) - TRACK_END, max(centres) + TRACK_END
    shortest = least_track(plan)
    if right - left < shortest:
        centre = (left + right) // 2 // rules.GRID * rules.GRID
        left, right = centre - shortest // 2, centre + shortest // 2
    return left, right


def pack(plan, nets, ends):
    """Left-edge assignment: nets whose tracks do not overlap, with Mn.b between them, share a line.
    Returns the lines, each a list of nets."""
    spans = sorted((track_span(plan, [x for x, net in ends if net == name]), name) for name in nets)
    lines = []
    for (left, right), name in spans:
        for line in lines:
            if line[-1][0][1] + plan.value("Mn.b") <= left:
                line.append(((left, right), name))
                break
        else:
            lines.append([((left, right), name)])
    return [[name for _, name in line] for line in lines]


def plan_lines(cell, plan, row, side):
    """The lines of Metal2 tracks on side, from the row outward. Each line is a list of entries (net left of the
    axis, net right of it, and on the near line of a crossover the net that climbs to Metal3 there, else None),
    and holds more than one entry only where nets share it side by side.

    The track order lists nets, a net twice where it shields both sides, and pairs as (first, second). A pair
    whose nets lie on both sides of the axis gets two lines that swap at the axis, so that reflecting the row
    maps one net's tracks onto the other's. The net with the strap nearest the axis takes the near line on the
    left, which keeps the crossover short, and second climbs over first there. A pair whose nets lie on one
    side each shares one line. Nets that the order leaves out follow it, packed by left-edge assignment, and
    the nets shared with the next row go outermost, one line each.
    """
    wanted = row.gate_tracks if side == "gate" else row.diffusion_tracks
    outer = row.shared_above if side == "gate" else row.shared_below
    ends = terminals(plan, row, side)
    found = list(dict.fromkeys(net for _, net in ends))
    row_nets = {finger.gate for finger in row.fingers} | {net for finger in row.fingers for net in (finger.left, finger.right)}
    middle = axis2(plan)
    lines, listed = [], set()
    for entry in wanted:
        if isinstance(entry, str):
            if entry not in row_nets:
                raise LayoutError(f"{cell.name}: track order names nets that the row lacks: {entry}")
            lines.append([(entry, entry, None)])
            listed.add(entry)
            continue
        first, second = entry
        if missing := [net for net in (first, second) if net not in found]:
            raise LayoutError(f"{cell.name}: the pair {first}, {second} has no {side} terminal of {', '.join(missing)} in the row")

        # Refuse a row whose reflection does not swap the pair
        image = {first: second, second: first}
        held = {(x, net) for x, net in ends if net in image}
        if {(middle - x, image[net]) for x, net in held} != held:
            raise LayoutError(f"{cell.name}: reflecting the row about its middle does not swap the {side} terminals of {first} and {second}")

        sides = {net: {2 * x > middle for x, other in held if other == net} for net in entry}
        if sides[first] == {False}:
            lines.append([(first, second, None)])
        elif sides[first] == {True}:
            lines.append([(second, first, None)])
        elif isinstance(entry, Apart):
            lines += [[(first, second, None)], [(second, first, None)]]
        else:
            nearest = max((x, net) for x, net in held if 2 * x < middle)[1]
            lines += [[(nearest, image[nearest], second)], [(image[nearest], nearest, None)]]
        listed |= {first, second}
    if stray := [net for net in outer if net not in found or net in listed]:
        raise LayoutError(f"{cell.name}: a row can share only nets that its track order leaves out, not {', '.join(stray)}")
    balanced = {net for group in row.balanced for net in group}
    free = [net for net in found if net not in listed and net not in outer]
    lines += [[(net, net, None)] for net in free if net in balanced]
    lines += [[(net, net, None) for net in line] for line in pack(plan, [net for net in free if net not in balanced], ends)]
    return lines + [[(net, net, None)] for net in outer]


def line_offsets(plan, side, count):
    """The centre y of each line on side, from the row outward, relative to the row's bottom edge.

    The first gate line runs over the gate contacts, and the diffusion lines start one pitch below it, over
    the row's own Activ, so that only the lines that do not fit there reach into the channel beside the row.
    """
    first = plan.w + GATE_LINE
    if side == "gate":
        return [first + index * TRACK_PITCH for index in range(count)]
    return [first - (index + 1) * TRACK_PITCH for index in range(count)]


def route_row(cell, row):
    """Metal1 straps from every terminal to the Metal2 tracks of its net, gates above and diffusions below.

    A strap runs to the farthest track of its net on its side of the axis and drops a Via1 on each track of
    that net that it meets. Where it ends on a via, it widens to VIA_PAD there and stops PAD_END beyond the
    via's centre, which lets straps from two rows end on neighbouring lines. The lines of a pair that swap
    at the axis are joined by a crossover there.
    """
    plan = row.plan
    first_wire = len(cell.wires)
    via = plan.value("V1.a")
    middle = axis2(plan)
    planned = {side: plan_lines(cell, plan, row, side) for side in ("gate", "diffusion")}
    plan.lines = {}
    for side, lines in planned.items():
        offsets = line_offsets(plan, side, len(lines))
        plan.lines[side] = [(plan.y + offset, *entry) for offset, line in zip(offsets, lines) for entry in line]
    xs = {}

    def lines_at(side, net, x):
        return [y for y, left, right, _ in plan.lines[side] if (right if 2 * x > middle else left) == net]

    def vias(side, net, centre):
        for y in lines_at(side, net, centre):
            cell.wires.append(Wire("Via1", net, (centre - via // 2, y - via // 2, centre + via // 2, y + via // 2)))
            xs.setdefault((side, net, y), []).append(centre)

    def strap(side, net, centre, low, high, ys):
        """A strap over its contacts from low to high, through a via on each of its lines at ys. Where the
        farthest via lies beyond the contacts, the strap widens to a pad there and stops PAD_END past it."""
        reach = via // 2 + plan.value("V1.c1")
        far = max(ys) if side == "gate" else min(ys)
        padded = far > high if side == "gate" else far < low
        low, high = min(low, min(ys) - reach), max(high, max(ys) + reach)
        if padded and side == "gate":
            high = far + PAD_END
        elif padded:
            low = far - PAD_END
        if padded:
            cell.wires.append(Wire("Metal1", net, (centre - VIA_PAD // 2, far - PAD_END, centre + VIA_PAD // 2, far + PAD_END)))

        # Lengthen a short strap away from the row, to the least area that M1.d allows
        shortest = -(-plan.value("M1.d") // STRAP) // rules.GRID * rules.GRID + rules.GRID
        if high - low < shortest:
            low, high = (low, low + shortest) if side == "gate" else (high - shortest, high)
        cell.wires.append(Wire("Metal1", net, (centre - STRAP // 2, low, centre + STRAP // 2, high)))

    # Strap the diffusions down to their tracks
    contact_bottom = plan.contact_rows[0] - plan.value("M1.c1")
    contact_top = plan.contact_rows[-1] + plan.value("Cnt.a") + plan.value("M1.c1")
    for centre, net in plan.straps:
        strap("diffusion", net, centre, contact_bottom, contact_top, lines_at("diffusion", net, centre))
        vias("diffusion", net, centre)

    # Strap the gates up to theirs
    for gate, finger in zip(plan.gates, row.fingers):
        centre = plan.gate_centre(gate)
        contact = plan.gate_contact(gate)
        strap("gate", finger.gate, centre, contact[1] - plan.value("M1.c1"), contact[3] + plan.value("M1.c1"), lines_at("gate", finger.gate, centre))
        vias("gate", finger.gate, centre)

    # Draw the tracks, no shorter than Mn.d allows
    # A shield line that meets no strap of its net spans every strap of its side.
    for side, lines in plan.lines.items():
        every = [x for x, _ in terminals(plan, row, side)]
        for y, left, right, _ in lines:
            if left == right and (side, left, y) not in xs:
                xs[side, left, y] = [min(every), max(every)]
    spans = {key: track_span(plan, centres) for key, centres in xs.items()}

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
    for side, lines in planned.items():
        ys = [y for y, *_ in plan.lines[side]]
        ys = list(dict.fromkeys(ys))
        covers = {}
        for index, line in enumerate(lines):
            (first, second, over), = line if len(line) == 1 and line[0][2] else [(None, None, None)]
            if not over:
                continue
            beside = [(ys[other], *lines[other][0]) for other in (index - 1, index + 2)
                      if 0 <= other < len(lines) and len(lines[other]) == 1 and lines[other][0][0] == lines[other][0][1]]
            crossover(cell, side, first, second, ys[index], ys[index + 1], xs, spans, middle, over, beside, covers)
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
        Wire("Metal3", over, (climb - VIA_PAD // 2, near - TRACK // 2, climb + VIA_PAD // 2, near + TRACK // 2)),
        Wire("Metal3", over, (min(land - TRACK_END, climb - TRACK // 2), far - TRACK // 2, max(land + TRACK_END, climb + TRACK // 2),
                              far + TRACK // 2)),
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

# Spaces that rows stacked densely must keep from each other, on one layer and between two
SPACES = {"Metal1": "M1.b", "Metal2": "Mn.b", "Metal3": "Mn.b", "Via1": VIA_SPACE, "Via2": VIA_SPACE, "GatPoly": "Gat.b",
          "Activ": "Act.b", "Cont": "Cnt.b"}
APART = [("GatPoly", "Activ", "Gat.d"), ("Activ", "GatPoly", "Gat.d"), ("Cont", "Activ", "Cnt.e"), ("Activ", "Cont", "Cnt.e")]


def row_width(cell, row):
    """The Activ length of a row, from a plan of a copy of it."""
    trial = Row(row.fingers)
    return plan_row(cell, trial).activ_box[2]


def trial_row(cell, row):
    """A routed copy of row with its bottom edge at y = 0: its lines by side, and its shapes by layer as (box, net).
    Activ and gate poly carry no net, because no two rows may merge them."""
    scratch = Cell(cell.name, devices=cell.devices)
    trial = Row(row.fingers, row.x, 0, row.gate_tracks, row.diffusion_tracks, row.balanced, row.shared_above, row.shared_below)
    plan = plan_row(scratch, trial)
    route_row(scratch, trial)
    shapes = {}
    for wire in scratch.wires:
        shapes.setdefault(wire.layer, []).append((wire.box, wire.net))
    for gate in plan.gates:
        shapes.setdefault("GatPoly", []).append((plan.poly_box(gate), None))
        shapes.setdefault("Cont", []).append((plan.gate_contact(gate), None))
    shapes["Activ"] = [((left, 0, right, plan.w), None) for left, right in plan.segments]
    lines = {side: [[(y, *entry) for y, *entry in plan.lines[side] if y == at] for at in dict.fromkeys(y for y, *_ in plan.lines[side])]
             for side in ("gate", "diffusion")}
    return plan, lines, shapes


def forbidden(lower, upper, space, merge):
    """The open ranges of the upper shape's shift dy over which it comes within space of the lower shape.

    Shapes of one net may merge: Metal1 straps wherever they overlap or touch, and tracks and vias only
    where they coincide in y, as on a shared line.
    """
    dx = max(0, upper[0] - lower[2], lower[0] - upper[2])
    if dx >= space:
        return []
    need = space if dx == 0 else -int(-((space * space - dx * dx) ** 0.5) // 1)
    low, high = lower[1] - upper[3] - need, lower[3] - upper[1] + need
    if merge == "strap" and dx == 0:
        return [(low, lower[1] - upper[3]), (lower[3] - upper[1], high)]
    if merge == "line" and dx == 0 and lower[3] - lower[1] == upper[3] - upper[1]:
        return [(low, lower[1] - upper[1]), (lower[1] - upper[1], high)]
    return [(low, high)]


def least_shift(below, shapes, start):
    """The least dy on the grid, from start up, at which shapes keep their spaces from the shapes below."""
    ranges = []
    for layer, rule in SPACES.items():
        space = rule if isinstance(rule, int) else rules.value(rule)
        for lower, net in below.get(layer, []):
            for upper, other in shapes.get(layer, []):
                same = net is not None and net == other
                ranges += forbidden(lower, upper, space, same and ("strap" if layer == "Metal1" else "line"))
    for lower_layer, upper_layer, rule in APART:
        for lower, _ in below.get(lower_layer, []):
            for upper, _ in shapes.get(upper_layer, []):
                ranges += forbidden(lower, upper, rules.value(rule), False)
    dy = -(-start // rules.GRID) * rules.GRID
    moved = True
    while moved:
        moved = False
        for low, high in ranges:
            if low < dy < high:
                dy, moved = -(-high // rules.GRID) * rules.GRID, True
    return dy


def shifted(shapes, dy):
    return {layer: [((box[0], box[1] + dy, box[2], box[3] + dy), net) for box, net in found] for layer, found in shapes.items()}


def plain(line):
    return len(line) == 1 and line[0][1] == line[0][2] and line[0][3] is None


def shared_lines(lower, upper):
    """How many of the lower row's outer gate lines coincide with the upper row's outer diffusion lines."""
    count = 0
    for size in range(1, min(len(lower), len(upper)) + 1):
        pairs = list(zip(lower[-size:], reversed(upper[-size:])))
        if all(plain(one) and plain(other) and one[0][1] == other[0][1] for one, other in pairs):
            count = size
    return count


def stack(cell, rows, ring_room=True, aligned=False):
    """Place rows from the bottom up, centred on x = 0, each as close to the row below as their shapes allow.
    aligned starts every row at the widest row's left edge instead, as a logic cell lines up its stages.

    A net that two neighbouring rows both leave out of their track orders goes outermost on each, and those
    outer lines, with any shield lines in which the two orders end alike, are shared, one track for both rows.
    Where an NMOS row meets a PMOS row, ring_room leaves space for an n ring around the PMOS side
    (margin, ring, its well and the well's space to N+ Activ), drawn at the level above.
    """
    placed = []
    for row in rows:
        if not row.fingers or any(finger.device not in cell.devices for finger in row.fingers):
            raise LayoutError(f"{cell.name}: a stacked row is empty or names a device that the cell lacks")
    widest = max((row_width(cell, row) for row in rows), default=0)
    for row in rows:
        row.x = -((widest if aligned else row_width(cell, row)) // 2 // rules.GRID * rules.GRID)
        row.y = fit(cell, placed, row, ring_room) if placed else 0
        placed.append(row)
        cell.rows.append(row)


def settled(cell, rows, extra=None):
    """The shapes of placed rows by layer, with extra (shapes by layer) added."""
    shapes = {}
    for found in [shifted(trial_row(cell, row)[2], row.y) for row in rows] + [extra or {}]:
        for layer, boxes in found.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def fit(cell, placed, upper, ring_room):
    """The y of upper over the last placed row: on shared lines where the shapes allow, else as low as they allow."""
    lower = placed[-1]
    lower_plan, lower_lines, lower_shapes = trial_row(cell, lower)
    top = lower.y + lower_plan.w
    if ring_room and lower_plan.polarity != rules.MODELS[cell.devices[upper.fingers[0].device].model][1]:
        shapes = trial_row(cell, upper)[2]
        reach_up = max(box[3] for found in lower_shapes.values() for box, _ in found) - lower_plan.w
        reach_down = -min(box[1] for found in shapes.values() for box, _ in found)
        p_side, n_side = (reach_up, reach_down) if lower_plan.polarity == "p" else (reach_down, reach_up)
        p_side = max(p_side, rules.value("pSD.i1"))
        gap = p_side + RING_MARGIN + TAP_WIDTH + max(rules.value("NW.e1") + rules.value("NW.d1"), rules.value("M1.b") + n_side)
        return top + -(-gap // rules.GRID) * rules.GRID

    # Put the nets that both rows leave out of their orders outermost, where the two rows can share them
    upper_lines = trial_row(cell, upper)[1]
    free = [{entry[1] for line in lines for entry in line if entry[1] == entry[2]} - listed(order)
            for lines, order in ((lower_lines["gate"], lower.gate_tracks), (upper_lines["diffusion"], upper.diffusion_tracks))]
    common = sorted(free[0] & free[1])
    choices = [common, []] if common else [[]]
    for index, choice in enumerate(choices):
        lower.shared_above, upper.shared_below = choice, choice[::-1]
        _, lower_lines, lower_shapes = trial_row(cell, lower)
        _, upper_lines, shapes = trial_row(cell, upper)
        below = settled(cell, placed[:-1], shifted(lower_shapes, lower.y))
        count = shared_lines(lower_lines["gate"], upper_lines["diffusion"])
        if count:
            y = lower.y + lower_lines["gate"][-count][0][0] - upper_lines["diffusion"][-1][0][0]
            if least_shift(below, shapes, y) == y:
                return y
        if index == len(choices) - 1:
            return least_shift(below, shapes, top)


def listed(order):
    return {net for entry in order for net in ((entry,) if isinstance(entry, str) else entry)}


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
