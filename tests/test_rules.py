# Rules module and drawn finger tests

import math

import klayout.db as db
import pytest

from pawtile import rules, sizes, testcells
from pawtile.tiler import write_gds

# Values as printed in "SG13G2 Layout Rules" Rev. 0.4, for thick-oxide devices: (section, value, unit)
DOCUMENT = {
    "NW.a": ("5.1", 0.62, "um"),
    "NW.b": ("5.1", 0.62, "um"),
    "NW.c1": ("5.1", 0.62, "um"),
    "NW.d1": ("5.1", 0.62, "um"),
    "NW.e1": ("5.1", 0.62, "um"),
    "NW.f1": ("5.1", 0.62, "um"),
    "Act.a": ("5.5", 0.15, "um"),
    "Act.b": ("5.5", 0.21, "um"),
    "Act.c": ("5.5", 0.23, "um"),
    "TGO.a": ("5.7", 0.27, "um"),
    "TGO.c": ("5.7", 0.34, "um"),
    "TGO.e": ("5.7", 0.86, "um"),
    "TGO.f": ("5.7", 0.86, "um"),
    "Gat.a3": ("5.8", 0.45, "um"),
    "Gat.a4": ("5.8", 0.40, "um"),
    "Gat.b": ("5.8", 0.18, "um"),
    "Gat.b1": ("5.8", 0.25, "um"),
    "Gat.c": ("5.8", 0.18, "um"),
    "Gat.d": ("5.8", 0.07, "um"),
    "pSD.a": ("5.10", 0.31, "um"),
    "pSD.b": ("5.10", 0.31, "um"),
    "pSD.c": ("5.10", 0.18, "um"),
    "pSD.c1": ("5.10", 0.03, "um"),
    "pSD.d": ("5.10", 0.18, "um"),
    "pSD.d1": ("5.10", 0.03, "um"),
    "pSD.i1": ("5.10", 0.40, "um"),
    "pSD.j1": ("5.10", 0.40, "um"),
    "Cnt.a": ("5.14", 0.16, "um"),
    "Cnt.b": ("5.14", 0.18, "um"),
    "Cnt.c": ("5.14", 0.07, "um"),
    "Cnt.d": ("5.14", 0.07, "um"),
    "Cnt.e": ("5.14", 0.14, "um"),
    "Cnt.f": ("5.14", 0.11, "um"),
    "M1.a": ("5.16", 0.16, "um"),
    "M1.b": ("5.16", 0.18, "um"),
    "M1.c1": ("5.16", 0.05, "um"),
    "M1.d": ("5.16", 0.09, "um2"),
    "M1.e": ("5.16", 0.22, "um"),
    "M1.f": ("5.16", 0.60, "um"),
    "Mn.a": ("5.17", 0.20, "um"),
    "Mn.b": ("5.17", 0.21, "um"),
    "Mn.c": ("5.17", 0.005, "um"),
    "Mn.c1": ("5.17", 0.05, "um"),
    "Mn.d": ("5.17", 0.144, "um2"),
    "Mn.e": ("5.17", 0.24, "um"),
    "Mn.f": ("5.17", 0.60, "um"),
    "V1.a": ("5.19", 0.19, "um"),
    "V1.b": ("5.19", 0.22, "um"),
    "V1.c": ("5.19", 0.01, "um"),
    "V1.c1": ("5.19", 0.05, "um"),
    "Vn.a": ("5.20", 0.19, "um"),
    "Vn.b": ("5.20", 0.22, "um"),
    "Vn.c": ("5.20", 0.005, "um"),
    "Vn.c1": ("5.20", 0.05, "um"),
    "TM2.b": ("5.25", 2.0, "um"),
    "TM2.bR": ("5.25", 5.0, "um"),
    "LU.a": ("7.2.2", 20.0, "um"),
    "LU.b": ("7.2.2", 20.0, "um"),
    "LU.d": ("7.2.2", 6.0, "um"),
}


def document_nm(name):
    _, value, unit = DOCUMENT[name]
    return round(value * (1e6 if unit == "um2" else 1e3))


# Read the rules module

def test_every_rule_named_positive_on_grid():
    table = rules.rules("hv")
    assert table
    for key, rule in table.items():
        assert rule.name == key and rule.name.strip()
        assert rule.text.strip()
        assert isinstance(rule.value, int) and rule.value > 0, rule
        if "um2" not in rule.text:
            assert rule.value % rules.GRID == 0, rule


def test_unknown_class():
    with pytest.raises(KeyError, match="nokit"):
        rules.rules("nokit")
    with pytest.raises(KeyError):
        rules.value("Cnt.a", "nokit")


def test_models():
    assert set(rules.MODELS) == {"sg13_hv_nmos", "sg13_hv_pmos"}
    with pytest.raises(KeyError):
        rules.min_length("nokit_nmos")


@pytest.mark.parametrize("name", sorted(rules.rules("hv")))
def test_rule_matches_document(name):
    assert name in DOCUMENT, f"{name} is missing from the document table"
    assert rules.rules("hv")[name].value == document_nm(name)
    assert ("um2" in rules.rules("hv")[name].text) == (DOCUMENT[name][2] == "um2")


# Measure the drawn finger from the GDS

@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    target = tmp_path_factory.mktemp("gds") / "cc_pair_test.gds"
    write_gds(testcells.cc_pair_test(), target)
    layout = db.Layout()
    layout.read(str(target))
    cell = layout.cell("cc_pair")
    assert cell is not None, "cc_pair is missing from the GDS"
    shapes = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal2", "pSD", "NWell", "ThickGateOx"):
        index = layout.find_layer(*rules.LAYERS[name])
        assert index is not None, f"{name} is missing from the GDS"
        # Copy the shapes, because a region that only iterates them goes empty once the layout is freed.
        shapes[name] = db.Region()
        shapes[name].insert(cell.begin_shapes_rec(index))
        assert not shapes[name].is_empty(), f"cc_pair draws no {name}"
    print(f"read {target.name}: {', '.join(f'{name} {region.count()}' for name, region in shapes.items())}")
    return shapes


def boxes(region, merged=False):
    return [polygon.bbox() for polygon in (region.each_merged() if merged else region.each())]


def inside(inner, outer):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def margin(inner, outer):
    return min(inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)


def gap(a, b):
    dx = max(0, b.left - a.right, a.left - b.right)
    dy = max(0, b.bottom - a.top, a.bottom - b.top)
    return math.hypot(dx, dy)


def single_box(region, name):
    merged = boxes(region, merged=True)
    assert len(merged) == 1 and list(region.each_merged())[0].is_box(), f"{name} is not one box"
    return merged[0]


def measure(shapes):
    activ = boxes(shapes["Activ"], merged=True)
    poly = boxes(shapes["GatPoly"])
    contacts = boxes(shapes["Cont"])
    gates = boxes(shapes["Activ"] & shapes["GatPoly"])
    on_activ = [box for box in contacts if any(inside(box, piece) for piece in activ)]
    on_poly = [box for box in contacts if box not in on_activ]
    assert all(any(inside(box, strip) for strip in poly) for box in on_poly), "a contact lies on neither Activ nor GatPoly"
    assert len(on_poly) == len(gates) > 0

    # Measure Activ enclosure at the row ends
    ends = []
    for piece in activ:
        held = [box for box in on_activ if inside(box, piece)]
        ends.append(min(box.left for box in held) - piece.left)
        ends.append(piece.right - max(box.right for box in held))

    tgo, well, implant = (single_box(shapes[name], name) for name in ("ThickGateOx", "NWell", "pSD"))
    return {
        "Cnt.a": {size for box in contacts for size in (box.width(), box.height())},
        "Cnt.b": min(gap(a, b) for index, a in enumerate(contacts) for b in contacts[index + 1:]),
        "Cnt.c": min(ends),
        "Cnt.f": min(gap(box, strip) for box in on_activ for strip in poly),
        "Gat.c": min(min(piece.bottom - strip.bottom, strip.top - piece.top)
                     for strip in poly for piece in activ if strip.overlaps(piece)),
        "Cnt.e": min(gap(box, piece) for box in on_poly for piece in activ),
        "TGO.c": min(margin(gate, tgo) for gate in gates),
        "NW.c1": min(margin(piece, well) for piece in activ),
        "pSD.c": min(margin(piece, implant) for piece in activ),
        "pSD.i1": min(margin(gate, implant) for gate in gates),
        "Mn.d": min(polygon.area() for polygon in shapes["Metal2"].each_merged()),
    }


@pytest.fixture(scope="module")
def measured(pair):
    values = measure(pair)
    print("measured: " + ", ".join(f"{name} {value}" for name, value in values.items()))
    return values


def test_contact_size(measured):
    assert measured["Cnt.a"] == {rules.value("Cnt.a")} == {document_nm("Cnt.a")}


# The compiler draws these at the minimum, so the drawing must equal the document value too.
@pytest.mark.parametrize("name", ["Cnt.b", "Cnt.c", "Cnt.f", "Gat.c", "Cnt.e", "TGO.c", "NW.c1", "pSD.c", "pSD.i1"])
def test_drawn_at_minimum(measured, name):
    assert measured[name] >= rules.value(name)
    assert measured[name] == document_nm(name)


def test_track_area(measured):
    assert rules.value("Mn.d") == document_nm("Mn.d")
    assert measured["Mn.d"] >= rules.value("Mn.d")


# Check the routing sizes

@pytest.mark.parametrize("name", sorted(sizes.FLOORS))
def test_chosen_size_meets_its_floor(name):
    value, floor = getattr(sizes, name), sizes.FLOORS[name]
    print(f"{name} = {value} nm, floor {floor} nm")
    assert value >= floor
    assert value % rules.GRID == 0


def test_derived_sizes():
    assert sizes.STRAP == document_nm("V1.a") + 2 * document_nm("V1.c") == 210
    assert sizes.TAP_WIDTH == rules.min_finger_width("sg13_hv_nmos") == 300
