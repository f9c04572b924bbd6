# Build description tests

import json

import pytest

from pawtile import description, primitives, testcells
from pawtile.cell import Cell
from pawtile.compiler import compile_cell
from pawtile.description import DescriptionError


def test_test_cell_group_reaches_the_description():
    groups = description.describe(testcells.cc_pair_test())["matched"]
    print(json.dumps(groups))
    assert groups == [[{"device": "XPAIR/MA", "polarity": "p", "gate": "INP", "drain": "DP", "fingers": 8},
                       {"device": "XPAIR/MB", "polarity": "p", "gate": "INN", "drain": "DN", "fingers": 8}]]


def test_group_across_instances_is_kept_on_top_nets():
    top = Cell("across")
    nets = dict(d="D", g="G", s="S", b="VSS")
    left = primitives.place(top, testcells.simple_row("across_a", "sg13_hv_nmos", nets), nets={"D": "OUTA"}, name="XA")
    right = primitives.place(top, testcells.simple_row("across_b", "sg13_hv_nmos", nets), 0, 5000, nets={"D": "OUTB"}, name="XB")
    top.matched.append([f"{left.name}/M1", f"{right.name}/M1"])
    groups = description.describe(compile_cell(top))["matched"]
    print(json.dumps(groups))
    assert groups == [[{"device": "XA/M1", "polarity": "n", "gate": "G", "drain": "OUTA", "fingers": 2},
                       {"device": "XB/M1", "polarity": "n", "gate": "G", "drain": "OUTB", "fingers": 2}]]


def test_rings_are_listed_once():
    rings = description.describe(testcells.ring_test())["rings"]
    assert [ring["cell"] for ring in rings] == ["ring_test_nring", "ring_test_pring"]


def test_written_description_reads_back(tmp_path):
    path = description.write(testcells.cc_pair_test(), tmp_path)
    assert description.read(path) == description.describe(testcells.cc_pair_test())


def write_pair(folder, names=("one",)):
    for name in names:
        (folder / f"{name}.gds").write_bytes(b"")
        (folder / f"{name}.json").write_text(json.dumps({"top": name, "ports": [], "rings": [], "matched": [], "pairs": [], "map": {},
                                                         "supplies": []}))


def test_folder_entries_pair_each_gds(tmp_path):
    write_pair(tmp_path, ("one", "two"))
    assert [data["top"] for data, _ in description.folder_entries(tmp_path)] == ["one", "two"]


@pytest.mark.parametrize("removed, message", [("two.json", "two.gds in"), ("two.gds", "two.gds is missing beside its description two.json")])
def test_folder_entries_fail_on_a_lone_file(tmp_path, removed, message):
    write_pair(tmp_path, ("one", "two"))
    (tmp_path / removed).unlink()
    with pytest.raises(DescriptionError, match=message) as raised:
        description.folder_entries(tmp_path)
    print(raised.value)


@pytest.mark.parametrize("text, message", [
    ("[1, 2", "is not valid JSON"),
    ('{"top": "one", "rings": [], "matched": [[{"device": "MA", "gate": "G", "drain": "D", "fingers": 1}]]}', "at least two members"),
    ('{"top": "one", "rings": [], "matched": [[{"device": "MA", "polarity": "p", "gate": "G", "drain": "D", "fingers": 0}, {}]]}', "count of fingers"),
    ('{"top": "one", "rings": [], "matched": [[{"device": "MA", "gate": "G", "drain": "D", "fingers": 1}, {}]]}', "its polarity"),
    ('{"top": "one", "rings": [], "matched": [[{"device": "MA", "polarity": "x", "gate": "G", "drain": "D", "fingers": 1}, {}]]}', "its polarity"),
    ('{"top": "one", "rings": [], "matched": [[{"device": "MA", "gate": "G"}, {}]]}', "a device, a gate and a drain"),
])
def test_garbled_description_fails(tmp_path, text, message):
    write_pair(tmp_path)
    (tmp_path / "one.json").write_text(text)
    with pytest.raises(DescriptionError, match=message):
        description.folder_entries(tmp_path)


SYMMETRIC = {"top": "one", "ports": ["DP", "DN", "VDD"], "rings": [], "matched": [],
             "pairs": [{"first": "DP", "second": "DN", "kind": "latch_input"}], "map": {"DP": "DN", "DN": "DP"}, "supplies": ["VDD"]}


@pytest.mark.parametrize("field, value, message", [
    ("ports", None, "has no list of port names"),
    ("ports", ["DP", 3], "has no list of port names"),
    ("ports", "DP DN", "has no list of port names"),
    ("pairs", None, "has no list of pairs"),
    ("pairs", {"first": "DP"}, "has no list of pairs"),
    ("pairs", [["DP", "DN", "latch_input"]], "a pair needs a first net, a second net and a kind"),
    ("pairs", [{"first": "DP", "second": "DN"}], "a pair needs a first net, a second net and a kind"),
    ("pairs", [{"first": "DP", "second": "", "kind": "gate"}], "a pair needs a first net, a second net and a kind"),
    ("map", None, "has no net map from net names to net names"),
    ("map", [["DP", "DN"]], "has no net map from net names to net names"),
    ("map", {"DP": 1}, "has no net map from net names to net names"),
    ("map", {"DP": "DN"}, "the net map takes DP to DN but DN to DN"),
    ("map", {"DP": "DN", "DN": "VDD", "VDD": "DP"}, "the net map takes DP to DN but DN to VDD"),
    ("supplies", None, "has no list of supply nets"),
    ("supplies", "VDD", "has no list of supply nets"),
])
def test_garbled_symmetry_field_fails(tmp_path, field, value, message):
    data = dict(SYMMETRIC)
    if value is None:
        del data[field]
    else:
        data[field] = value
    path = tmp_path / "one.json"
    path.write_text(json.dumps(data))
    print(field, json.dumps(value))
    with pytest.raises(DescriptionError, match=message) as raised:
        description.read(path)
    print(raised.value)


def test_symmetry_fields_read_back(tmp_path):
    path = tmp_path / "one.json"
    path.write_text(json.dumps(SYMMETRIC))
    assert description.read(path) == SYMMETRIC
