# t_p against the tail's swing

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import delay_bias  # noqa: E402
from comparator_deck import BenchError  # noqa: E402

# Schematic delay of one starved stage at 2.5 uA and tt, from make delay-bench on commit 93ba674 (README, Delay)
STAGE_NS = 7.233
BIAS_UA = 2.5
# The comparator's delay runs at IBIAS: its copy is 4 um wide, as the tail mirror's diode is
DELAY_UA = BIAS_UA * 4 / 4


@pytest.mark.parametrize("values, expected", [([15.0, 15.3, 15.1], 0.3), ([15.3, 15.0, 15.1], 0.3), ([15.1, 15.1], 0.0)])
def test_spread_takes_largest_and_least(values, expected):
    assert delay_bias.spread(values) == pytest.approx(expected)


def test_spread_of_nothing_fails():
    with pytest.raises(BenchError, match="no t_p"):
        delay_bias.spread([])


def test_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(delay_bias, "run", lambda *arguments, **keywords: ({"tp_ns": 16.0}, ""))
    with pytest.raises(BenchError, match="printed no tail_move_mv, ibias_move_mv"):
        delay_bias.measure(delay_bias.REFERENCE, tmp_path, "tt", 0, "1 mV")


def test_tp_against_three_stages_by_hand(tmp_path):
    assert shutil.which("ngspice"), "the t_p test needs ngspice on PATH"
    assert os.environ.get("PDK_ROOT"), "the t_p test needs PDK_ROOT, with the IHP SG13G2 kit in it"

    # Three stages, each faster by the current ratio; the three inverters after them add under 0.5 ns
    expected = 3 * STAGE_NS * BIAS_UA / DELAY_UA
    values = delay_bias.measure(delay_bias.REFERENCE, tmp_path, "tt", 0, "1 mV")
    print(f"t_p {values['tp_ns']:.2f} ns against {expected:.2f} ns by hand", flush=True)
    assert values["tp_ns"] == pytest.approx(expected, rel=0.15)
