"""Known-answer tests of the div bench's measurements, run on ideal clock edges."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "div.sp"

# The divider is replaced by sources. rst_n crosses mid-supply 50 ps after trel, div
# rises first_cycles DCO cycles later and then every period cycles, and clk125 is
# high until 8 cycles before that edge and then toggles every 8 cycles (+ skew).
# first_cycles moves by step with each of the bench's release phases (0.125 ns apart).
DEFAULTS = {"vdd": "1.2", "fin": "2.4e9", "trel": "8.1n", "first": "16.2", "step": "0", "period": "32",
            "skew": "0", "div_low": "0", "clk_high": "{vdd}"}
STAND_IN = """\
.param t_first={trel + 50p + (first + step * (trel - 8.1n) / 0.125n) / fin}
vhalf half 0 {vdd/2}
vdut vdd_div 0 {vdd}
rdut vdd_div 0 4k
vrst rst_n 0 pwl(0 0 0.5n 0 0.6n {vdd} 3n {vdd} 3.1n 0 {trel} 0 {trel+100p} {vdd})
vdiv div 0 pulse({div_low} {vdd} {t_first - 10p} 20p 20p {period / (2 * fin) - 20p} {period / fin})
vclk clk125 0 pulse({clk_high} {vdd - clk_high} {t_first - 8 / fin + skew - 10p} 20p 20p {8 / fin - 20p} {16 / fin})
"""


def control_block():
    text = BENCH.read_text()
    start, end = text.index(".control"), text.index(".endc") + len(".endc")
    return text[start:end]


def run_bench(tmp_path, **params):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    values = {**DEFAULTS, **{name: str(value) for name, value in params.items()}}
    lines = [f".param {name}={value}" for name, value in values.items()] + [STAND_IN]
    deck = tmp_path / "div_stand_in.sp"
    deck.write_text("div bench measurements on ideal edges\n" + "\n".join(lines) + "\n" + control_block() + "\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_clean_divider_gives_known_figures(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["ratio"] == 32
    assert figures["edge_order"] == 1
    assert figures["first_edge_cycles"] == pytest.approx(16.2, abs=0.02)
    assert figures["clk125_fall_before_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["clk125_fall_after_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["clk125_skew_ps"] == pytest.approx(0.0, abs=2)
    assert figures["supply_ua"] == pytest.approx(300.0, rel=0.01)


@pytest.mark.parametrize("first, step, worst", [
    (16.4, -0.2, 16.4),   # worst at the first phase, late
    (16.1, -0.2, 15.5),   # worst at the last phase, early
    (15.6, 0.2, 15.6),    # worst at the first phase, early
    (15.9, 0.2, 16.5),    # worst at the last phase, late
])
def test_first_edge_takes_the_phase_furthest_from_16(tmp_path, first, step, worst):
    figures = run_bench(tmp_path, first=first, step=step)
    assert figures["first_edge_cycles"] == pytest.approx(worst, abs=0.02)


def test_late_clk125_breaks_edge_order(tmp_path):
    figures = run_bench(tmp_path, skew="{0.3 / fin}")
    assert figures["ratio"] == 32
    assert figures["edge_order"] == 0


def test_inverted_clk125_breaks_edge_order(tmp_path):
    figures = run_bench(tmp_path, clk_high=0)
    assert figures["edge_order"] == 0


def test_divide_by_31_is_caught(tmp_path):
    figures = run_bench(tmp_path, period=31)
    assert figures["ratio"] == 31
    assert figures["edge_order"] == 0


def test_first_edge_two_cycles_late_breaks_edge_order(tmp_path):
    figures = run_bench(tmp_path, first=18.2)
    assert figures["edge_order"] == 0
    assert figures["first_edge_cycles"] == pytest.approx(18.2, abs=0.02)


def test_div_stuck_high_fails(tmp_path):
    figures = run_bench(tmp_path, div_low="{vdd}")
    assert figures["edge_order"] == 0
    assert figures["ratio"] != 32


def test_missing_div_fails(tmp_path):
    figures = run_bench(tmp_path, period=1e6, first=1e6)
    assert figures.get("edge_order") != 1
    assert figures.get("ratio") != 32
