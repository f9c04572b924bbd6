# Metal2 and Metal3 track router

from . import rules
from .cell import LayoutError, Wire
from .sizes import TRACK, TRACK_END, TRACK_PITCH, VIA_SPACE

SPACE = {"Metal1": rules.value("M1.b"), "Metal2": rules.value("Mn.b"), "Metal3": rules.value("Mn.b"),
         "Via1": VIA_SPACE, "Via2": VIA_SPACE}


def square(layer, net, x, y, size):
    return Wire(layer, net, (x - size // 2, y - size // 2, x + size // 2, y + size // 2))


def drawn_wires(cell, prefix="", instance=None, nets=None):
    """Every wire of cell and of what it places, in cell's coordinates, on the nets of cell.

    A net that no port carries up gets the instance path as a prefix, so that it stays apart.
    """
    nets = nets or {}
    found = []
    for wire in cell.wires:
        box = wire.box
        for outer in reversed(instance or []):
            box = outer.box(box)
        found.append(Wire(wire.layer, nets.get(wire.net, prefix + wire.net), box))
    for child in cell.instances:
        mapping = {port: nets.get(net, prefix + net) for port, net in child.nets.items()}
        found += drawn_wires(child.cell, f"{prefix}{child.name}/", [*(instance or []), child], mapping)
    return found


def overlaps(first, second, space):
    return (first[0] < second[2] + space and second[0] < first[2] + space and
            first[1] < second[3] + space and second[1] < first[3] + space)


class Router:
    """Draws Metal2 tracks and Metal3 verticals in cell, refusing any that would touch another net."""

    def __init__(self, cell):
        self.cell = cell
        self.drawn = drawn_wires(cell)

    def clash(self, wire):
        for other in self.drawn:
            if other.layer == wire.layer and other.net != wire.net and overlaps(wire.box, other.box, SPACE[wire.layer]):
                return other
        return None

    def add(self, wire):
        if other := self.clash(wire):
            raise LayoutError(f"{self.cell.name}: a {wire.layer} wire of {wire.net} at {wire.box} comes within "
                              f"{SPACE[wire.layer]} nm of {other.net} at {other.box}")
        self.cell.wires.append(wire)
        self.drawn.append(wire)
        return wire

    def tracks(self, net):
        """The horizontal Metal2 tracks of net, drawn here or placed, by centre y. A crossover's jog is no track."""
        found = {}
        for wire in self.drawn:
            if wire.layer == "Metal2" and wire.net == net and wire.box[3] - wire.box[1] == TRACK:
                found.setdefault((wire.box[1] + wire.box[3]) // 2, []).append(wire.box)
        return found

    def outermost(self, net, tracks, left):
        """The tracks of net that no other net's Metal2 on the same line lies beyond, on the left or the right.

        A pair whose lines swap at a crossover has a piece on each line, and only the outer one reaches a
        vertical beside the row.
        """
        kept = {}
        for y, boxes in tracks.items():
            others = [wire.box for wire in self.drawn if wire.layer == "Metal2" and wire.net != net and wire.box[1] < y < wire.box[3]]
            if left and not any(box[0] < min(mine[0] for mine in boxes) for box in others):
                kept[y] = boxes
            if not left and not any(box[2] > max(mine[2] for mine in boxes) for box in others):
                kept[y] = boxes
        return kept

    def vertical_wires(self, net, x, bottom, top):
        via = rules.value("Vn.a")
        low, high = bottom - TRACK_END, top + TRACK_END
        shortest = -(-rules.value("Mn.d") // TRACK) // (2 * rules.GRID) * 2 * rules.GRID + 2 * rules.GRID
        if high - low < shortest:
            low, high = low - (shortest - high + low) // 2, low - (shortest - high + low) // 2 + shortest
        wires = [Wire("Metal3", net, (x - TRACK // 2, low, x + TRACK // 2, high))]
        wires += [square("Via2", net, x, y, via) for y in (bottom, top)]
        return wires

    def vertical(self, net, x, bottom, top):
        """A Metal3 line from the Metal2 at (x, bottom) to the Metal2 at (x, top), with a Via2 at each end."""
        if top - bottom < TRACK_PITCH:
            raise LayoutError(f"{self.cell.name}: a vertical of {net} from {bottom} to {top} is shorter than a track pitch")
        for wire in self.vertical_wires(net, x, bottom, top):
            self.add(wire)

    def reach(self, net, tracks, x):
        """Metal2 that stretches every track of net that misses x far enough for a via there."""
        wires = []
        for y, boxes in tracks.items():
            if any(box[0] + TRACK_END <= x <= box[2] - TRACK_END for box in boxes):
                continue
            nearest = min(boxes, key=lambda box: min(abs(box[0] - x), abs(box[2] - x)))
            left, right = min(nearest[0], x - TRACK_END), max(nearest[2], x + TRACK_END)
            wires.append(Wire("Metal2", net, (left, nearest[1], right, nearest[3])))
        return wires

    def span(self, net):
        """How far the tracks of net run side by side, which is where a vertical needs no stretching."""
        tracks = self.tracks(net)
        if not tracks:
            return 0
        return min(max(box[2] for box in boxes) for boxes in tracks.values()) - max(min(box[0] for box in boxes) for boxes in tracks.values())

    def join_wires(self, net, tracks, x, stretch):
        """The wires that join the tracks of net at x, or None where a track would need stretching and stretch is off."""
        wires = self.reach(net, tracks, x)
        if wires and not stretch:
            return None
        wires += self.vertical_wires(net, x, min(tracks), max(tracks))
        wires += [square("Via2", net, x, y, rules.value("Vn.a")) for y in sorted(tracks)[1:-1]]
        return wires

    def candidates(self, prefer, step):
        """Places for a vertical over the cell's Metal2, nearest prefer first, each with a via's room at both ends."""
        metal = [wire.box for wire in self.drawn if wire.layer == "Metal2"]
        low = min(box[0] for box in metal) + TRACK_END
        high = max(box[2] for box in metal) - TRACK_END
        start = min(max(prefer, low), high) // rules.GRID * rules.GRID
        places = [x for x in range(low - low % step, high + 1, step) if low <= x <= high]
        return sorted(places, key=lambda x: abs(x - start)), low, high

    def join(self, net, prefer=0, step=10 * rules.GRID):
        """Join every Metal2 track of net with one Metal3 vertical, stretching a track that does not reach it.

        The vertical goes nearest prefer where it needs no stretching, else nearest prefer anywhere.
        """
        tracks = self.tracks(net)
        if len(tracks) < 2:
            return None

        # Search the whole width of the cell's Metal2, because a track may stretch to a free place
        places, low, high = self.candidates(prefer, step)
        for stretch in (False, True):
            for x in places:
                wires = self.join_wires(net, tracks, x, stretch)
                if wires is not None and not any(self.clash(wire) for wire in wires):
                    for wire in wires:
                        self.add(wire)
                    return x
        raise LayoutError(f"{self.cell.name}: the tracks of {net} leave no free place for a vertical between x = {low} and {high}")

    def join_mirrored(self, first, second, axis=0, step=10 * rules.GRID, beyond=None, clear=0):
        """Join the tracks of first left of axis and those of second at the mirror image of that place.

        first and second may be one net, which then gets a vertical on each side. axis may lie half a grid
        step off the grid, as the middle of a row can. With beyond, the verticals
        go no nearer the axis than beyond, stretching the outermost track of each line out to them. clear keeps
        the verticals that far from the axis, away from the crossovers there. Returns the x of first's vertical.
        """
        tracks = self.tracks(first), self.tracks(second)
        if beyond is not None:
            tracks = self.outermost(first, tracks[0], True), self.outermost(second, tracks[1], False)
        if min(len(found) for found in tracks) < 2:
            raise LayoutError(f"{self.cell.name}: {first} and {second} need two tracks each to be joined as a pair")
        places, low, high = self.candidates(axis, step)
        least = max(TRACK // 2 + SPACE["Metal3"] // 2, clear)
        if beyond is not None:
            start = beyond // rules.GRID * rules.GRID
            places, low = list(range(start, start - 40 * TRACK_PITCH, -step)), start - 40 * TRACK_PITCH
        for stretch in (False, True):
            for x in places:
                if x > axis - least:
                    continue
                left = self.join_wires(first, tracks[0], x, stretch)
                right = self.join_wires(second, tracks[1], round(2 * axis) - x, stretch)
                if left is None or right is None or any(self.clash(wire) for wire in left + right):
                    continue
                if first != second and any(one.layer == other.layer and overlaps(one.box, other.box, SPACE[one.layer])
                                           for one in left for other in right):
                    continue
                for wire in left + right:
                    self.add(wire)
                return x
        raise LayoutError(f"{self.cell.name}: the tracks of {first} and {second} leave no mirrored places for verticals "
                          f"between x = {low} and {high}")

    def channel(self, net, y, left, right):
        """A Metal2 track of net at y from left to right, at least as long as Mn.d needs."""
        shortest = -(-rules.value("Mn.d") // TRACK) // (2 * rules.GRID) * 2 * rules.GRID + 2 * rules.GRID
        if right - left < shortest:
            middle = (left + right) // 2 // rules.GRID * rules.GRID
            left, right = middle - shortest // 2, middle + shortest // 2
        return self.add(Wire("Metal2", net, (left, y - TRACK // 2, right, y + TRACK // 2)))

    def place_pin(self, net, box, y, images=(), reach=4 * TRACK_PITCH):
        """A place on the Metal2 track box of net, nearest its middle, where a vertical to y fits.

        Where none fits on the track, the track may stretch by up to reach. images are (net, axis)
        pairs whose mirror image of the vertical and stretch must fit too. Returns the point and the
        stretch, if any, which the caller draws.
        """
        middle = (box[0] + box[2]) // 2 // rules.GRID * rules.GRID
        pin_y = (box[1] + box[3]) // 2
        low, high = box[0] + TRACK_END, box[2] - TRACK_END
        for step in range(0, (high - low) // 2 // rules.GRID + reach // rules.GRID + 1):
            for x in (middle + step * rules.GRID, middle - step * rules.GRID):
                stretch = []
                if not low <= x <= high:
                    stretch = [Wire("Metal2", net, (min(box[0], x - TRACK_END), box[1], max(box[2], x + TRACK_END), box[3]))]
                wires = stretch + self.vertical_wires(net, x, min(y, pin_y), max(y, pin_y))
                for image, axis in images:
                    wires += [self.mirrored(wire, image, axis) for wire in wires if wire.net == net]
                if not any(self.clash(wire) for wire in wires):
                    return (x, pin_y), stretch
        raise LayoutError(f"{self.cell.name}: no vertical of {net} fits on or near its track at {box}")

    @staticmethod
    def mirrored(wire, net, axis):
        return Wire(wire.layer, net, (2 * axis - wire.box[2], wire.box[1], 2 * axis - wire.box[0], wire.box[3]))

    def route(self, net, pins, y, span=()):
        """Join pins, each a Metal2 track box of net, through a channel track at y.

        span adds x positions that the channel must reach, such as the place of a port label.
        """
        if not pins:
            raise LayoutError(f"{self.cell.name}: a route of {net} needs at least one pin")
        points = []
        for box in pins:
            point, stretch = self.place_pin(net, box, y)
            for wire in stretch:
                self.add(wire)
            points.append(point)
        self.draw_route(net, points, y, span)
        return points

    def draw_route(self, net, points, y, span=()):
        xs = [x for x, _ in points] + list(span)
        self.channel(net, y, min(xs) - TRACK_END, max(xs) + TRACK_END)
        for x, pin_y in points:
            if abs(pin_y - y) >= TRACK_PITCH:
                self.vertical(net, x, min(y, pin_y), max(y, pin_y))
            elif pin_y != y:
                raise LayoutError(f"{self.cell.name}: a pin of {net} at y = {pin_y} is closer than a track pitch to its channel at {y}")

    def route_mirrored(self, nets, pins, axis, y, span=(), shield=None):
        """Route two nets as mirror images about the vertical line x = axis.

        pins (Metal2 track boxes) and span belong to the first net, and the second net takes their images,
        which must lie on its own tracks. shield, a (net, left, right) triple symmetric about the axis,
        draws a track of that net on each side of the channel, so that both nets see the same neighbours.
        """
        first, second = nets
        if shield is not None and shield[1] + shield[2] != 2 * axis:
            raise LayoutError(f"{self.cell.name}: the shield from {shield[1]} to {shield[2]} is not symmetric about x = {axis}")
        points = []
        for box in pins:
            point, stretch = self.place_pin(first, box, y, [(second, axis)])
            for wire in stretch:
                self.add(wire)
                self.add(self.mirrored(wire, second, axis))
            points.append(point)
        images = [(2 * axis - x, pin_y) for x, pin_y in points]
        for x, pin_y in images:
            if not any(box[0] + TRACK_END <= x <= box[2] - TRACK_END for box in self.tracks(second).get(pin_y, [])):
                raise LayoutError(f"{self.cell.name}: the image ({x}, {pin_y}) of a pin of {first} lies on no track of {second}")
        xs = [x for x, _ in points] + list(span)
        if min(xs) - TRACK_END - SPACE["Metal2"] // 2 < axis < max(xs) + TRACK_END + SPACE["Metal2"] // 2:
            raise LayoutError(f"{self.cell.name}: the route of {first} reaches the axis at x = {axis}, so it has no mirror image beside it")
        self.draw_route(first, points, y, span)
        self.draw_route(second, images, y, [2 * axis - x for x in span])
        if shield is not None:
            net, left, right = shield
            for offset in (-TRACK_PITCH, TRACK_PITCH):
                self.add(Wire("Metal2", net, (left, y + offset - TRACK // 2, right, y + offset + TRACK // 2)))


def pin(instance, port):
    """The Metal2 track of a placed cell's port, in the coordinates of the placing cell."""
    return instance.box(instance.cell.wire_of(port, "Metal2").box)
