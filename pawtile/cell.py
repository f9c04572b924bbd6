# Cell description

from dataclasses import dataclass, field

from . import rules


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
    fingers: int = 0

    @property
    def nets(self):
        return [self.d, self.g, self.s, self.b]


@dataclass
class Finger:
    device: str
    gate: str
    left: str
    right: str


@dataclass
class Row:
    fingers: list
    x: int = 0
    y: int = 0
    gate_tracks: list = field(default_factory=list)
    diffusion_tracks: list = field(default_factory=list)
    # groups of nets whose tracks span the same length, such as the two gates of a pair
    balanced: list = field(default_factory=list)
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
    width: int = 300


@dataclass
class TapRow:
    kind: str
    net: str
    x: int
    y: int
    length: int
    width: int = 300
    pitch: int = 0  # contact pitch; 0 takes the least


@dataclass
class Instance:
    cell: "Cell"
    x: int
    y: int
    nets: dict  # the placed cell's port: net here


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
    # matched groups, each a list of device names, for the centroid check
    matched: list = field(default_factory=list)

    def add_device(self, device):
        if device.name in self.devices:
            raise LayoutError(f"{self.name}: device {device.name} is defined twice")
        self.devices[device.name] = device
        return device

    def cover(self, layer, box):
        self.covers.setdefault(layer, []).append(tuple(box))

    def port_names(self):
        """The labelled ports, then the bodies, which the well or ring around the cell ties."""
        bodies = [device.b for device in self.devices.values()]
        return list(dict.fromkeys([port.name for port in self.ports] + bodies))

    def nets(self):
        """Every net that a device, an instance or a port of this cell names."""
        named = {port.name for port in self.ports}
        for device in self.devices.values():
            named.update(device.nets)
        for instance in self.instances:
            named.update(instance.nets.values())
        return named

    def wire_of(self, net, layer):
        """The widest wire of net on layer, such as a row's track."""
        found = [wire for wire in self.wires if wire.net == net and wire.layer == layer]
        if not found:
            raise LayoutError(f"{self.name}: no {layer} wire on net {net}")
        return max(found, key=lambda wire: wire.box[2] - wire.box[0])


def on_grid(value):
    return value % rules.GRID == 0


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


def check_tap(cell, tap, device_class="hv"):
    rule = lambda name: rules.value(name, device_class)  # noqa: E731
    narrowest = rule("Cnt.a") + 2 * rule("Cnt.c")
    if tap.width < narrowest or tap.length < narrowest:
        raise LayoutError(f"{cell.name}: a tap row of {tap.length} by {tap.width} nm holds no contact (Cnt.a inside Cnt.c)")
    if tap.pitch and not rule("Cnt.a") + rule("Cnt.b") <= tap.pitch <= rule("Cnt.a") + rule("LU.d"):
        raise LayoutError(f"{cell.name}: a tap pitch of {tap.pitch} nm is outside {rule('Cnt.a') + rule('Cnt.b')} nm (Cnt.b) "
                          f"to {rule('Cnt.a') + rule('LU.d')} nm (LU.d between contacts)")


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


def validate(cell):
    """Refuse a description that the tiler or the netlister would draw or write wrongly."""
    for device in cell.devices.values():
        check_device(cell, device)
    counts = dict.fromkeys(cell.devices, 0)
    for row in cell.rows:
        models = set()
        for finger in row.fingers:
            device = cell.devices.get(finger.device)
            if device is None:
                raise LayoutError(f"{cell.name}: a finger names device {finger.device}, which the cell lacks")
            if finger.gate != device.g or sorted((finger.left, finger.right)) != sorted((device.d, device.s)):
                raise LayoutError(f"{cell.name}/{device.name}: finger nets {finger.left} {finger.gate} {finger.right} "
                                  f"differ from the device's d={device.d} g={device.g} s={device.s}")
            models.add((device.model, device.w, device.l))
            counts[device.name] += 1
        if len(models) > 1:
            raise LayoutError(f"{cell.name}: one row holds fingers of different model, width or length: {sorted(models)}")
    for name, count in counts.items():
        if count == 0:
            raise LayoutError(f"{cell.name}/{name}: the device has no finger in any row")
        cell.devices[name].fingers = count
    for tap in cell.taps:
        check_tap(cell, tap)
    check_grid(cell)
    known = cell.nets()
    for wire in cell.wires:
        if wire.layer not in rules.LAYERS:
            raise LayoutError(f"{cell.name}: a wire on net {wire.net} is on {wire.layer}, which is no layer of {', '.join(rules.LAYERS)}")
        if wire.net not in known:
            raise LayoutError(f"{cell.name}: net {wire.net} of a {wire.layer} wire is named by no port or device")
    for instance in cell.instances:
        ports = set(instance.cell.port_names())
        if unknown := set(instance.nets) - ports:
            raise LayoutError(f"{cell.name}: {instance.cell.name} has no port {', '.join(sorted(unknown))}")
        if missing := ports - set(instance.nets):
            raise LayoutError(f"{cell.name}: the ports {', '.join(sorted(missing))} of {instance.cell.name} are left unconnected")
    for ring in cell.rings + cell.taps:
        if ring.net not in known:
            raise LayoutError(f"{cell.name}: net {ring.net} of a {ring.kind}+ ring or tap is named by no port or device")
