"""Known answers for the two-tone bench: its own .control lines run on a polynomial amplifier."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from deck_control import MeasurementError, control_block

ROOT = Path(__file__).resolve().parents[1]
TWOTONE = ROOT / "benches" / "twotone.sp"
BOARD = ROOT / "benches" / "board.inc"

# The pad sits at half the source EMF (RS into an equal RIN), and OUT = G1 v + A2 v^2 + A3 v^3
# (products written out: ngspice's ^ takes the magnitude of a negative base)
# around a 0.7 V rest. Per tone of amplitude v at the pad, available power v^2/100 W, the
# products are A2 v^2 (difference and sum) and 3/4 A3 v^3 (each side). The gain mode reaches the
# control lines as the bench's .csparam of board.inc's lg.
G1, A2, A3 = 10.0, 50.0, -30.0
CIRCUIT = f"""two-tone known answer
.param lg=0
.csparam lg_mode={{lg}}
VSRC src src2 dc 0 sin(0 0 500e6)
VSRC2 src2 0 dc 0 sin(0 0 610e6)
RS src inn 50
RIN inn 0 50
BOUT out 0 v = 0.7 + {G1}*v(inn) + {A2}*v(inn)*v(inn) + {A3}*v(inn)*v(inn)*v(inn)
ROUT out 0 1k
"""

FIGURES = ["level_mid_dbm", "fund_mid_dbv", "fund_slope", "im3_low_slope", "im3_high_slope", "im2_diff_slope",
           "im2_sum_slope", "iip3_low_dbm", "iip3_high_dbm", "iip2_diff_dbm", "iip2_sum_dbm", "iip3_dbm", "iip2_dbm"]


def dbm(watts):
    return 10 * math.log10(watts * 1e3)


def run(tmp_path, circuit):
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on PATH")
    deck = tmp_path / "twotone.sp"
    deck.write_text(circuit + control_block(TWOTONE) + "\n.end\n")
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600)
    if log.returncode:
        raise MeasurementError(f"ngspice failed: {log.stderr[-400:]}")
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log.stdout))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {missing}")
    return {name: float(found[name]) for name in FIGURES}


@pytest.fixture(scope="module", params=[0, 1], ids=["high_gain", "low_gain"])
def figures(request, tmp_path_factory):
    lg = request.param
    result = run(tmp_path_factory.mktemp(f"twotone_lg{lg}"), CIRCUIT.replace(".param lg=0", f".param lg={lg}"))
    return dict(result, lg=lg)


def test_the_board_has_both_tone_sources():
    board = BOARD.read_text()
    assert re.search(r"(?m)^VSRC src src2 ", board) and re.search(r"(?m)^VSRC2 src2 VSS ", board)


def test_slopes(figures):
    assert figures["fund_slope"] == pytest.approx(1, abs=0.01)
    for name in ("im3_low_slope", "im3_high_slope"):
        assert figures[name] == pytest.approx(3, abs=0.05)
    for name in ("im2_diff_slope", "im2_sum_slope"):
        assert figures[name] == pytest.approx(2, abs=0.05)


def test_levels_follow_the_mode(figures):
    assert figures["level_mid_dbm"] == (-25 if figures["lg"] else -35)


def test_fundamental(figures):
    pad = math.sqrt(10 ** (figures["level_mid_dbm"] / 10) * 1e-3 * 100)
    assert figures["fund_mid_dbv"] == pytest.approx(20 * math.log10(G1 * pad), abs=0.05)


def test_intercepts(figures):
    iip3 = dbm(4 * G1 / (3 * abs(A3)) / 100)
    iip2 = dbm((G1 / A2) ** 2 / 100)
    for name in ("iip3_low_dbm", "iip3_high_dbm", "iip3_dbm"):
        assert figures[name] == pytest.approx(iip3, abs=0.1)
    for name in ("iip2_diff_dbm", "iip2_sum_dbm", "iip2_dbm"):
        assert figures[name] == pytest.approx(iip2, abs=0.1)


def test_worst_side_is_reported(tmp_path):
    # the square term through a 100 MHz low-pass: the 1210 MHz sum product falls by about
    # 22 dB while the 10 MHz difference product keeps its level, so iip2 follows the difference
    tilted = CIRCUIT.replace(f"+ {A2}*v(inn)*v(inn) ", "+ v(sqf) ")
    tilted += f"BSQ sq 0 v = {A2}*v(inn)*v(inn)\nRSQ sq sqf 1k\nCSQ sqf 0 1.59p\n"
    result = run(tmp_path, tilted)
    assert result["iip2_diff_dbm"] == pytest.approx(dbm((G1 / A2) ** 2 / 100), abs=0.2)
    assert result["iip2_sum_dbm"] > result["iip2_diff_dbm"] + 15
    assert result["iip2_dbm"] == pytest.approx(result["iip2_diff_dbm"], abs=1e-6)
