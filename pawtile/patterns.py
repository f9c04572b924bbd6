# Placement patterns

from .cell import Finger, LayoutError

DUMMY = "D"


def _equal_units(name, units_a, units_b, step):
    if units_a != units_b:
        raise LayoutError(f"{name} needs equal units of A and B, got {units_a} and {units_b}")
    if units_a < step or units_a % step:
        raise LayoutError(f"{name} needs a multiple of {step} units of each device, got {units_a}")


def abba(units_a, units_b, a="A", b="B"):
    """ABBA for two units each, ABBAABBA for four, and so on."""
    _equal_units("ABBA", units_a, units_b, 2)
    return [a, b, b, a] * (units_a // 2)


def swapped(units_a, units_b, a="A", b="B"):
    """ABBABAAB for four units each, ABBAABBABAABBAAB for eight, and so on.

    Its reflection about the middle swaps A and B, and both devices keep one centroid. The first half is
    ABBA and its repeats, and the second is the first reversed with A and B exchanged, so each device
    needs a multiple of 4 units.
    """
    _equal_units("ABBABAAB", units_a, units_b, 4)
    half = abba(units_a // 2, units_b // 2, a, b)
    return half + [b if label == a else a for label in reversed(half)]


def swaps(sequence, a="A", b="B"):
    """Whether reflecting sequence about its middle exchanges a and b and leaves every other label in place."""
    image = {a: b, b: a}
    return list(reversed(sequence)) == [image.get(label, label) for label in sequence]


def aabb(units_a, units_b, a="A", b="B"):
    """Side by side, for comparison only: it has no common centroid."""
    _equal_units("AABB", units_a, units_b, 1)
    return [a] * units_a + [b] * units_b


def interleave(units_a, units_b, a="A", b="B"):
    _equal_units("ABAB", units_a, units_b, 1)
    return [a, b] * units_a


def with_dummies(sequence, count=1, dummy=DUMMY):
    if count < 0:
        raise LayoutError(f"a dummy count of {count} is negative")
    return [dummy] * count + list(sequence) + [dummy] * count


def unit_fingers(sequence, devices, fingers_per_unit=2, dummy_device=None):
    """Fingers for a sequence of unit labels.

    devices maps a label to its Device. A unit's fingers alternate, so that each unit starts and ends
    on the source and the drain lies between its fingers. A dummy label makes one finger of a new
    device from dummy_device(index), whose diffusions are the source of its neighbour.
    """
    if fingers_per_unit < 2 or fingers_per_unit % 2:
        raise LayoutError(f"a unit needs an even number of fingers around its drains, got {fingers_per_unit}")
    fingers, dummies = [], []
    for label in sequence:
        if label == DUMMY:
            if dummy_device is None:
                raise LayoutError("the sequence holds a dummy, but no dummy device was given")
            device = dummy_device(len(dummies))
            dummies.append(device)
            fingers.append(Finger(device.name, device.g, device.s, device.d))
            continue
        if label not in devices:
            raise LayoutError(f"the sequence names unit {label!r}, which has no device")
        device = devices[label]
        for index in range(fingers_per_unit):
            ends = (device.s, device.d) if index % 2 == 0 else (device.d, device.s)
            fingers.append(Finger(device.name, device.g, *ends))
    return fingers, dummies


def centred(units_a, units_b, a="A", b="B"):
    """A sequence that is its own mirror image, so that both devices share a centroid: ABBA for two
    units each, BBBBABBBB for one unit of A and eight of B.

    A device with an odd count takes the middle, so at most one count may be odd.
    """
    if units_a < 1 or units_b < 1:
        raise LayoutError(f"a centred sequence needs at least one unit of each device, got {units_a} and {units_b}")
    if units_a % 2 and units_b % 2:
        raise LayoutError(f"{units_a} and {units_b} units are both odd, so no sequence is its own mirror image")
    half_a, half = units_a // 2, (units_a + units_b) // 2
    # Spread A's units evenly over the half, starting at its outer end
    places = {index * half // half_a for index in range(half_a)} if half_a else set()
    left = [a if index in places else b for index in range(half)]
    middle = [a] if units_a % 2 else [b] if units_b % 2 else []
    return left + middle + left[::-1]
