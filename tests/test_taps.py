# Tap row tests

import klayout.db as db
import pytest

from pawtile import primitives, rules
from pawtile.cell import LayoutError
from pawtile.tiler import layout_of

LEAST = rules.value("Cnt.a") + rules.value("Cnt.b")
MOST = rules.value("Cnt.a") + rules.value("LU.d")


def contacts(cell):
    layout, top = layout_of(cell)
    return sorted(shape.bbox().left for shape in db.Region(top.begin_shapes_rec(layout.layer(*rules.LAYERS["Cont"]))).each())


@pytest.mark.parametrize("pitch, good", [(LEAST, True), (LEAST - rules.GRID, False), (MOST, True), (MOST + rules.GRID, False)])
def test_pitch_limits(pitch, good):
    print(f"pitch {pitch} nm, expected {'accepted' if good else 'refused'}")
    if good:
        lefts = contacts(primitives.taps("tap_row", "p", "VSS", 0, 0, 20000, pitch=pitch))
        assert {right - left for left, right in zip(lefts, lefts[1:])} == {pitch}
    else:
        with pytest.raises(LayoutError, match="tap pitch"):
            primitives.taps("tap_row", "p", "VSS", 0, 0, 20000, pitch=pitch)


def test_least_pitch_is_the_default():
    lefts = contacts(primitives.taps("tap_row", "n", "VDD", 0, 0, 5000))
    assert {right - left for left, right in zip(lefts, lefts[1:])} == {LEAST}
    assert len(lefts) == (5000 - 2 * rules.value("Cnt.c") - rules.value("Cnt.a")) // LEAST + 1


def test_contacts_keep_the_activ_enclosure():
    lefts = contacts(primitives.taps("tap_row", "p", "VSS", 0, 0, 4000, pitch=1000))
    assert lefts[0] >= rules.value("Cnt.c")
    assert lefts[-1] + rules.value("Cnt.a") <= 4000 - rules.value("Cnt.c")


@pytest.mark.parametrize("length, width", [(4000, 295), (295, 300)])
def test_too_narrow_a_row_is_refused(length, width):
    with pytest.raises(LayoutError, match="holds no contact"):
        primitives.taps("tap_row", "p", "VSS", 0, 0, length, width)
