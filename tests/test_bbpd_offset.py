"""The detector's offset deck and the threshold that the characterisation reads from it."""

import os
import re
import threading
from pathlib import Path

import numpy as np
import pytest

from thiloq import char_measure as cm
from thiloq import characterise
from thiloq.spice_runs import Workspace

CASES = Path(__file__).parent / "cases"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


class Bisection(Workspace):
    """Answers the offset deck as ngspice would for a detector with a known threshold at its pins."""

    def __init__(self, folder, threshold, delay, early_below=True, drop=None, extra=0, kick=0.0):
        super().__init__(folder, CASES / "char_header_tt.spice", CASES / "char_header_tt.spice", 1.2, PDK_ROOT)
        self.threshold, self.delay, self.early_below = threshold, delay, early_below
        self.drop, self.extra, self.kick = drop, extra, kick
        self.decks = []

    def run(self, name, deck, outputs=()):
        self.decks.append(deck)
        low = float(re.search(r'set low = "(\S+)"', deck).group(1))
        high = float(re.search(r'set high = "(\S+)"', deck).group(1))
        count = int(re.search(r"repeat (\d+)", deck).group(1)) + self.extra
        ends = int(re.search(r"if \$step < (\d+)", deck).group(1))
        figures = {"pin_skew": [], "early": []}
        for step in range(count):
            skew = (low if step == 0 else high) if step < ends else (low + high) / 2
            early = (skew + self.delay < self.threshold) == self.early_below
            # kickback: div's crossing moves with the decision and the step
            pin = skew + self.delay + self.kick * (1 if step % 2 else -1)
            figures.setdefault("source_skew", []).append(skew)
            figures["pin_skew"].append(pin)
            figures["early"].append(1.0 if early else 0.0)
            if step >= ends:
                low, high = (skew, high) if early else (low, skew)
        if self.drop:
            figures.pop(self.drop)
        return figures


def test_offset_deck_drives_the_detector_as_the_loop_does(tmp_path):
    space = Bisection(tmp_path, 1.0e-12, 25e-12)
    characterise.bbpd_offset(space, "bbpd_nominal", space.header, 0.0, characterise.BBPD_SPAN, ends=True)
    deck = space.decks[0]
    assert "@" not in deck.replace("@vdiv[pwl]", "")
    assert ".options xtrtol=7 rshunt=1e12" in deck
    assert "tran 8p 8.95n 0 8p" in deck and "find v(early) at=8.9n" in deck
    assert "rppd w=4u l=0.8u" in deck and "sg13g2_buf_2" in deck and " wires" in deck
    assert "cparasitic" not in deck.split("xdut")[0]


@pytest.mark.parametrize("threshold, delay", [(1.234e-12, 25e-12), (-3.21e-12, -30e-12)])
def test_offset_is_the_known_threshold_at_the_pins(tmp_path, threshold, delay):
    space = Bisection(tmp_path, threshold, delay)
    offset, source_to_pin = characterise.bbpd_offset(space, "bbpd_nominal", space.header, 0.0,
                                                     characterise.BBPD_SPAN, ends=True)
    assert offset == pytest.approx(threshold, abs=characterise.BBPD_RESOLUTION / 2)
    assert source_to_pin == pytest.approx(delay, abs=1e-18)


def test_kickback_at_the_pins_does_not_spoil_the_search(tmp_path):
    space = Bisection(tmp_path, 0.5e-12, 18e-12, kick=0.15e-12)
    offset, source_to_pin = characterise.bbpd_offset(space, "bbpd_nominal", space.header, 0.0,
                                                     characterise.BBPD_SPAN, ends=True)
    assert offset == pytest.approx(0.5e-12, abs=characterise.BBPD_RESOLUTION / 2 + 0.15e-12)
    assert source_to_pin == pytest.approx(18e-12, abs=0.15e-12)


def test_a_sample_outside_the_narrow_bracket_gets_the_wide_one(tmp_path):
    space = Bisection(tmp_path, 12e-12, 0.0)
    offset = characterise.bbpd_sample(space, 3, space.header, 0.0)
    assert offset == pytest.approx(12e-12, abs=characterise.BBPD_RESOLUTION / 2)
    assert len(space.decks) == 2


def test_an_inverted_detector_never_gives_a_threshold(tmp_path):
    space = Bisection(tmp_path, 1.0e-12, 0.0, early_below=False)
    with pytest.raises(cm.FitError):
        characterise.bbpd_offset(space, "bbpd_nominal", space.header, 0.0, characterise.BBPD_SPAN, ends=True)


@pytest.mark.parametrize("drop, extra", [("source_skew", 0), ("early", 0), (None, 1)])
def test_a_missing_figure_or_a_wrong_count_fails(tmp_path, drop, extra):
    space = Bisection(tmp_path, 1.0e-12, 0.0, drop=drop, extra=extra)
    with pytest.raises(characterise.CharacteriseError):
        characterise.bbpd_offset(space, "bbpd_nominal", space.header, 0.0, characterise.BBPD_SPAN, ends=True)


class SeededBisection(Bisection):
    """Each mismatch sample has its own known threshold, read from the seed in its header's name."""

    def __init__(self, folder, thresholds, broken_seed=None):
        super().__init__(folder, 0.0, 10e-12)
        self.thresholds, self.broken_seed = thresholds, broken_seed
        self.names = []
        self.lock = threading.Lock()

    def run(self, name, deck, outputs=()):
        # one answer at a time: the samples run in threads and share this object's state
        with self.lock:
            return self.answer(name, deck, outputs)

    def answer(self, name, deck, outputs):
        self.names.append(name)
        match = re.search(r"header_seed(\d+)\.spice", deck)
        seed = int(match.group(1)) if match else 0
        self.threshold = self.thresholds.get(seed, 0.0)
        if seed == self.broken_seed:
            self.drop = "early"
        figures = Bisection.run(self, name, deck, outputs)
        self.drop = None
        return figures


def test_samples_side_by_side_keep_each_seed_and_the_statistics(tmp_path):
    # unequal thresholds, so a sample run twice, lost or run on the wrong header shows in the figures
    thresholds = {seed: (seed % 7 - 3) * 0.5e-12 + 0.25e-12 for seed in range(1, characterise.BBPD_SAMPLES + 1)}
    space = SeededBisection(tmp_path, thresholds)
    part = characterise.bbpd_part(space)
    expected = np.array([thresholds[seed] for seed in sorted(thresholds)])
    assert part["offset_samples"] == characterise.BBPD_SAMPLES
    assert part["offset_mean_s"] == pytest.approx(expected.mean(), abs=characterise.BBPD_RESOLUTION / 2)
    assert part["offset_sigma_s"] == pytest.approx(expected.std(ddof=1), rel=0.05, abs=0)
    assert sorted(name for name in space.names if name.startswith("bbpd_seed")) == \
        sorted(f"bbpd_seed{seed}" for seed in thresholds)


def test_a_broken_sample_fails_the_part(tmp_path):
    space = SeededBisection(tmp_path, {}, broken_seed=17)
    with pytest.raises(characterise.CharacteriseError):
        characterise.bbpd_part(space)
