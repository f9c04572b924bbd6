# Router tests: spacing, joins and the mirrored-pair mode

import pytest

from pawtile import primitives, rules, testcells
from pawtile.cell import Cell, LayoutError, Wire
from pawtile.router import SPACE, Router, drawn_wires
from pawtile.sizes import TRACK, TRACK_END, TRACK_PITCH

GRID = rules.GRID


def track(net, left, right, y):
    return Wire("Metal2", net, (left, y - TRACK // 2, right, y + TRACK // 2))


def cell_with(*wires):
    cell = Cell("routed")
    cell.wires.extend(wires)
    return cell


# Spacing

@pytest.mark.parametrize("layer", ["Metal2", "Metal3"])
def test_wire_at_the_space_is_added_and_one_step_closer_is_refused(layer):
    space = SPACE[layer]
    router = Router(cell_with(Wire(layer, "A", (0, 0, 1000, 300))))
    router.add(Wire(layer, "B", (1000 + space, 0, 2000 + space, 300)))
    with pytest.raises(LayoutError, match=f"within {space} nm of A"):
        router.add(Wire(layer, "C", (-1000, 300 + space - GRID, 1000, 600 + space)))


def test_wires_of_one_net_may_touch():
    router = Router(cell_with(Wire("Metal2", "A", (0, 0, 1000, 300))))
    router.add(Wire("Metal2", "A", (500, 0, 1500, 300)))


def test_other_layers_do_not_clash():
    router = Router(cell_with(Wire("Metal2", "A", (0, 0, 1000, 300))))
    router.add(Wire("Metal3", "B", (0, 0, 300, 1000)))


# Join across rows

def test_join_draws_one_vertical_with_a_via_on_each_track():
    cell = cell_with(track("N", 0, 4000, 0), track("N", 0, 4000, 2 * TRACK_PITCH), track("N", 0, 4000, 4 * TRACK_PITCH))
    x = Router(cell).join("N", prefer=2000)
    assert x == 2000
    verticals = [wire for wire in cell.wires if wire.layer == "Metal3"]
    vias = sorted(wire.box[1] + wire.box[3] for wire in cell.wires if wire.layer == "Via2")
    assert len(verticals) == 1
    assert vias == [0, 4 * TRACK_PITCH, 8 * TRACK_PITCH]


def test_join_steps_round_another_nets_vertical():
    blocker = Wire("Metal3", "X", (1850, -1000, 2150, 3000))
    cell = cell_with(track("N", 0, 4000, 0), track("N", 0, 4000, 2 * TRACK_PITCH), blocker)
    x = Router(cell).join("N", prefer=2000)
    assert abs(x - 2000) >= TRACK // 2 + SPACE["Metal3"] + TRACK // 2


def test_join_without_room_fails():
    blocker = Wire("Metal3", "X", (-1000, -1000, 5000, 3000))
    cell = cell_with(track("N", 0, 4000, 0), track("N", 0, 4000, 2 * TRACK_PITCH), blocker)
    with pytest.raises(LayoutError, match="no free place"):
        Router(cell).join("N")


# Mirrored pairs

def pair_cell(offset=0):
    """Tracks of P left of x = 0 and of N at their mirror image, N moved right by offset."""
    return cell_with(track("P", -6000, -3000, 0), track("N", 3000 + offset, 6000 + offset, 0))


def mirror_of(wires, axis=0):
    swap = {"P": "N", "N": "P"}
    return sorted((wire.layer, swap.get(wire.net, wire.net), (2 * axis - wire.box[2], wire.box[1], 2 * axis - wire.box[0], wire.box[3]))
                  for wire in wires)


def as_keys(wires):
    return sorted((wire.layer, wire.net, wire.box) for wire in wires)


def test_mirrored_route_is_a_mirror_image():
    cell = pair_cell()
    Router(cell).route_mirrored(("P", "N"), [cell.wires[0].box], 0, -3 * TRACK_PITCH, span=[-1200],
                                shield=("VSS", -7000, 7000))
    assert mirror_of(cell.wires) == as_keys(cell.wires)
    routed = [wire for wire in cell.wires if wire.net in "PN"]
    assert {wire.layer for wire in routed} == {"Metal2", "Metal3", "Via2"}
    shields = [wire for wire in cell.wires if wire.net == "VSS"]
    assert sorted((wire.box[1] + wire.box[3]) // 2 for wire in shields) == [-4 * TRACK_PITCH, -2 * TRACK_PITCH]


def test_image_off_the_other_track_fails():
    cell = pair_cell(offset=3100)
    with pytest.raises(LayoutError, match="lies on no track of N"):
        Router(cell).route_mirrored(("P", "N"), [cell.wires[0].box], 0, -3 * TRACK_PITCH)


# The channel may end half a Metal2 space short of the axis, so that it and its image lie a space apart
CLOSEST = -(TRACK_END + SPACE["Metal2"] // 2)


def test_route_that_ends_a_space_from_its_image_passes():
    cell = pair_cell()
    Router(cell).route_mirrored(("P", "N"), [cell.wires[0].box], 0, -3 * TRACK_PITCH, span=[CLOSEST])
    channels = sorted(wire.box for wire in cell.wires if wire.layer == "Metal2" and wire.box[1] < -TRACK_PITCH)
    assert channels[1][0] - channels[0][2] == SPACE["Metal2"]


@pytest.mark.parametrize("span", [[CLOSEST + GRID], [200]])
def test_route_that_reaches_the_axis_fails(span):
    cell = pair_cell()
    with pytest.raises(LayoutError, match="reaches the axis"):
        Router(cell).route_mirrored(("P", "N"), [cell.wires[0].box], 0, -3 * TRACK_PITCH, span=span)


@pytest.mark.parametrize("left, right", [(-7000, 7000 + GRID), (-7000 - GRID, 7000)])
def test_shield_off_the_axis_fails(left, right):
    cell = pair_cell()
    with pytest.raises(LayoutError, match="not symmetric"):
        Router(cell).route_mirrored(("P", "N"), [cell.wires[0].box], 0, -3 * TRACK_PITCH, shield=("VSS", left, right))
    assert len(cell.wires) == 2, "a refused route draws nothing"


def test_mirrored_stretch_is_drawn_on_both_sides():
    """A pin whose track is blocked over its whole length stretches past its end, and its image stretches the same way."""
    blocker = [Wire("Metal3", "X", (-6000, -4000, -3000 + TRACK_END, 1000)),
               Wire("Metal3", "X", (3000 - TRACK_END, -4000, 6000, 1000))]
    cell = cell_with(*pair_cell().wires, *blocker)
    Router(cell).route_mirrored(("P", "N"), [cell.wires[0].box], 0, -3 * TRACK_PITCH)
    assert mirror_of(cell.wires) == as_keys(cell.wires)
    stretched = [wire for wire in cell.wires if wire.layer == "Metal2" and wire.net == "P" and wire.box[0] < -6000]
    assert stretched


# The comparator's switches

NEIGHBOURHOOD = 2 * TRACK_PITCH


def test_tgate_test_gp_and_gn_are_mirror_images_with_mirrored_neighbours():
    cell = testcells.tgate_test()
    wires = drawn_wires(cell)
    gp = [wire for wire in wires if wire.net == "GP"]
    gn = [wire for wire in wires if wire.net == "GN"]
    assert gp and gn
    swap = {"GP": "GN", "GN": "GP", "INP": "INN", "INN": "INP"}

    def image(wire):
        return (wire.layer, swap.get(wire.net, wire.net), (-wire.box[2], wire.box[1], -wire.box[0], wire.box[3]))

    assert sorted(map(image, gp)) == as_keys(gn)

    # Every wire on another net near GP, on the same layer, has its image near GN, and the other way round
    def near(net_wires, layer_wires):
        found = set()
        for wire in net_wires:
            for other in layer_wires:
                if other.layer == wire.layer and other.net != wire.net and all(
                        (a - NEIGHBOURHOOD < b) for a, b in ((wire.box[0], other.box[2]), (other.box[0], wire.box[2]),
                                                              (wire.box[1], other.box[3]), (other.box[1], wire.box[3]))):
                    found.add((other.layer, other.net, other.box))
        return found

    around_gp = near(gp, wires)
    around_gn = near(gn, wires)
    assert around_gp and around_gn

    # Compare the neighbours by the strip of each wire that lies within the neighbourhood of the pair
    def clipped(found, net_wires):
        box = (min(w.box[0] for w in net_wires) - NEIGHBOURHOOD, min(w.box[1] for w in net_wires) - NEIGHBOURHOOD,
               max(w.box[2] for w in net_wires) + NEIGHBOURHOOD, max(w.box[3] for w in net_wires) + NEIGHBOURHOOD)
        return sorted((layer, net, (max(b[0], box[0]), max(b[1], box[1]), min(b[2], box[2]), min(b[3], box[3])))
                      for layer, net, b in found)

    gp_side = [image(Wire(layer, net, box)) for layer, net, box in clipped(around_gp, gp)]
    assert sorted(gp_side) == clipped(around_gn, gn)


# Mirrored joins

def two_row_pair():
    """Tracks of P and N in two rows, as a latch's pair has them, spanning the same width about x = 0."""
    return cell_with(track("P", -3000, 3000, 0), track("N", -3000, 3000, TRACK_PITCH),
                     track("P", -3000, 3000, 4 * TRACK_PITCH), track("N", -3000, 3000, 5 * TRACK_PITCH))


def verticals(cell, net):
    return [wire.box for wire in cell.wires if wire.layer == "Metal3" and wire.net == net]


def test_join_mirrored_places_the_verticals_as_images():
    cell = two_row_pair()
    x = Router(cell).join_mirrored("P", "N")
    (p,), (n,) = verticals(cell, "P"), verticals(cell, "N")
    assert x < 0 and (p[0] + p[2]) // 2 == x and (n[0] + n[2]) // 2 == -x
    assert n[0] - p[2] >= SPACE["Metal3"]


def test_join_mirrored_beyond_stretches_the_tracks_outward():
    cell = two_row_pair()
    x = Router(cell).join_mirrored("P", "N", beyond=-4000)
    assert x <= -4000
    assert min(wire.box[0] for wire in cell.wires if wire.net == "P" and wire.layer == "Metal2") <= x - TRACK_END
    assert max(wire.box[2] for wire in cell.wires if wire.net == "N" and wire.layer == "Metal2") >= -x + TRACK_END


def test_join_mirrored_of_one_net_draws_two_verticals():
    cell = two_row_pair()
    x = Router(cell).join_mirrored("P", "P")
    assert sorted((box[0] + box[2]) // 2 for box in verticals(cell, "P")) == [x, -x]


def test_join_mirrored_steps_round_a_blocker_on_one_side():
    """A blocker on the right only moves both verticals, so the pair stays mirrored."""
    blocker = Wire("Metal3", "X", (0, -1000, 1500, 4000))
    cell = cell_with(*two_row_pair().wires, blocker)
    x = Router(cell).join_mirrored("P", "N")
    assert -x - TRACK // 2 >= 1500 + SPACE["Metal3"]
    assert [(box[0] + box[2]) // 2 for box in verticals(cell, "N")] == [-x]


def test_join_mirrored_needs_two_tracks_each():
    with pytest.raises(LayoutError, match="two tracks each"):
        Router(cell_with(track("P", -3000, 3000, 0), track("N", -3000, 3000, TRACK_PITCH),
                         track("N", -3000, 3000, 4 * TRACK_PITCH))).join_mirrored("P", "N")


def test_latch_pairs_are_joined_at_mirrored_places():
    cell = primitives.latch()

    # Leave out the crossovers' climbs, which span one pitch
    def joins(net):
        return [box for box in verticals(cell, net) if box[3] - box[1] > TRACK_PITCH + 2 * TRACK_END]

    for first, second in (("DIP", "DIN"), ("LP", "LN"), ("CK", "CK"), ("VSS", "VSS")):
        left = sorted((box[0] + box[2]) // 2 for box in joins(first))
        right = sorted((box[0] + box[2]) // 2 for box in joins(second))
        assert sorted(-x for x in left if x < 0) == [x for x in right if x > 0], (first, second)
