"""The plant alone, driven by fixed codes: divider timing, detector sign, code timing and DCO noise."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import metrics, noise, params, plant

CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
CODES = (16, 7, 0x00FF)


class FixedCodes:
    """Controller stand-in that releases the divider on its third falling reference edge and never moves a code."""

    def __init__(self, pvt=CODES[0], acq=CODES[1], trk=CODES[2], release=3):
        self.pvt, self.acq, self.trk = pvt, acq, trk
        self.div_rst_n = 0
        self.release = release
        self.falls = 0
        self.calls = []
        self.trk_at_fall = {}

    def ref_rise(self, early):
        self.calls.append(("ref_rise", early))

    def ref_fall(self, early):
        self.calls.append(("ref_fall", early))
        self.falls += 1
        if self.release and self.falls == self.release:
            self.div_rst_n = 1

    def clk125_rise(self):
        self.calls.append(("clk125_rise", None))

    def clk125_fall(self, early):
        self.calls.append(("clk125_fall", early))
        if self.falls in self.trk_at_fall:
            self.trk = self.trk_at_fall[self.falls]


@pytest.fixture(scope="module")
def corner():
    return params.load(CASE)


def extra_for(corner, frequency, codes=CODES):
    return 1.0 / (corner.dco["l_h"] * (2 * math.pi * frequency) ** 2) - corner.capacitance(*codes)


def run(corner, controller, cycles, frequency=2e9, noise_setting=None):
    setting = noise_setting or plant.Noise.none(corner)
    loop = plant.Plant(corner, controller, setting, cycles, extra_capacitance_f=extra_for(corner, frequency))
    return loop.run()


@pytest.mark.parametrize("offset_hz", [1e6, -0.5e6])
def test_phase_slope_and_sign(corner, offset_hz):
    # A fast DCO brings div earlier by 16 ns times df/f0 every reference cycle
    result = run(corner, FixedCodes(), 40, 2e9 + offset_hz)
    slope = np.mean(np.diff(result.phase_error()[5:30]))
    assert slope == pytest.approx(-16e-9 * offset_hz / 2e9, rel=1e-3)


def test_first_divided_edge_lands_on_the_next_reference_edge(corner):
    result = run(corner, FixedCodes(), 10)
    error = result.phase_error()
    assert np.all(np.isnan(error[:3]))
    # 16 DCO cycles after the release at 2 GHz, plus the divider's delay and up to one DCO period
    assert corner.div["delay_s"] - 1e-12 <= error[3] <= corner.div["delay_s"] + 0.5e-9 + 1e-12


def test_detector_sign_and_retiming(corner):
    controller = FixedCodes()
    result = run(corner, controller, 60, 2e9 + 2e6)
    error = result.phase_error()
    late = error[4:] > corner.bbpd["offset_s"]
    assert np.any(late) and np.any(~late)
    assert np.array_equal(result.log["early"][4:], (~late).astype(int))
    # early reaches the controller only after the falling edge that follows the decision
    rises = [early for name, early in controller.calls if name == "ref_rise"]
    falls = [early for name, early in controller.calls if name == "ref_fall"]
    decisions = list(result.log["early"])
    assert rises[1:] == decisions[:-1]
    assert falls == [0] + decisions[:-1]


def test_clk125_edges_around_the_reference(corner):
    controller = FixedCodes()
    run(corner, controller, 8)
    names = [name for name, _ in controller.calls]
    release = [i for i, name in enumerate(names) if name == "ref_fall"][2]
    after = names[release + 1:release + 8]
    # clk125 falls 4 ns before the first divided edge and rises with it
    assert after == ["clk125_fall", "ref_rise", "clk125_rise", "clk125_fall", "ref_fall", "clk125_rise",
                     "clk125_fall"]
    assert names.index("clk125_fall") > release


def test_tracking_cells_switch_on_the_rising_clk125_edge(corner):
    controller = FixedCodes()
    controller.trk_at_fall = {10: 0x01FF}
    result = run(corner, controller, 20)
    periods = np.diff(result.edges)
    slow = 1.0 / corner.frequency(16, 7, 0x01FF, extra_for(corner, 2e9))
    changed = np.flatnonzero(periods > (0.5e-9 + slow) / 2)
    assert changed.size > 0
    # The first longer period ends on the first DCO edge after clk125 rises (its delay after the DCO edge)
    first_switch = result.edges[changed[0] - 1]
    rises = result.t_ref[10:12]
    assert np.min(np.abs(first_switch - rises)) < 0.6e-9
    assert periods[changed[1]] == pytest.approx(slow, rel=1e-9)


def test_free_running_dco_noise_matches_its_estimate(corner):
    # No divider release, so the DCO runs open loop with random walk phase
    controller = FixedCodes(release=0)
    setting = plant.Noise(corner, seed=7, reference=False, flicker=False)
    result = run(corner, controller, 4096, 2e9, setting)
    error = result.output_time_error(0)
    step = np.diff(error)
    assert np.std(step) == pytest.approx(math.sqrt(noise.dco_white_diffusion(corner) * 0.5e-9), rel=0.02)
    low, high = 1e6, 10e6
    level = 10 ** (noise.dco_total_dbc_hz(corner, 1e6) / 10) * 1e12
    expected = math.sqrt(2 * level * (1 / low - 1 / high)) / (2 * math.pi * 2e9)
    assert metrics.integrated_jitter(error, 2e9, low, high) == pytest.approx(expected, rel=0.1, abs=0)


def with_tail(corner, white, flicker):
    """The corner with the tail's current noise set, and no noise from the tank's sources."""
    data = json.loads(Path(corner.source).read_text())
    data["noise"]["tail_white_a2_hz"] = white
    data["noise"]["tail_flicker_a2"] = flicker
    for source in data["noise"]["sources"]:
        source["white_a2_hz"] = source["flicker_a2"] = 0.0
    return params.Parameters(data, "tail noise only")


def test_tail_flicker_reaches_the_phase_through_the_pushing(corner):
    # L(df) = K_push^2 (white + flicker / df) / (2 df^2): white frequency noise falls 20 dB a decade
    # and the flicker part 30 dB, and a factor of 2 in either fails
    push = corner.dco["tail_push_hz_per_a"]
    white_only = with_tail(corner, 1e-20, 0.0)
    flicker_only = with_tail(corner, 0.0, 1e-14)
    for offset in (1e5, 1e6):
        white_l = 10 ** (noise.dco_sources_dbc_hz(white_only, offset)["tail"] / 10)
        flicker_l = 10 ** (noise.dco_sources_dbc_hz(flicker_only, offset)["tail"] / 10)
        assert white_l == pytest.approx(push ** 2 * 1e-20 / (2 * offset ** 2), rel=1e-9)
        assert flicker_l == pytest.approx(push ** 2 * 1e-14 / (2 * offset ** 3), rel=1e-9)
    # the flicker coefficient K of L = K / df^3 takes the tail's part, the white diffusion the tail's white part
    assert noise.dco_flicker_coefficient(flicker_only) == pytest.approx(push ** 2 * 1e-14 / 2, rel=1e-9)
    assert noise.dco_flicker_coefficient(white_only) == 0.0
    assert noise.dco_white_diffusion(white_only) == pytest.approx(push ** 2 * 1e-20 / 2 / (32 * 62.5e6) ** 2,
                                                                  rel=1e-9)
