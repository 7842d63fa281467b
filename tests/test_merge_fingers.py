"""Parallel finger merging of extracted netlists (tools/merge_fingers.py)."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "merge_fingers.py"
SCALE = {"u": 1e-6, "p": 1e-12, "n": 1e-9}

FOUR_FINGERS = """\
* tcell, extracted by Magic
.subckt tcell d g s
X0 s g d s sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 d g s s sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 d g s s sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 s g d s sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 d g 1.3191e-16
Cw1 d s 6.1918e-16
Cw2 g s 5.5991e-16
.ends tcell
"""


def run(tmp_path, text):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    merged = target.read_text() if target.exists() else None
    return result, merged


def merged_ok(tmp_path, text):
    result, merged = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    return merged


def value(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def devices(merged):
    found = []
    for line in merged.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and "=" in line:
            parameters = dict(token.split("=") for token in tokens if "=" in token)
            found.append({"name": tokens[0], "nodes": tokens[1:5], "model": tokens[5],
                          "parameters": parameters})
    return found


def junctions_by_net(device):
    drain, _, source, _ = device["nodes"]
    parameters = device["parameters"]
    return {drain: (value(parameters["ad"]), value(parameters["pd"])),
            source: (value(parameters["as"]), value(parameters["ps"]))}


def test_four_fingers_become_one_device(tmp_path):
    result, merged = run(tmp_path, FOUR_FINGERS)
    assert result.returncode == 0, result.stderr
    assert "7 instances before, 4 after" in result.stdout

    [device] = devices(merged)
    parameters = device["parameters"]
    assert device["name"] == "X0"
    assert device["nodes"] == ["s", "g", "d", "s"]
    assert value(parameters["w"]) == pytest.approx(4e-6, rel=1e-9)
    assert value(parameters["l"]) == pytest.approx(0.13e-6, rel=1e-9)
    assert parameters["ng"] == "4"
    assert parameters["pre_layout"] == "0"

    # Net s holds both outer strips (0.34 um^2 each) and one inner strip.
    assert value(parameters["ad"]) == pytest.approx(1.06e-12, rel=1e-9)
    assert value(parameters["pd"]) == pytest.approx(8.12e-6, rel=1e-9)
    assert value(parameters["as"]) == pytest.approx(0.76e-12, rel=1e-9)
    assert value(parameters["ps"]) == pytest.approx(5.52e-6, rel=1e-9)
    assert parameters["ad"].endswith("p") and parameters["pd"].endswith("u")


def test_other_lines_kept_in_order(tmp_path):
    merged = merged_ok(tmp_path, FOUR_FINGERS)
    lines = merged.splitlines()
    assert lines[:2] == ["* tcell, extracted by Magic", ".subckt tcell d g s"]
    assert lines[3:] == FOUR_FINGERS.splitlines()[6:]


def test_orientation_follows_first_finger(tmp_path):
    lines = FOUR_FINGERS.splitlines()
    reordered = "\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n"
    [device] = devices(merged_ok(tmp_path, reordered))
    assert device["name"] == "X1"
    assert device["nodes"] == ["d", "g", "s", "s"]
    by_net = junctions_by_net(device)
    assert by_net["d"] == pytest.approx((0.76e-12, 5.52e-6), rel=1e-9)
    assert by_net["s"] == pytest.approx((1.06e-12, 8.12e-6), rel=1e-9)


@pytest.mark.parametrize("second", [
    "X1 d g2 s s sg13_lv_nmos w=1u l=0.13u",
    "X1 d g s s sg13_lv_nmos w=1u l=0.26u",
    "X1 d g s b2 sg13_lv_nmos w=1u l=0.13u",
    "X1 d g s2 s sg13_lv_nmos w=1u l=0.13u",
    "X1 d g s s sg13_hv_nmos w=1u l=0.13u",
])
def test_different_devices_stay_apart(tmp_path, second):
    text = f".subckt pair d g s\nX0 d g s s sg13_lv_nmos w=1u l=0.13u\n{second}\n.ends pair\n"
    merged = devices(merged_ok(tmp_path, text))
    assert [device["name"] for device in merged] == ["X0", "X1"]
    assert all(value(device["parameters"]["w"]) == pytest.approx(1e-6) for device in merged)


def test_equal_length_in_other_units_merges(tmp_path):
    text = (".subckt pair d g s\nX0 d g s s sg13_lv_nmos w=1u l=0.13u\n"
            "X1 s g d s sg13_lv_nmos w=1u l=130n\n.ends pair\n")
    [device] = devices(merged_ok(tmp_path, text))
    assert value(device["parameters"]["w"]) == pytest.approx(2e-6, rel=1e-9)
    assert device["parameters"]["ng"] == "2"


WIDE = "X{name} d g s vdd sg13_lv_pmos ad=1.2p pd=4.4u as=0.5p ps=2u w=4u l=0.13u ng=2\n"
NARROW = "X{name} s g d vdd sg13_lv_pmos ad=0.3p pd=1.6u as=0.1p ps=0.6u w=1u l=0.13u\n"


@pytest.mark.parametrize("order", [(WIDE, NARROW), (NARROW, WIDE)])
def test_unequal_fingers(tmp_path, order):
    body = "".join(line.format(name=index) for index, line in enumerate(order))
    [device] = devices(merged_ok(tmp_path, f".subckt unequal d g s vdd\n{body}.ends unequal\n"))
    assert device["name"] == "X0"
    assert value(device["parameters"]["w"]) == pytest.approx(5e-6, rel=1e-9)
    assert device["parameters"]["ng"] == "3"
    # d collects the wide finger's drain and the narrow one's source.
    by_net = junctions_by_net(device)
    assert by_net["d"] == pytest.approx((1.3e-12, 5.0e-6), rel=1e-9)
    assert by_net["s"] == pytest.approx((0.8e-12, 3.6e-6), rel=1e-9)


def test_cells_continuations_and_subcircuits(tmp_path):
    text = """\
.subckt a d g s
X0 d g s s sg13_lv_nmos w=1u
+ l=0.13u
X1 s g d s sg13_lv_nmos w=1u l=0.13u
X2 g y vdd s sg13g2_inv_1
R0 d y
+ 10
.ends a
.subckt b d g s
X0 d g s s sg13_lv_nmos w=1u l=0.13u
.ends b
"""
    merged = merged_ok(tmp_path, text)
    assert merged.splitlines() == [
        ".subckt a d g s",
        "X0 d g s s sg13_lv_nmos w=2u l=0.13u ng=2",
        "X2 g y vdd s sg13g2_inv_1",
        "R0 d y",
        "+ 10",
        ".ends a",
        ".subckt b d g s",
        "X0 d g s s sg13_lv_nmos w=1u l=0.13u ng=1",
        ".ends b",
    ]


@pytest.mark.parametrize("second, message", [
    ("X1 d g s s sg13_lv_nmos w=1u l=0.13u pre_layout=1", "pre_layout"),
    ("X1 d g s s sg13_lv_nmos w=1u l=0.13u m=2 pre_layout=0", "m"),
    ("X1 d g s s sg13_lv_nmos ad=0.1p w=1u l=0.13u pre_layout=0", "ad"),
])
def test_disagreeing_fingers_fail(tmp_path, second, message):
    text = f".subckt pair d g s\nX0 d g s s sg13_lv_nmos w=1u l=0.13u pre_layout=0\n{second}\n.ends pair\n"
    result, merged = run(tmp_path, text)
    assert result.returncode != 0
    assert message in result.stderr
    assert merged is None


@pytest.mark.parametrize("line", [
    "X0 d g s sg13_lv_nmos w=1u l=0.13u",
    "X0 d g s s sg13_lv_nmos w=1u l=0.13u ps",
    "X0 d g s s sg13_lv_nmos w=1x l=0.13u",
    "X0 d g s s sg13_lv_nmos w= l=0.13u",
    "X0 d g s s sg13_lv_nmos l=0.13u",
    "X0 d g s s sg13_lv_pmos w=1u",
    "X0",
])
def test_bad_device_lines_fail(tmp_path, line):
    result, merged = run(tmp_path, f".subckt bad d g s\n{line}\n.ends bad\n")
    assert result.returncode != 0
    assert "line 2" in result.stderr
    assert merged is None


def test_no_subcircuit_fails(tmp_path):
    result, merged = run(tmp_path, "X0 d g s s sg13_lv_nmos w=1u l=0.13u\n")
    assert result.returncode != 0
    assert ".subckt" in result.stderr
    assert merged is None


def test_garbled_file_fails(tmp_path):
    result, merged = run(tmp_path, "\x00\x01 garbage \x02\n")
    assert result.returncode != 0
    assert merged is None


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()


# naming after the schematic

SCHEMATIC = """\
.subckt tcell d g s
x_tail d g s s sg13_lv_nmos w=4u l=0.13u ng=4 as=0.9p ad=0.7p ps=5u pd=4u   ; drain on d
x_load s g s s sg13_lv_nmos w=2u l=0.5u ng=1
x_cap d s cap_cmim w=2u l=2u
x_res g s s rhigh w=0.5u l=7u
.ends tcell
"""


def named(tmp_path, extracted, schematic=SCHEMATIC):
    source = tmp_path / "in.spice"
    target = tmp_path / "out.spice"
    names = tmp_path / "schematic.spice"
    source.write_text(extracted)
    names.write_text(schematic)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target), "--names", str(names)],
                            capture_output=True, text=True)
    return result, target.read_text() if target.exists() else None


def test_merged_device_takes_the_schematic_name_and_its_drain(tmp_path):
    extracted = FOUR_FINGERS.replace("Cw0 d g", "X9 d s cap_cmim w=2u l=2u\nX8 s g s rhigh l=7u w=0.5u\nCw0 d g")
    result, text = named(tmp_path, extracted)
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xX"}
    assert set(lines) == {"x_tail", "x_cap", "x_res"}
    tail = lines["x_tail"]
    # the first finger has s on its drain pin, so the merged device turns round to the schematic's
    assert tail[1:5] == ["d", "g", "s", "s"]
    values = {key: float(value[:-1]) for key, _, value in (word.partition("=") for word in tail[6:])
              if key in ("ad", "as", "pd", "ps")}
    # net d takes 0.19 um2 from each finger, net s the two 0.34 um2 outer strips as well
    assert values["ad"] == pytest.approx(0.76) and values["as"] == pytest.approx(1.06)
    assert values["pd"] == pytest.approx(5.52) and values["ps"] == pytest.approx(8.12)


def test_a_device_of_another_size_keeps_its_extracted_name(tmp_path):
    result, text = named(tmp_path, FOUR_FINGERS.replace("w=1u", "w=2u"))
    assert result.returncode == 0, result.stderr
    assert "x_tail" not in text and text.count("X0 ") == 1


def test_names_from_a_missing_or_empty_schematic_fail(tmp_path):
    result, text = named(tmp_path, FOUR_FINGERS, schematic="* nothing here\n")
    assert result.returncode != 0 and text is None
    source = tmp_path / "in.spice"
    source.write_text(FOUR_FINGERS)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out2.spice"), "--names",
                             str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert result.returncode != 0
