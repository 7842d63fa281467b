"""The characterisation's shared parts: one run for the benches of a corner, a new run for any change."""

import json
import os
import threading
from pathlib import Path

import pytest

from thiloq import characterise
from thiloq.spice_runs import Workspace

CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

NETLIST = """* cells
.subckt alpha a b
r1 a b 1k
.ends alpha
.subckt beta a b
c1 a b 1p
.ends beta
"""


def space_with(folder, header_text=None, netlist_text=NETLIST):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text or (CASES / "char_header_tt.spice").read_text())
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    return Workspace(folder / "run", header, netlist, 1.2, PDK_ROOT)


class Counter:
    def __init__(self, value):
        self.value, self.calls = value, 0

    def __call__(self):
        self.calls += 1
        return self.value


def test_a_second_bench_takes_the_part_and_gets_the_same_values(tmp_path):
    cache = tmp_path / "cache"
    first, second = space_with(tmp_path / "a"), space_with(tmp_path / "b")
    run = Counter({"f_hz": 2.0003e9, "codes": (16, 5, 8)})
    one = characterise.shared_part(first, "dco", {}, run, cache)
    two = characterise.shared_part(second, "dco", {}, run, cache)
    assert run.calls == 1
    # read back from JSON both times, so the tuple is a list for the bench that ran it too
    assert one == two == {"f_hz": 2.0003e9, "codes": [16, 5, 8]}


def test_cell_order_does_not_count_but_a_changed_cell_does(tmp_path):
    cache = tmp_path / "cache"
    blocks = NETLIST.split(".subckt")
    swapped = blocks[0] + ".subckt" + blocks[2] + ".subckt" + blocks[1]
    run = Counter({"x": 1})
    characterise.shared_part(space_with(tmp_path / "a"), "dco", {}, run, cache)
    characterise.shared_part(space_with(tmp_path / "b", netlist_text=swapped), "dco", {}, run, cache)
    assert run.calls == 1
    characterise.shared_part(space_with(tmp_path / "c", netlist_text=NETLIST.replace("1p", "2p")),
                             "dco", {}, run, cache)
    assert run.calls == 2


@pytest.mark.parametrize("change", ["header", "inputs", "part"])
def test_another_corner_input_or_part_runs_again(tmp_path, change):
    cache = tmp_path / "cache"
    run = Counter({"x": 1})
    characterise.shared_part(space_with(tmp_path / "a"), "div", {"amp_v": 0.8}, run, cache)
    header = (CASES / "char_header_tt.spice").read_text().replace("mos_tt", "mos_ss")
    space = space_with(tmp_path / "b", header_text=header if change == "header" else None)
    inputs = {"amp_v": 0.9} if change == "inputs" else {"amp_v": 0.8}
    part = "dco" if change == "part" else "div"
    characterise.shared_part(space, part, inputs, run, cache)
    assert run.calls == 2


def test_benches_at_once_run_the_part_once(tmp_path):
    cache = tmp_path / "cache"
    started = threading.Event()
    calls = []

    def slow():
        calls.append(1)
        started.wait(timeout=5)
        return {"x": 3}

    spaces = [space_with(tmp_path / name) for name in "abc"]
    results = []
    threads = [threading.Thread(target=lambda s=s: results.append(characterise.shared_part(s, "dco", {}, slow, cache)))
               for s in spaces]
    for thread in threads:
        thread.start()
    started.set()
    for thread in threads:
        thread.join()
    assert len(calls) == 1 and results == [{"x": 3}] * 3


def test_a_failed_run_leaves_nothing_and_a_garbled_file_fails(tmp_path):
    cache = tmp_path / "cache"
    space = space_with(tmp_path / "a")

    def broken():
        raise characterise.CharacteriseError("no oscillation")

    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_part(space, "dco", {}, broken, cache)
    assert not list(cache.glob("*.json"))
    characterise.shared_part(space, "dco", {}, Counter({"x": 1}), cache)
    (result,) = cache.glob("dco_*.json")
    result.write_text("{not json")
    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_part(space, "dco", {}, Counter({"x": 1}), cache)
    result.write_text(json.dumps({"result": {"x": 1}}))
    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_part(space, "dco", {}, Counter({"x": 1}), cache)


def test_a_netlist_without_cells_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_part(space_with(tmp_path / "a", netlist_text="* empty\n"), "dco", {}, Counter({}), tmp_path)


def test_noise_without_the_dco_part_fails(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    with pytest.raises(characterise.CharacteriseError):
        characterise.characterise(["noise"], space_with(tmp_path / "a"))


USING = """* cells
.subckt top a b
x1 a mid 0 rppd w=1u l=1u
x2 mid
+ b leaf w=1u ; a comment after the cell's name
r1 a b 1k
.ends top
.subckt leaf a b
c1 a b 1p
.ends leaf
.subckt other a b
c1 a b 3p
.ends other
"""


def test_a_part_keyed_on_its_cells_ignores_the_others(tmp_path):
    cache = tmp_path / "cache"
    run = Counter({"x": 1})
    characterise.shared_part(space_with(tmp_path / "a", netlist_text=USING), "bbpd", {}, run, cache, cells=["top"])
    characterise.shared_part(space_with(tmp_path / "b", netlist_text=USING.replace("3p", "4p")), "bbpd", {}, run,
                             cache, cells=["top"])
    assert run.calls == 1
    # a cell that top reaches through an instance whose name is on a continuation line
    characterise.shared_part(space_with(tmp_path / "c", netlist_text=USING.replace("1p", "2p")), "bbpd", {}, run,
                             cache, cells=["top"])
    assert run.calls == 2


def test_used_blocks_follow_instances_and_fail_on_a_missing_cell():
    blocks = characterise.subckt_blocks(USING)
    names = [characterise.block_name(block) for block in characterise.used_blocks(blocks, ["top"])]
    assert names == ["leaf", "top"]
    kit = [characterise.block_name(block) for block in characterise.used_blocks(blocks, ["leaf"], ["other", "absent"])]
    assert kit == ["leaf", "other"]
    with pytest.raises(characterise.CharacteriseError, match="no subcircuit refbuf"):
        characterise.used_blocks(blocks, ["top", "refbuf"])
