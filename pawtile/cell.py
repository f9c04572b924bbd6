# Cell description

from dataclasses import astuple, dataclass, field
from typing import NamedTuple

from . import rules, sizes

KINDS = ("p", "n")


class LayoutError(ValueError):
    """A description that the compiler refuses."""


@dataclass
class Device:
    name: str
    model: str
    w: int  # finger width, nm
    l: int  # nm
    d: str
    g: str
    s: str
    b: str
    dummy: bool = False
    fingers: int = 0  # set by the compiler

    @property
    def nets(self):
        return [self.d, self.g, self.s, self.b]


@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str


class Apart(NamedTuple):
    """A pair in a track order whose lines do not cross in this row. Each net keeps the line on its own side of
    the axis, so the row's reflection maps one net's half-tracks onto the other's, and the level above joins
    the halves beside the row and crosses them where another row does."""
    first: str
    second: str


@dataclass
class Row:
    fingers: list
    x: int = 0
    y: int = 0
    gate_tracks: list = field(default_factory=list)
    diffusion_tracks: list = field(default_factory=list)
    # groups of nets whose tracks span the same length, such as the two gates of a pair
    balanced: list = field(default_factory=list)
    # nets that this row shares with the row above on its gate side, and with the row below on its diffusion
    # side, each from the row outward, as stacking chose them
    shared_above: list = field(default_factory=list)
    shared_below: list = field(default_factory=list)
    plan: object = None


@dataclass
class Wire:
    layer: str
    net: str
    box: tuple  # (left, bottom, right, top), nm


@dataclass
class Port:
    name: str
    layer: str
    x: int
    y: int


@dataclass
class Ring:
    kind: str  # "p": p+ substrate ring, "n": n+ ring in its own NWell
    net: str
    hole: tuple  # the inner edge of the diffusion, (left, bottom, right, top)
    width: int = sizes.TAP_WIDTH


@dataclass
class TapRow:
    kind: str
    net: str
    x: int
    y: int
    length: int
    width: int = sizes.TAP_WIDTH
    pitch: int = 0  # contact pitch; 0 takes the least


@dataclass
class Instance:
    cell: "Cell"
    x: int
    y: int
    nets: dict  # the placed cell's port: net here
    name: str
    mirrored: bool = False  # reflected about the placed cell's own y axis before the shift

    def point(self, x, y):
        """A point of the placed cell in the coordinates of the cell that places it."""
        return ((-x if self.mirrored else x) + self.x, y + self.y)

    def box(self, box):
        left, bottom = self.point(box[0], box[1])
        right, top = self.point(box[2], box[3])
        return (min(left, right), bottom, max(left, right), top)


@dataclass
class Cell:
    name: str
    devices: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    # layer: [box], for wells, implants and oxide that cover more than one row
    covers: dict = field(default_factory=dict)
    # matched groups, each a list of device paths ("MA", or "X1/MA" through an instance), for the centroid check
    matched: list = field(default_factory=list)
    # differential pairs for the pair-symmetry check, each (first, second, kind), with the net map under
    # which the layout's reflection swaps them (first: second and second: first) and the supply nets
    pairs: list = field(default_factory=list)
    images: dict = field(default_factory=dict)
    supplies: list = field(default_factory=list)
    # the devices and rows as the compiler last saw them
    compiled: tuple = None

    def add_device(self, device):
        if device.name in self.devices:
            raise LayoutError(f"{self.name}: device {device.name} is defined twice")
        self.devices[device.name] = device
        return device

    def cover(self, layer, box):
        self.covers.setdefault(layer, []).append(tuple(box))

    def swap(self, first, second):
        """Map first and second onto each other, as the reflection of the layout about its axis does."""
        self.images.update({first: second, second: first})

    def pair(self, first, second, kind):
        """Declare first and second a pair whose extracted capacitances must match, swapped by the net map."""
        self.pairs.append((first, second, kind))
        self.swap(first, second)

    def labelled(self):
        return [port.name for port in self.ports]

    def body_nets(self):
        """The device bodies, and the nets here of the placed cells' body ports."""
        bodies = [device.b for device in self.devices.values()]
        for instance in self.instances:
            bodies += [instance.nets[port] for port in instance.cell.body_ports() if port in instance.nets]
        return list(dict.fromkeys(bodies))

    def port_names(self):
        """The labelled ports, then the bodies, which a well tie or ring of a level above joins."""
        return list(dict.fromkeys(self.labelled() + self.body_nets()))

    def body_ports(self):
        return [name for name in self.port_names() if name not in self.labelled()]

    def tie_nets(self):
        """The nets that a ring or tap row of this cell or of a placed cell ties to a well or the substrate."""
        ties = {tie.net for tie in self.rings + self.taps}
        for instance in self.instances:
            ties |= {instance.nets[net] for net in instance.cell.tie_nets() if net in instance.nets}
        return ties

    def wired_nets(self):
        """The nets that this cell's own metal, diffusion or gates reach."""
        wired = set(self.labelled()) | {wire.net for wire in self.wires}
        for device in self.devices.values():
            wired |= {device.d, device.g, device.s}
        for instance in self.instances:
            wired |= {instance.nets[port] for port in instance.cell.labelled() if port in instance.nets}
        return wired

    def nets(self):
        """Every net that a device, an instance or a port of this cell names."""
        named = {port.name for port in self.ports}
        for device in self.devices.values():
            named.update(device.nets)
        for instance in self.instances:
            named.update(instance.nets.values())
        return named

    def device_path(self, path):
        """The named instances before the last part of path, and the device that it names."""
        *through, name = path.split("/")
        owner, instances = self, []
        for part in through:
            found = [instance for instance in owner.instances if instance.name == part]
            if not found:
                raise LayoutError(f"{self.name}: {path} names instance {part}, which {owner.name} lacks")
            instances.append(found[0])
            owner = found[0].cell
        if name not in owner.devices:
            raise LayoutError(f"{self.name}: {path} names device {name}, which {owner.name} lacks")
        return instances, owner.devices[name]

    def wire_of(self, net, layer):
        """The widest wire of net on layer, such as a row's track."""
        found = [wire for wire in self.wires if wire.net == net and wire.layer == layer]
        if not found:
            raise LayoutError(f"{self.name}: no {layer} wire on net {net}")
        return max(found, key=lambda wire: wire.box[2] - wire.box[0])


# Grow and bound boxes

def enlarged(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def bounds(boxes):
    boxes = list(boxes)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def ring_outer(ring):
    return enlarged(ring.hole, ring.width)


def on_grid(value):
    return value % rules.GRID == 0


# Validate descriptions

def check_device(cell, device):
    if device.model not in rules.MODELS:
        raise LayoutError(f"{cell.name}/{device.name}: model {device.model} is not one of {', '.join(rules.MODELS)}")
    for what, size in (("width", device.w), ("length", device.l)):
        if not on_grid(size):
            raise LayoutError(f"{cell.name}/{device.name}: finger {what} {size} nm is off the {rules.GRID} nm grid")
    if device.l < rules.min_length(device.model):
        raise LayoutError(f"{cell.name}/{device.name}: length {device.l} nm is below the rule minimum "
                          f"{rules.min_length(device.model)} nm for {device.model}")
    if device.w < rules.min_finger_width(device.model):
        raise LayoutError(f"{cell.name}/{device.name}: finger width {device.w} nm is below {rules.min_finger_width(device.model)} nm, "
                          "the narrowest Activ that holds a contact (Cnt.a with Cnt.c on both sides)")


def check_kind(cell, what, kind):
    if kind not in KINDS:
        raise LayoutError(f"{cell.name}: a {what} is p or n, not {kind!r}")


def check_tap(cell, tap, device_class="hv"):
    rule = lambda name: rules.value(name, device_class)  # noqa: E731
    check_kind(cell, "tap row", tap.kind)
    narrowest = rule("Cnt.a") + 2 * rule("Cnt.c")
    if tap.width < narrowest or tap.length < narrowest:
        raise LayoutError(f"{cell.name}: a tap row of {tap.length} by {tap.width} nm holds no contact (Cnt.a inside Cnt.c)")
    if tap.pitch and not rule("Cnt.a") + rule("Cnt.b") <= tap.pitch <= rule("Cnt.a") + rule("LU.d"):
        raise LayoutError(f"{cell.name}: a tap pitch of {tap.pitch} nm is outside {rule('Cnt.a') + rule('Cnt.b')} nm (Cnt.b) "
                          f"to {rule('Cnt.a') + rule('LU.d')} nm (LU.d between contacts)")


def check_ring(cell, ring, device_class="hv"):
    rule = lambda name: rules.value(name, device_class)  # noqa: E731
    check_kind(cell, "ring", ring.kind)
    narrowest = rule("Cnt.a") + 2 * rule("Cnt.c")
    if ring.width < narrowest:
        raise LayoutError(f"{cell.name}: a ring {ring.width} nm wide holds no contact (Cnt.a inside Cnt.c needs {narrowest} nm)")
    left, bottom, right, top = ring.hole
    least = max(rule("Act.b"), rule("M1.b"))
    if right - left < least or top - bottom < least:
        raise LayoutError(f"{cell.name}: the ring's hole {ring.hole} is inverted or narrower than {least} nm "
                          "(Act.b and M1.b across it)")


def check_grid(cell):
    """Every coordinate that the tiler draws from the description lies on the grid."""
    placed = [(f"{wire.layer} wire of {wire.net}", wire.box) for wire in cell.wires]
    placed += [(f"port {port.name}", (port.x, port.y)) for port in cell.ports]
    placed += [(f"ring on {ring.net}", (*ring.hole, ring.width)) for ring in cell.rings]
    placed += [(f"tap row on {tap.net}", (tap.x, tap.y, tap.length, tap.width, tap.pitch)) for tap in cell.taps]
    placed += [(f"{layer} cover", box) for layer, boxes in cell.covers.items() for box in boxes]
    placed += [(f"instance of {instance.cell.name}", (instance.x, instance.y)) for instance in cell.instances]
    placed += [(f"row {index}", (row.x, row.y)) for index, row in enumerate(cell.rows)]
    for what, values in placed:
        if not all(on_grid(value) for value in values):
            raise LayoutError(f"{cell.name}: the {what} at {values} is off the {rules.GRID} nm grid")
    for layer in cell.covers:
        if layer not in rules.LAYERS:
            raise LayoutError(f"{cell.name}: a cover is on {layer}, which is no layer of {', '.join(rules.LAYERS)}")


def check_matched(cell):
    for group in cell.matched:
        if len(group) < 2 or len(set(group)) != len(group):
            raise LayoutError(f"{cell.name}: a matched group needs two or more different devices, got {group}")
        for path in group:
            cell.device_path(path)


def check_pairs(cell):
    known = cell.nets()
    for net, image in cell.images.items():
        if net not in known or image not in known:
            raise LayoutError(f"{cell.name}: the net map takes {net} to {image}, and the cell has no net {net if net not in known else image}")
        if cell.images.get(image) != net:
            raise LayoutError(f"{cell.name}: the net map takes {net} to {image} but {image} to {cell.images.get(image)}")
    for first, second, kind in cell.pairs:
        if first == second or cell.images.get(first) != second:
            raise LayoutError(f"{cell.name}: the pair {first} and {second} is not swapped by the net map")
    for net in cell.supplies:
        if net not in known:
            raise LayoutError(f"{cell.name}: supply {net} is no net of the cell")


def check_bodies(cell):
    """Refuse a body that the netlist would join to a wired net of this cell without a tie drawn here."""
    wired, ties = cell.wired_nets(), cell.tie_nets()
    for body in cell.body_nets():
        if body in wired and body not in ties:
            raise LayoutError(f"{cell.name}: the body net {body} is also wired in this cell, which draws no tie to it. "
                              "Make the body a port of its own, or draw the well or substrate tie here")


def finger_counts(cell):
    counts = dict.fromkeys(cell.devices, 0)
    for row in cell.rows:
        for finger in row.fingers:
            counts[finger.device] += 1
    return counts


def validate(cell):
    """Refuse a description that the tiler or the netlister would draw or write wrongly."""
    for device in cell.devices.values():
        check_device(cell, device)
    for row in cell.rows:
        if not row.fingers:
            raise LayoutError(f"{cell.name}: a row has no finger")
        models = set()
        for finger in row.fingers:
            device = cell.devices.get(finger.device)
            if device is None:
                raise LayoutError(f"{cell.name}: a finger names device {finger.device}, which the cell lacks")
            if finger.gate != device.g or sorted((finger.left, finger.right)) != sorted((device.d, device.s)):
                raise LayoutError(f"{cell.name}/{device.name}: finger nets {finger.left} {finger.gate} {finger.right} "
                                  f"differ from the device's d={device.d} g={device.g} s={device.s}")
            models.add((device.model, device.w))
        if len(models) > 1:
            raise LayoutError(f"{cell.name}: one row holds fingers of different model or width: {sorted(models)}")
    for name, count in finger_counts(cell).items():
        if count == 0:
            raise LayoutError(f"{cell.name}/{name}: the device has no finger in any row")
    for tap in cell.taps:
        check_tap(cell, tap)
    for ring in cell.rings:
        check_ring(cell, ring)
    check_grid(cell)
    for port in cell.ports:
        if f"{port.layer}.text" not in rules.LAYERS:
            raise LayoutError(f"{cell.name}: port {port.name} is on {port.layer}, which has no text layer")
    known = cell.nets()
    for wire in cell.wires:
        if wire.layer not in rules.LAYERS:
            raise LayoutError(f"{cell.name}: a wire on net {wire.net} is on {wire.layer}, which is no layer of {', '.join(rules.LAYERS)}")
        if wire.net not in known:
            raise LayoutError(f"{cell.name}: net {wire.net} of a {wire.layer} wire is named by no port or device")
    names = [instance.name for instance in cell.instances]
    for instance in cell.instances:
        if not instance.name.upper().startswith("X") or "/" in instance.name or names.count(instance.name) > 1:
            raise LayoutError(f"{cell.name}: instance name {instance.name!r} must begin with X, hold no slash and be used once")
        ports = set(instance.cell.port_names())
        if unknown := set(instance.nets) - ports:
            raise LayoutError(f"{cell.name}: {instance.cell.name} has no port {', '.join(sorted(unknown))}")
        if missing := ports - set(instance.nets):
            raise LayoutError(f"{cell.name}: the ports {', '.join(sorted(missing))} of {instance.cell.name} are left unconnected")
    for tie in cell.rings + cell.taps:
        if tie.net not in known:
            raise LayoutError(f"{cell.name}: net {tie.net} of a {tie.kind}+ ring or tap is named by no port or device")
    check_matched(cell)
    check_pairs(cell)
    check_bodies(cell)


def snapshot(cell):
    """What the row plans depend on: every device with its finger count, and every row."""
    devices = tuple(astuple(device) for device in cell.devices.values())
    rows = tuple((row.x, row.y, tuple(astuple(finger) for finger in row.fingers), tuple(row.gate_tracks),
                  tuple(row.diffusion_tracks), tuple(tuple(group) for group in row.balanced), tuple(row.shared_above),
                  tuple(row.shared_below)) for row in cell.rows)
    return devices, rows


def check_compiled(cell):
    if cell.compiled is None:
        raise LayoutError(f"{cell.name} is not compiled: call compiler.compile_cell on it before writing")
    if cell.compiled != snapshot(cell):
        raise LayoutError(f"{cell.name} was changed after it was compiled, so its row plans are stale: compile a new cell")


def all_cells(cell):
    yield cell
    for instance in cell.instances:
        yield from all_cells(instance.cell)


def check_cells(cell):
    """Validate cell and everything that it places, each compiled and unchanged since."""
    # Refuse two different cells of one name, because draw_cell would draw the first for both.
    named = {}
    for one in all_cells(cell):
        if named.setdefault(one.name, one) is not one:
            raise LayoutError(f"{cell.name}: two different cells are named {one.name}")
        validate(one)
    for one in named.values():
        check_compiled(one)
