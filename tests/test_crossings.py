"""The crossings configuration against the sign-off configuration it restates."""

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCK_BENCHES = ["dco", "div", "bias", "clkbuf", "bbpd", "tail"]


def load(name):
    with open(ROOT / name, "rb") as file:
        return tomllib.load(file)


def block_rows(config):
    return {row["name"]: row for row in config.get("spec", [])
            if row["figure"].split(".")[0] in BLOCK_BENCHES}


def test_same_cells_models_and_benches():
    signoff = load("signoff/thiloq.toml")
    crossings = load("benches/crossings.toml")

    assert crossings["include"] == signoff["include"]
    assert crossings["library"] == signoff["library"]
    assert crossings["spice"] == signoff["spice"]
    benches = {bench["name"]: bench for bench in signoff["bench"]}
    assert crossings["bench"] == [benches[name] for name in BLOCK_BENCHES]


def test_same_block_rows():
    signoff = block_rows(load("signoff/thiloq.toml"))
    crossings = block_rows(load("benches/crossings.toml"))

    # Rows held to named corners are left out: ss_cold stands for the ss rows at -40 C.
    expected = {name: row for name, row in signoff.items() if "corners" not in row}
    assert sorted(crossings) == sorted(expected)
    for name, row in expected.items():
        assert crossings[name] == row, name
    assert len(load("benches/crossings.toml")["spec"]) == len(expected)


def test_crossing_corners():
    limits = {corner["name"]: corner for corner in load("signoff/thiloq.limits.toml")["corner"]}
    corners = {corner["name"]: corner for corner in load("benches/crossings.toml")["corner"]}
    passives = ("res", "cap", "hbt")

    assert sorted(corners) == ["ff_hot", "ff_wcs", "ss_bcs", "ss_cold"]
    for name, corner in corners.items():
        device = limits[corner["process"]]
        assert name.startswith(corner["process"])
        assert corner["vdd"] in (1.14, 1.26)
        assert corner["temp"] in (-40, 125)
        swapped = name.endswith(("_bcs", "_wcs"))
        for key in passives:
            assert (corner[key] != device[key]) == swapped, (name, key)

    assert (corners["ss_cold"]["vdd"], corners["ss_cold"]["temp"]) == (1.14, -40)
    assert (corners["ff_hot"]["vdd"], corners["ff_hot"]["temp"]) == (1.14, 125)
    assert all(corners[name][key] == name[-3:] for name in ("ss_bcs", "ff_wcs") for key in passives)
