# Switch-order stimulus tests

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "benches" / "switch_order_stimulus.spice"
VDD = 3.3

sys.path.insert(0, str(ROOT / "benches"))
import switch_order_stimulus as stimulus  # noqa: E402
from switch_order_stimulus import (ARCS, CYCLES, EDGE_NS, INPUTS, LANES, PARTS, PERIOD_NS, SLOTS_NS,  # noqa: E402
                                   STATES)

EVENTS = CYCLES * len(LANES)
RUN_NS = (CYCLES + 1) * PERIOD_NS


def part_states(part):
    return stimulus.walk()[(part - 1) * EVENTS:part * EVENTS + 1]


def high(level):
    return {"0": 0, "{vdd}": 1}[level]


def python_of(expression):
    """A ternary chain a ? b : c ? d : e, nested on the right only, as a Python expression."""
    if " ? " not in expression:
        return expression
    condition, rest = expression.split(" ? ", 1)
    chosen, other = rest.split(" : ", 1)
    return f"({chosen} if {condition} else {python_of(other)})"


def blocks(text):
    """The PWL points of EQ and RM by part, each point as (ns, 0 or 1)."""
    found = {}
    for part, body in re.findall(r"^\.(?:else)?if \(part == (\d+)\)\n(.*?)(?=^\.(?:elseif|endif))", text,
                                 re.MULTILINE | re.DOTALL):
        sources = re.findall(r"^V(eq|rm) \w+ 0 PWL\(\n((?:\+ .*\n)+)", body, re.MULTILINE)
        found[int(part)] = {name: [(float(time), high(level)) for time, level in re.findall(r"(\S+)n (0|\{vdd\})", points)]
                            for name, points in sources}
    return found


def level_at(points, time_ns):
    return [level for when, level in points if when <= time_ns][-1]


# Keep the committed deck fresh

def test_committed_deck_matches_the_script(capsys):
    assert stimulus.OUTPUT == COMMITTED
    assert stimulus.main(["--check"]) == 0
    assert "is up to date" in capsys.readouterr().out


@pytest.mark.parametrize("change", [
    lambda text: text.replace("284.1n", "284.2n", 1),
    lambda text: text.replace(".elseif (part == 6)", ".elseif (part == 7)"),
    lambda text: text + "* stray line\n",
    lambda text: text.rstrip("\n"),
], ids=["moved edge", "renumbered part", "extra line", "no final newline"])
def test_check_fails_on_a_modified_copy(capsys, tmp_path, monkeypatch, change):
    copy = tmp_path / COMMITTED.name
    modified = change(COMMITTED.read_text())
    assert modified != COMMITTED.read_text()
    copy.write_text(modified)
    monkeypatch.setattr(stimulus, "OUTPUT", copy)
    assert stimulus.main(["--check"]) == 1
    assert "differs from what switch_order_stimulus.py writes" in capsys.readouterr().out
    assert copy.read_text() == modified


def test_check_fails_without_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(stimulus, "OUTPUT", tmp_path / COMMITTED.name)
    assert stimulus.main(["--check"]) == 1
    assert not (tmp_path / COMMITTED.name).exists()


def test_writing_makes_the_check_pass(tmp_path, monkeypatch):
    copy = tmp_path / COMMITTED.name
    copy.write_text("stale\n")
    monkeypatch.setattr(stimulus, "OUTPUT", copy)
    assert stimulus.main([]) == 0
    assert copy.read_text() == stimulus.text() == COMMITTED.read_text()
    assert stimulus.main(["--check"]) == 0


# Walk every change in every lane

def test_walk_length():
    assert len(ARCS) == 12
    assert len(stimulus.walk()) == len(ARCS) * len(LANES) + 1 == 49
    assert PARTS * EVENTS == len(ARCS) * len(LANES)


@pytest.mark.parametrize("lane", range(len(LANES)), ids=LANES)
def test_walk_meets_every_change_once_per_lane(lane):
    states = stimulus.walk()
    arcs = [(states[index], states[index + 1]) for index in range(len(states) - 1) if index % len(LANES) == lane]
    assert len(arcs) == len(ARCS)
    assert set(arcs) == {(a, b) for a in range(len(STATES)) for b in range(len(STATES)) if a != b}


def test_walk_starts_idle_and_is_repeatable():
    assert stimulus.walk()[0] == 0
    assert stimulus.walk() == stimulus.walk()


# Place each change at its slot

def test_levels_hand_worked():
    # Walk 00, 11, 10, 01, 00, 10: the fifth event opens the second cycle, at CLK rising again
    states = [0, 3, 1, 2, 0, 1]
    eq = [(0, "0"), (100, "0"), (100.1, "{vdd}"), (150, "{vdd}"), (150.1, "0"), (200, "0"), (200.1, "{vdd}")]
    rm = [(0, "0"), (100, "0"), (100.1, "{vdd}"), (134, "{vdd}"), (134.1, "0"), (150, "0"), (150.1, "{vdd}"),
          (184, "{vdd}"), (184.1, "0")]
    assert stimulus.levels(states, 0) == [(pytest.approx(time), level) for time, level in eq]
    assert stimulus.levels(states, 1) == [(pytest.approx(time), level) for time, level in rm]


def test_levels_start_at_the_first_state():
    assert stimulus.levels([1, 0], 0) == [(0, "{vdd}"), (100, "{vdd}"), (pytest.approx(100.1), "0")]
    assert stimulus.levels([1, 0], 1) == [(0, "0")]
    assert stimulus.levels([3, 2], 1) == [(0, "{vdd}")]


@pytest.mark.parametrize("bit", [0, 1], ids=["EQ", "RM"])
@pytest.mark.parametrize("part", range(1, PARTS + 1))
def test_levels_follow_the_states(part, bit):
    states = part_states(part)
    points = stimulus.levels(states, bit)
    assert points[0] == (0, "{vdd}" if STATES[states[0]][bit] else "0")

    # Pair each change of the bit with its two points
    changes = [event for event in range(EVENTS) if STATES[states[event]][bit] != STATES[states[event + 1]][bit]]
    edges = points[1:]
    assert len(edges) == 2 * len(changes)
    for event, start, end in zip(changes, edges[::2], edges[1::2]):
        cycle, lane = divmod(event, len(LANES))
        assert start[0] == pytest.approx((cycle + 1) * PERIOD_NS + SLOTS_NS[lane])
        assert end[0] - start[0] == pytest.approx(EDGE_NS)
        assert high(start[1]) == STATES[states[event]][bit]
        assert high(end[1]) == STATES[states[event + 1]][bit]


def test_pwl_times_rise_within_the_run():
    for part in range(1, PARTS + 1):
        for bit in (0, 1):
            times = [time for time, _ in stimulus.levels(part_states(part), bit)]
            assert all(later > earlier for earlier, later in zip(times, times[1:]))
            assert times[-1] < RUN_NS


def test_deck_meets_every_change_once_per_lane():
    # Read the states back from the deck's PWL points rather than from walk()
    parts = blocks(stimulus.text())
    assert sorted(parts) == list(range(1, PARTS + 1))
    met = {lane: [] for lane in range(len(LANES))}
    for part, sources in parts.items():
        for event in range(EVENTS):
            cycle, lane = divmod(event, len(LANES))
            start = (cycle + 1) * PERIOD_NS + SLOTS_NS[lane]
            before = (level_at(sources["eq"], start), level_at(sources["rm"], start))
            after = (level_at(sources["eq"], start + EDGE_NS), level_at(sources["rm"], start + EDGE_NS))
            met[lane].append((STATES.index(before), STATES.index(after)))
    for arcs in met.values():
        assert sorted(arcs) == sorted(ARCS)


def test_deck_structure():
    lines = stimulus.text().splitlines()
    conditions = [line for line in lines if line.startswith(".")]
    assert conditions == [".if (part == 1)"] + [f".elseif (part == {part})" for part in range(2, PARTS + 1)] + [".endif"]
    assert f"Each run lasts {RUN_NS} ns" in stimulus.text()
    assert "Vclk CLK 0 PULSE(0 {vdd} 100n 0.1n 0.1n 49.9n 100n)" in lines


# Pick the inputs by part

@pytest.mark.parametrize("side, source", [(0, "Vinp INP 0 "), (1, "Vinn INN 0 ")], ids=["INP", "INN"])
@pytest.mark.parametrize("part", range(1, PARTS + 1))
def test_select_picks_the_inputs_of_the_part(part, side, source):
    expression = stimulus.select(side)
    assert expression.startswith("{") and expression.endswith("}")
    assert source + expression in stimulus.text().splitlines()
    picked = eval(python_of(expression[1:-1]), {"part": part, "vdd": VDD})
    assert picked == pytest.approx(eval(INPUTS[(part - 1) // 2][side], {"vdd": VDD}))


def test_select_text():
    assert stimulus.select(0) == "{part <= 2 ? 0 : part <= 4 ? vdd/2 : vdd}"
    assert stimulus.select(1) == "{part <= 2 ? vdd : part <= 4 ? 0 : vdd/2}"


def test_each_gate_sees_every_level():
    for side in (0, 1):
        assert {eval(INPUTS[index][side], {"vdd": VDD}) for index in range(len(INPUTS))} == {0, VDD / 2, VDD}


# Keep the deck and its sign-off row in step with the stimulus

def test_deck_and_row_match_the_stimulus():
    deck = (ROOT / "benches" / "switch_order.sp").read_text()
    stops = re.findall(r"(?m)^tran \S+ (\d+)n$", deck)
    assert stops == [str((CYCLES + 1) * PERIOD_NS)]

    # The bench and row entries, read as text so that Python 3.10 serves
    config = (ROOT / "signoff" / "comparator.toml").read_text()
    assert re.findall(r'(?m)^post = "python3 benches/switch_order.py --decisions (\d+)"$', config) == [str(CYCLES)]
    row = config[config.index('name = "switch_order"\nabout'):]
    parts = re.search(r"(?m)^at = \{part = \[([\d, ]+)\]\}$", row)
    assert parts and [int(part) for part in parts[1].split(",")] == list(range(1, PARTS + 1))
