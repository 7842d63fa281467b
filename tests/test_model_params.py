"""Block parameters file: the hand-written tt case loads, and broken files fail clearly."""

import json
import math
from pathlib import Path

import pytest

from model import params

CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def case_data():
    return json.loads(CASE.read_text())


def test_tt_case_reproduces_the_bench():
    corner = params.load(CASE)
    assert corner.corner == "tt" and corner.origin == "schematic"
    assert corner.frequency(0, 0, 0) == pytest.approx(2.2287e9, rel=2e-4)
    assert corner.frequency(31, 31, 0xFFFF) == pytest.approx(1.8234e9, rel=1e-3)
    assert corner.frequency(16, 7, 0x00FF) == pytest.approx(1.9999e9, rel=1e-4)
    assert corner.tracking_step_hz() == pytest.approx(119.6e3, rel=0.01)


def test_more_cells_lower_the_frequency():
    corner = params.load(CASE)
    assert corner.frequency(16, 7, 0x01FF) < corner.frequency(16, 7, 0x00FF)
    assert corner.frequency(17, 7, 0x00FF) < corner.frequency(16, 7, 0x00FF)


def test_scaled_tracking_unit():
    corner = params.load(CASE)
    assert corner.scaled_tracking(1.1).tracking_step_hz() == pytest.approx(1.1 * corner.tracking_step_hz(), rel=2e-3)


def test_missing_file(tmp_path):
    with pytest.raises(params.ParameterError, match="no such parameters file"):
        params.load(tmp_path / "absent.json")


def test_garbled_json(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(params.ParameterError, match="not valid JSON"):
        params.load(path)


@pytest.mark.parametrize("part", ["dco", "div", "bbpd", "noise"])
def test_missing_part_fails_when_used(tmp_path, part):
    data = case_data()
    del data[part]
    corner = params.load(write(tmp_path, data))
    with pytest.raises(params.ParameterError, match=f"no '{part}' part"):
        getattr(corner, part)


@pytest.mark.parametrize("part, key", [("dco", "l_h"), ("dco", "c_trk_unit_f"), ("div", "clk125_delay_s"),
                                       ("bbpd", "offset_s"), ("noise", "isf_rms"), (None, "max_step_s")])
def test_missing_key(tmp_path, part, key):
    data = case_data()
    del (data[part] if part else data)[key]
    with pytest.raises(params.ParameterError, match=f"missing key '{key}'"):
        params.load(write(tmp_path, data))


@pytest.mark.parametrize("mutate, message", [
    (lambda data: data["dco"].__setitem__("l_h", "1n"), "finite number"),
    (lambda data: data["dco"].__setitem__("c_fixed_f", -1e-12), "above zero"),
    (lambda data: data["dco"]["c_pvt_f"].pop(), "list of 32"),
    (lambda data: data["dco"]["c_acq_f"].__setitem__(0, 1e-15), "must be 0"),
    (lambda data: data["dco"]["c_trk_unit_f"].__setitem__(3, math.nan), "finite number"),
    (lambda data: data["dco"]["centre"].__setitem__("pvt", 32), "integer from 0 to 31"),
    (lambda data: data["div"].__setitem__("delay_s", None), "finite number"),
    (lambda data: data["bbpd"].__setitem__("offset_samples", 2.5), "integer"),
    (lambda data: data["noise"].__setitem__("sources", []), "non-empty list"),
    (lambda data: data.__setitem__("schema", 2), "schema 2"),
    (lambda data: data.__setitem__("source", "measured"), "schematic or extracted"),
])
def test_garbled_value(tmp_path, mutate, message):
    data = case_data()
    mutate(data)
    with pytest.raises(params.ParameterError, match=message):
        params.load(write(tmp_path, data))


def test_pushing_may_be_left_out_but_the_model_bench_asks_for_it(tmp_path):
    from model import runs

    data = case_data()
    for key in params.PUSHING:
        del data["dco"][key]
    path = write(tmp_path, data)
    corner = params.load(path)
    assert corner.frequency(16, 7, 0x00FF) == pytest.approx(1.9999e9, rel=1e-4)
    assert "tail_push_hz_per_a" not in corner.dco
    with pytest.raises(params.ParameterError, match="missing key 'supply_push_hz_per_v'"):
        runs.load_corner(path)

    data["dco"]["tail_push_hz_per_a"] = "fast"
    with pytest.raises(params.ParameterError, match="finite number"):
        params.load(write(tmp_path, data))
