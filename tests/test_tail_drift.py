"""The tail's settling in the model's cold start, and the bank ratio written to RAIL_STEP."""

import copy
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import plant, runs  # noqa: E402
from model.params import ParameterError, Parameters  # noqa: E402
from thiloq import char_tail  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"

TABLE_LOG = """\
table columns are the time after the release in us then the tail in mA and its error in per cent
table 0 8.43514 0.153153
table 0.25 8.42726 0.0595346
table 11.2 8.4245 0.0267595
tail_settled_ma = 8.42225
"""


def corner(tail=None, push=None):
    data = json.loads(CASE.read_text())
    if tail is not None:
        data["tail"] = tail
    if push is not None:
        data["dco"]["tail_push_hz_per_a"] = push
    return Parameters(data, "case")


TAIL = {"after_release_s": [0.0, 1e-6, 2e-6], "current_a": [8.1e-3, 8.05e-3, 8.0e-3], "settled_a": 8.0e-3,
        "fast_cycles": 127}


def test_table_read_from_the_log():
    times, currents = char_tail.parse_table(TABLE_LOG)
    assert times == pytest.approx([0.0, 0.25e-6, 11.2e-6])
    assert currents == pytest.approx([8.43514e-3, 8.42726e-3, 8.4245e-3])


@pytest.mark.parametrize("log", [
    "",
    "table 0 8.4 0.1\n",
    "table 0 8.4 0.1\ntable 0.25 x 0.1\n",
    "table 0 8.4 0.1\ntable 0 8.3 0.1\n",
    "table 0.5 8.4 0.1\ntable 1 8.3 0.1\n",
    "table 0 8.4 0.1\ntable 1 -8.3 0.1\n",
])
def test_garbled_table_fails(log):
    with pytest.raises(char_tail.TailError):
        char_tail.parse_table(log)


def test_drift_follows_the_tail_through_the_pushing():
    # 100 uA above the settled tail at the release at 5 MHz/mA is 0.5 MHz, halved
    # 1 us later and gone after 2 us; a negative pushing turns the sign
    drift = runs.tail_drift(corner(TAIL, push=5e9))
    assert drift(0.0) == pytest.approx(0.5e6)
    assert drift(1e-6) == pytest.approx(0.25e6)
    assert drift(0.5e-6) == pytest.approx(0.375e6)
    assert drift(5e-6) == pytest.approx(0.0)
    assert runs.tail_drift(corner(TAIL, push=-5e9))(0.0) == pytest.approx(-0.5e6)


@pytest.mark.parametrize("change", [
    {"after_release_s": [0.0, 1e-6]},
    {"after_release_s": [1e-9, 1e-6, 2e-6]},
    {"after_release_s": [0.0, 2e-6, 1e-6]},
    {"current_a": [8.1e-3, 0.0, 8.0e-3]},
    {"settled_a": "8 mA"},
])
def test_garbled_tail_part_fails(change):
    tail = copy.deepcopy(TAIL)
    tail.update(change)
    with pytest.raises(ParameterError):
        corner(tail).tail


class Stub:
    tail_fast = 1


def test_plant_holds_the_drift_until_tail_fast_falls():
    loop = plant.Plant.__new__(plant.Plant)
    loop.controller = Stub()
    loop.tail_fall = None
    loop.tail_drift_hz = lambda after: 1e6 - after * 1e11
    assert loop._tail_offset(3e-6) == pytest.approx(1e6)
    loop.controller.tail_fast = 0
    assert loop._tail_offset(5e-6) == pytest.approx(1e6)
    assert loop._tail_offset(6e-6) == pytest.approx(0.9e6)
    loop.tail_drift_hz = None
    assert loop._tail_offset(7e-6) == 0.0


def test_bank_ratio_in_eighths():
    # Doubling the acquisition bank doubles the ratio, halving the tracking
    # cells doubles it too, and the typical corner's sits near 9 units
    base = corner()
    ratio = runs.bank_ratio_eighths(base)
    assert 64 <= ratio <= 88
    data = json.loads(CASE.read_text())
    data["dco"]["c_acq_f"] = [2 * value for value in data["dco"]["c_acq_f"]]
    assert runs.bank_ratio_eighths(Parameters(data, "case")) == pytest.approx(2 * ratio, abs=2)
    data = json.loads(CASE.read_text())
    data["dco"]["c_trk_unit_f"] = [value / 2 for value in data["dco"]["c_trk_unit_f"]]
    assert runs.bank_ratio_eighths(Parameters(data, "case")) == pytest.approx(2 * ratio, abs=2)
    assert math.isclose(runs.bank_ratio_eighths(base), ratio)
