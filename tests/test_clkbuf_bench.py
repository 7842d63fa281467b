"""Known-answer tests of the clkbuf bench's measurements, run on ideal clocks."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "clkbuf.sp"

# The buffer and its switches are replaced by sources: two 2 GHz clocks with 20 ps
# edges that cross mid-supply duty * 500 ps apart, and 1 kohm on the supply. A
# clk_n that stays at 0 has no edges.
STAND_IN = """\
.param vdd=1.2
vsup vdd 0 {vdd}
rsup vdd 0 1k
vclk_p clk_p 0 pulse(0 {vdd} 0.1n 20p 20p {duty_p * 500p - 20p} 500p)
vclk_n clk_n 0 pulse(0 {high_n} 0.35n 20p 20p {duty_n * 500p - 20p} 500p)
.tran 10p 20n
"""


def run_bench(tmp_path, duty_p, duty_n, high_n="{vdd}"):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = tmp_path / "clkbuf_stand_in.sp"
    deck.write_text(f"clkbuf bench measurements on ideal clocks\n.param duty_p={duty_p} duty_n={duty_n}\n"
                    + f".param high_n={high_n}\n"
                    + STAND_IN + control + "\n.end\n")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(duty_pct|power_mw) = (\S+)\s*", line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return result.returncode, figures


@pytest.mark.parametrize("duty_p, duty_n", [(0.47, 0.53), (0.53, 0.47)])
def test_duty_of_each_output_in_order(tmp_path, duty_p, duty_n):
    code, figures = run_bench(tmp_path, duty_p, duty_n)
    assert code == 0
    assert figures["duty_pct"] == pytest.approx([100 * duty_p, 100 * duty_n], abs=0.01)
    assert figures["power_mw"] == pytest.approx([1.44], rel=1e-3)


def test_a_missing_edge_fails_the_run(tmp_path):
    code, figures = run_bench(tmp_path, 0.5, 0.5, high_n=0)
    assert code != 0
    assert figures["duty_pct"] == pytest.approx([50.0], abs=0.01)
    assert "power_mw" not in figures
