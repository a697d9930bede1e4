"""Known answers for the self-test bench's scoring: its own .control lines on ideal waveforms."""

import re
import subprocess
from pathlib import Path

import pytest

from deck_control import MeasurementError, control_block

ROOT = Path(__file__).resolve().parents[1]
PTEST = ROOT / "benches" / "ptest.sp"
STROBES = (1.95e-6, 3.95e-6, 5.95e-6, 6.95e-6, 8.55e-6)
WINDOWS = ("window_off_mv", "window_nofb_mv", "window_fb_mv", "window_fb2_mv", "window_lg_mv")


def pwl_steps(levels, times):
    """PWL that holds levels[0] and steps to levels[k] at times[k-1], with 1 ns edges."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(times, levels, levels[1:]):
        points.append(f"{time:.4e} {before} {time + 1e-9:.4e} {after}")
    return "pwl(" + " ".join(points) + ")"


def circuit(bits, done, windows, vdd=1.8):
    """Sequencer pins and detector nodes as sources: the strobes, the word and the window before each strobe."""
    clock = " ".join(f"{t - 0.2e-9:.5e} 0 {t:.5e} {vdd} {t + 50e-9:.5e} {vdd} {t + 50.2e-9:.5e} 0" for t in STROBES)
    # the window steps to its value 10 ns before each strobe
    detector = pwl_steps([0.0] + [w / 1000 for w in windows], [t - 10e-9 for t in STROBES])
    # OUT swings 0.4 V peak-to-peak until the LG state begins at 7.15 us and 0.1 V after
    lines = [f"VSUP vdd 0 {vdd}", f"VCLK cmpclk 0 pwl(0 0 {clock})",
             "BOUT out 0 v = 0.5 + (time < 7.15e-6 ? 0.2 : 0.05)*sin(2*pi*500e6*time)",
             "VEN en 0 0", "VLG lg 0 0"]
    for index, bit in enumerate(bits):
        lines.append(f"VRES{index} res{index} 0 pwl(0 0 9.2u 0 9.201u {vdd * bit})")
    lines.append(f"VDONE done 0 pwl(0 0 9.2u 0 9.201u {vdd * done})")
    lines += [".subckt detectors", f"VDET vdet 0 {detector}", "VREFD vrefd 0 0", ".ends", "XLNA detectors"]
    return "\n".join(lines)


def run(bits, done, windows, tmp_path):
    deck = tmp_path / "ptest_case.sp"
    deck.write_text("ptest known answer\n" + circuit(bits, done, windows) + "\n" + control_block(PTEST) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasurementError(f"ngspice failed: {log[-400:]}")
    figures = {}
    for name in ("result_word", "bit_errors", "out_fb2_pp", "out_lg_pp") + WINDOWS:
        # a meas line goes on with its from= and to=
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)(?:\s|$)", log, re.M)
        if len(found) != 1:
            raise MeasurementError(f"no single {name} printed")
        figures[name] = float(found[0])
    return figures


@pytest.mark.parametrize("bits, word, errors", [
    ((0, 1, 1, 0, 0), 6, 0),
    ((0, 1, 1, 1, 0), 14, 1),
    ((0, 1, 0, 0, 0), 2, 1),
    ((0, 1, 1, 0, 1), 22, 1),
    ((1, 0, 0, 1, 1), 25, 5),
    ((1, 1, 1, 1, 1), 31, 3),
])
def test_word_and_bit_errors(bits, word, errors, tmp_path):
    figures = run(bits, 1, (-10, 200, 50, -40, -60), tmp_path)
    assert figures["result_word"] == word
    assert figures["bit_errors"] == errors


def test_no_done_counts_every_bit(tmp_path):
    assert run((0, 1, 1, 0, 0), 0, (-10, 200, 50, -40, -60), tmp_path)["bit_errors"] == 5


def test_each_window_is_read_before_its_own_strobe(tmp_path):
    windows = (-12.5, 230.0, 41.0, -33.0, -71.0)
    figures = run((0, 1, 1, 0, 0), 1, windows, tmp_path)
    for name, window in zip(WINDOWS, windows):
        assert figures[name] == pytest.approx(window, abs=0.01)


def test_lg_swing_is_read_in_the_lg_state(tmp_path):
    figures = run((0, 1, 1, 0, 0), 1, (-10, 200, 50, -40, -60), tmp_path)
    assert figures["out_fb2_pp"] == pytest.approx(0.4, rel=0.01)
    assert figures["out_lg_pp"] == pytest.approx(0.1, rel=0.01)
