"""Block parameters of one corner, as the characterisation writes them."""

import json
import math
from pathlib import Path

SCHEMA = 1
BANK_CODES = 32
TRACKING_CELLS = 16
PUSHING = ("supply_push_hz_per_v", "tail_push_hz_per_a")


class ParameterError(Exception):
    pass


def _number(where, value, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: expected a finite number, found {value!r}")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise ParameterError(f"{where}: must be {'at least' if allow_zero else 'above'} zero, found {value!r}")
    return float(value)


def _integer(where, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise ParameterError(f"{where}: expected an integer from {low} to {high}, found {value!r}")
    return value


def _table(where, value, length, first_zero=False):
    if not isinstance(value, list) or len(value) != length:
        raise ParameterError(f"{where}: expected a list of {length} numbers")
    table = [_number(f"{where}[{index}]", item, positive=True) for index, item in enumerate(value)]
    if first_zero and table[0] != 0.0:
        raise ParameterError(f"{where}[0]: must be 0 (code 0 adds nothing), found {table[0]!r}")
    return table


def _section(data, name, source):
    if name not in data:
        raise ParameterError(f"{source}: no '{name}' part (characterise it with --parts {name})")
    part = data[name]
    if not isinstance(part, dict):
        raise ParameterError(f"{source}: '{name}' is not an object")
    return part


def _key(part, name, key):
    if key not in part:
        raise ParameterError(f"{name}: missing key '{key}'")
    return part[key]


class Parameters:
    """One corner's block parameters. A part that the file lacks fails when it is asked for."""

    def __init__(self, data, source="parameters"):
        if not isinstance(data, dict):
            raise ParameterError(f"{source}: top level is not an object")
        self.source = str(source)
        self._data = data
        schema = _key(data, source, "schema")
        if schema != SCHEMA:
            raise ParameterError(f"{source}: schema {schema!r}, this model reads schema {SCHEMA}")
        self.corner = str(_key(data, source, "corner"))
        self.origin = _key(data, source, "source")
        if self.origin not in ("schematic", "extracted"):
            raise ParameterError(f"{source}: source must be schematic or extracted, found {self.origin!r}")
        self.temp_c = _number(f"{source}: temp_c", _key(data, source, "temp_c"))
        self.vdd_v = _number(f"{source}: vdd_v", _key(data, source, "vdd_v"), positive=True, allow_zero=False)
        self.max_step_s = _number(f"{source}: max_step_s", _key(data, source, "max_step_s"),
                                  positive=True, allow_zero=False)
        self.description = str(data.get("description", ""))
        self._parts = {}
        for name in ("dco", "div", "bbpd", "noise", "tail"):
            if name in data:
                getattr(self, name)

    def has(self, name):
        return name in self._data

    @property
    def dco(self):
        if "dco" not in self._parts:
            self._parts["dco"] = _read_dco(_section(self._data, "dco", self.source), f"{self.source}: dco")
        return self._parts["dco"]

    @property
    def div(self):
        if "div" not in self._parts:
            part = _section(self._data, "div", self.source)
            name = f"{self.source}: div"
            self._parts["div"] = {
                key: _number(f"{name}.{key}", _key(part, name, key), positive=True)
                for key in ("delay_s", "clk125_delay_s")
            }
        return self._parts["div"]

    @property
    def bbpd(self):
        if "bbpd" not in self._parts:
            part = _section(self._data, "bbpd", self.source)
            name = f"{self.source}: bbpd"
            self._parts["bbpd"] = {
                "offset_s": _number(f"{name}.offset_s", _key(part, name, "offset_s")),
                "offset_sigma_s": _number(f"{name}.offset_sigma_s", _key(part, name, "offset_sigma_s"),
                                          positive=True),
                "offset_samples": _integer(f"{name}.offset_samples", _key(part, name, "offset_samples"),
                                           1, 100000),
            }
        return self._parts["bbpd"]

    @property
    def noise(self):
        if "noise" not in self._parts:
            self._parts["noise"] = _read_noise(_section(self._data, "noise", self.source),
                                               f"{self.source}: noise")
        return self._parts["noise"]

    @property
    def tail(self):
        if "tail" not in self._parts:
            self._parts["tail"] = _read_tail(_section(self._data, "tail", self.source), f"{self.source}: tail")
        return self._parts["tail"]

    # Bank tables
    def capacitance(self, pvt, acq, trk):
        dco = self.dco
        cells = sum(dco["c_trk_unit_f"][k] for k in range(TRACKING_CELLS) if (trk >> k) & 1)
        return dco["c_fixed_f"] + dco["c_pvt_f"][pvt] + dco["c_acq_f"][acq] + cells

    def frequency(self, pvt, acq, trk, extra_f=0.0):
        return 1.0 / (2.0 * math.pi * math.sqrt(self.dco["l_h"] * (self.capacitance(pvt, acq, trk) + extra_f)))

    def tracking_step_hz(self, pvt=None, acq=None):
        """Mean frequency step of one tracking cell around 8 cells in, at the centre codes by default."""
        centre = self.dco["centre"]
        pvt = centre["pvt"] if pvt is None else pvt
        acq = centre["acq"] if acq is None else acq
        return (self.frequency(pvt, acq, 0x000F) - self.frequency(pvt, acq, 0x0FFF)) / 8.0

    def scaled_tracking(self, factor):
        """A copy whose tracking cells are factor times larger, for the DJ sweep at the worst unit."""
        data = json.loads(json.dumps(self._data))
        data["dco"]["c_trk_unit_f"] = [factor * value for value in data["dco"]["c_trk_unit_f"]]
        return Parameters(data, f"{self.source} (tracking unit x{factor:g})")


def _read_dco(part, name):
    dco = {
        "l_h": _number(f"{name}.l_h", _key(part, name, "l_h"), positive=True, allow_zero=False),
        "c_fixed_f": _number(f"{name}.c_fixed_f", _key(part, name, "c_fixed_f"), positive=True, allow_zero=False),
        "c_pvt_f": _table(f"{name}.c_pvt_f", _key(part, name, "c_pvt_f"), BANK_CODES, first_zero=True),
        "c_acq_f": _table(f"{name}.c_acq_f", _key(part, name, "c_acq_f"), BANK_CODES, first_zero=True),
        "c_trk_unit_f": _table(f"{name}.c_trk_unit_f", _key(part, name, "c_trk_unit_f"), TRACKING_CELLS),
    }
    for key in ("amp_v", "idd_a"):
        dco[key] = _number(f"{name}.{key}", _key(part, name, key))
    # Only the noise estimate and the cold start's tail drift use the pushing, so a part made
    # without the pushing runs still loads. runs.load_corner asks for it.
    for key in PUSHING:
        if key in part:
            dco[key] = _number(f"{name}.{key}", part[key])
    centre = _key(part, name, "centre")
    if not isinstance(centre, dict):
        raise ParameterError(f"{name}.centre: not an object")
    dco["centre"] = {
        "pvt": _integer(f"{name}.centre.pvt", _key(centre, f"{name}.centre", "pvt"), 0, BANK_CODES - 1),
        "acq": _integer(f"{name}.centre.acq", _key(centre, f"{name}.centre", "acq"), 0, BANK_CODES - 1),
        "trk": _integer(f"{name}.centre.trk", _key(centre, f"{name}.centre", "trk"), 0, TRACKING_CELLS),
    }
    fit = _key(part, name, "fit")
    if not isinstance(fit, list):
        raise ParameterError(f"{name}.fit: expected a list")
    dco["fit"] = []
    for index, row in enumerate(fit):
        where = f"{name}.fit[{index}]"
        if not isinstance(row, dict):
            raise ParameterError(f"{where}: not an object")
        dco["fit"].append({
            "pvt": _integer(f"{where}.pvt", _key(row, where, "pvt"), 0, BANK_CODES - 1),
            "acq": _integer(f"{where}.acq", _key(row, where, "acq"), 0, BANK_CODES - 1),
            "trk": _integer(f"{where}.trk", _key(row, where, "trk"), 0, TRACKING_CELLS),
            "f_hz": _number(f"{where}.f_hz", _key(row, where, "f_hz"), positive=True, allow_zero=False),
            "f_table_hz": _number(f"{where}.f_table_hz", _key(row, where, "f_table_hz"),
                                  positive=True, allow_zero=False),
        })
    return dco


def _read_tail(part, name):
    times = _key(part, name, "after_release_s")
    currents = _key(part, name, "current_a")
    if not isinstance(times, list) or not isinstance(currents, list) or len(times) != len(currents) or len(times) < 2:
        raise ParameterError(f"{name}: after_release_s and current_a must be lists of one length, at least 2")
    tail = {
        "after_release_s": [_number(f"{name}.after_release_s[{index}]", value, positive=True)
                            for index, value in enumerate(times)],
        "current_a": [_number(f"{name}.current_a[{index}]", value, positive=True, allow_zero=False)
                      for index, value in enumerate(currents)],
        "settled_a": _number(f"{name}.settled_a", _key(part, name, "settled_a"), positive=True, allow_zero=False),
        "fast_cycles": _integer(f"{name}.fast_cycles", _key(part, name, "fast_cycles"), 0, 127),
    }
    steps = [later - earlier for earlier, later in zip(tail["after_release_s"], tail["after_release_s"][1:])]
    if tail["after_release_s"][0] != 0.0 or min(steps) <= 0:
        raise ParameterError(f"{name}.after_release_s: must start at 0 and increase")
    return tail


def _read_noise(part, name):
    noise = {}
    for key in ("isf_rms", "isf_dc", "q_max_c", "tail_a2_hz_1mhz", "tail_white_a2_hz", "tail_flicker_a2"):
        noise[key] = _number(f"{name}.{key}", _key(part, name, key), positive=True)
    if noise["q_max_c"] == 0:
        raise ParameterError(f"{name}.q_max_c: must be above zero")
    noise["kicks"] = _integer(f"{name}.kicks", _key(part, name, "kicks"), 1, 10000)
    sources = _key(part, name, "sources")
    if not isinstance(sources, list) or not sources:
        raise ParameterError(f"{name}.sources: expected a non-empty list")
    noise["sources"] = []
    for index, row in enumerate(sources):
        where = f"{name}.sources[{index}]"
        if not isinstance(row, dict):
            raise ParameterError(f"{where}: not an object")
        source = str(_key(row, where, "name"))
        noise["sources"].append({
            "name": source,
            "white_a2_hz": _number(f"{where}.white_a2_hz", _key(row, where, "white_a2_hz"), positive=True),
            "flicker_a2": _number(f"{where}.flicker_a2", _key(row, where, "flicker_a2"), positive=True),
        })
    estimate = _key(part, name, "l_1mhz_dbc_hz")
    if not isinstance(estimate, dict):
        raise ParameterError(f"{name}.l_1mhz_dbc_hz: not an object")
    noise["l_1mhz_dbc_hz"] = {"total": _number(f"{name}.l_1mhz_dbc_hz.total",
                                               _key(estimate, f"{name}.l_1mhz_dbc_hz", "total"))}
    by_source = _key(estimate, f"{name}.l_1mhz_dbc_hz", "by_source")
    if not isinstance(by_source, dict):
        raise ParameterError(f"{name}.l_1mhz_dbc_hz.by_source: not an object")
    noise["l_1mhz_dbc_hz"]["by_source"] = {
        str(key): _number(f"{name}.l_1mhz_dbc_hz.by_source.{key}", value) for key, value in by_source.items()
    }
    return noise


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameters file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not valid JSON ({error})") from None
    return Parameters(data, str(path))
