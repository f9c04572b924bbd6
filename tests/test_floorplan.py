# Floorplan estimate tests

import pytest

from pawtile import floorplan
from pawtile.area import Size
from pawtile.floorplan import FloorplanError, Group, Part

HEADER = "cell,kind,width_um,height_um,area_um2\n"


def sizes_of(rows):
    return {cell: Size("primitive", width, height, width * height) for cell, width, height in rows}


def write(tmp_path, rows):
    table = tmp_path / "area.csv"
    table.write_text(HEADER + "".join(f"{row}\n" for row in rows))
    return table


# Three made-up cells
THREE = sizes_of([("wide", 10.0, 2.0), ("tall", 4.0, 3.0), ("short", 3.0, 1.0)])
FIRST = Group("first", 50.0, (Part("wide", 1, "wide cell"),))
SECOND = Group("second", 30.0, (Part("short", 1, "short cell"), Part("tall", 2, "tall cell")))


def test_three_cells_by_hand():
    result = floorplan.estimate((FIRST, SECOND), THREE)
    first, second = result.fits
    print(f"W {result.width} um, shelves {second.shelves}, total {result.total} um2")

    # W is the wide cell's 10 um
    assert result.width == 10.0
    assert result.widest == ("first", "wide")

    # first: one shelf 2 um high, 20 um2 fitted, nothing dead
    assert first.shelves == [["wide"]]
    assert (first.height, first.drawn, first.fitted, first.dead) == (2.0, 20.0, 20.0, 0.0)

    # second: tall cells first, 4 + 4 um, and the short one does not fit beside them (11 > 10 um)
    assert second.shelves == [["tall", "tall"], ["short"]]
    assert second.height == 3.0 + 1.0
    assert second.drawn == 2 * 12.0 + 3.0
    assert second.fitted == 10.0 * 4.0
    assert second.dead == 40.0 - 27.0

    # Ring band 15 um x 10 um, total 20 + 40 + 150 um2
    assert result.ring == 150.0
    assert result.height == 2.0 + 4.0 + 15.0
    assert result.total == 210.0


@pytest.mark.parametrize("width, shelf_count, dead", [(2.0, 1, 30.0 - 26.0), (2.005, 2, 40.0 - 24.0 - 2.005)])
def test_shelf_exactly_full_and_just_past(width, shelf_count, dead):
    sizes = sizes_of([("wide", 10.0, 2.0), ("tall", 4.0, 3.0), ("short", width, 1.0)])
    fit = floorplan.estimate((FIRST, SECOND), sizes).fits[1]
    print(f"short cell {width} um wide: {fit.shelves}, dead {fit.dead} um2")
    assert len(fit.shelves) == shelf_count
    assert fit.dead == pytest.approx(dead, abs=1e-9)


@pytest.mark.parametrize("groups", [(FIRST, SECOND), (SECOND, FIRST)])
def test_widest_group_in_both_orders(groups):
    result = floorplan.estimate(groups, THREE)
    print(f"{[group.name for group in groups]}: W {result.width} um from {result.widest}")
    assert result.width == 10.0
    assert result.widest == ("first", "wide")


def test_widest_part_in_both_orders():
    sizes = sizes_of([("narrow", 2.0, 1.0), ("broad", 6.0, 1.0)])
    for parts in [(Part("narrow", 1, ""), Part("broad", 1, "")), (Part("broad", 1, ""), Part("narrow", 1, ""))]:
        result = floorplan.estimate((Group("only", 10.0, parts),), sizes)
        print(f"{[part.primitive for part in parts]}: W {result.width} um")
        assert result.width == 6.0
        assert result.widest == ("only", "broad")


# Rows of the build on commit 387580d, and the switches and pair fitted to the tail mirror by hand
BUILD_ROWS = sizes_of([("cc_pair", 26.38, 5.73), ("mirror_p", 49.14, 3.4), ("tgate", 3.3, 6.2)])


def test_build_rows_by_hand():
    groups = (Group("pair", 150.0, (Part("cc_pair", 1, ""),)), Group("tail", 210.0, (Part("mirror_p", 1, ""),)),
              Group("switches", 120.0, (Part("tgate", 6, ""),)))
    result = floorplan.estimate(groups, BUILD_ROWS)
    pair, tail, switches = result.fits
    print(f"pair {pair.fitted:.4f}, tail {tail.fitted:.4f}, switches {switches.fitted:.4f}, ring {result.ring:.4f} um2")
    assert result.width == 49.14
    assert pair.fitted == pytest.approx(281.5722) and pair.dead == pytest.approx(281.5722 - 151.1574)
    assert tail.dead == 0.0
    assert len(switches.shelves) == 1 and switches.fitted == pytest.approx(304.668)
    assert switches.dead == pytest.approx(304.668 - 6 * 20.46)
    assert result.ring == pytest.approx(737.1)
    assert result.total == pytest.approx(281.5722 + 167.076 + 304.668 + 737.1)
    assert "| pair | 1 cc_pair in 1 shelf | 151.2 | 5.730 | 281.6 | 130.4 | 150 |" in floorplan.report(result, "area.csv")


# Every primitive of the comparator's table at 1 um x 1 um, and mirror_p 10 um wide
DEFAULT_ROWS = [f"{name},primitive,1,1,1" for name in ("cc_pair", "mirror_n", "latch", "tgate", "nor2", "nand2", "inv", "delay")]
DEFAULT_ROWS += ["mirror_p,primitive,10,1,10", "latch_test,test cell,12,12,144"]


def test_comparator_table_by_hand(tmp_path, capsys):
    table = write(tmp_path, DEFAULT_ROWS)
    output = tmp_path / "report" / "floorplan.md"
    assert floorplan.main([str(table), "--output", str(output)]) == 0
    print(capsys.readouterr().out)

    # Five groups of one shelf, 40 logic instances in four shelves and the ring band, all 10 um wide
    result = floorplan.estimate(floorplan.GROUPS, floorplan.read_sizes(table))
    assert [len(fit.shelves) for fit in result.fits] == [1, 1, 1, 1, 1, 4]
    assert [sum(part.count for part in fit.group.parts) for fit in result.fits] == [1, 1, 2, 1, 6, 40]
    assert result.total == 5 * 10.0 + 40.0 + 150.0
    text = output.read_text()
    assert text.startswith("Generated by `make floorplan`")
    # 50 cells of 1 um2 and mirror_p of 10 um2 are drawn, so 90 - 60 um2 of the groups is dead
    assert "| total | | 60.0 | 24.000 | 240.0 | 30.0 | 2380 |" in text
    assert "within the limit of 3000 um2" in text


def test_missing_cell_fails(tmp_path, capsys):
    table = write(tmp_path, [row for row in DEFAULT_ROWS if not row.startswith("latch,")])
    assert floorplan.main([str(table), "--output", str(tmp_path / "floorplan.md")]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "floorplan estimate failed: latch: latch has no row in area.csv" in out
    assert not (tmp_path / "floorplan.md").exists()


@pytest.mark.parametrize("rows", [
    ["cell;kind;width_um;height_um;area_um2"],
    DEFAULT_ROWS[:-1] + ["latch_test,test cell,12,twelve,144"],
    DEFAULT_ROWS[:-1] + ["latch_test,test cell,12,nan,144"],
    DEFAULT_ROWS[:-1] + ["latch_test,test cell,12,12"],
    DEFAULT_ROWS + ["latch,primitive,1,1,1"],
    [row.replace("mirror_p,primitive,10,1,10", "mirror_p,primitive,10,1,10.007") for row in DEFAULT_ROWS],
], ids=["header", "word", "nan", "short", "twice", "area"])
def test_garbled_areas_fail(tmp_path, capsys, rows):
    table = tmp_path / "area.csv"
    table.write_text("\n".join(rows) + "\n" if rows[0].startswith("cell;") else HEADER + "\n".join(rows) + "\n")
    assert floorplan.main([str(table), "--output", str(tmp_path / "floorplan.md")]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "floorplan estimate failed: " in out


def test_area_rounding_limit():
    # 10 x 2 um may be listed up to 0.0065 um2 off
    for area, good in [(20.006, True), (20.007, False), (19.994, True), (19.993, False)]:
        sizes = {"wide": Size("primitive", 10.0, 2.0, area)}
        print(f"area {area} um2: {'passes' if good else 'fails'}")
        if good:
            floorplan.check_groups((FIRST,), sizes)
        else:
            with pytest.raises(FloorplanError, match="is listed as 10.0 x 2.0 um"):
                floorplan.check_groups((FIRST,), sizes)


def test_missing_file_fails(tmp_path, capsys):
    assert floorplan.main([str(tmp_path / "area.csv")]) == 1
    assert "floorplan estimate failed: cannot read" in capsys.readouterr().out


@pytest.mark.parametrize("groups, message", [
    ((FIRST, Group("second", 30.0, (Part("nosuch", 1, ""),))), "second: nosuch has no row in area.csv"),
    ((Group("first", 50.0, (Part("latch_test", 1, ""),)),), "latch_test is a test cell, not a primitive"),
    ((Group("first", 50.0, (Part("wide", 0, ""),)),), "0 instances of wide is not a positive count"),
    ((Group("first", 50.0, ()),), "first: the group holds no primitive"),
    ((), "the group table is empty"),
])
def test_bad_group_table_fails(groups, message):
    sizes = dict(THREE, latch_test=Size("test cell", 12.0, 12.0, 144.0))
    with pytest.raises(FloorplanError, match=message):
        floorplan.estimate(groups, sizes)
    print(f"refused: {message}")
