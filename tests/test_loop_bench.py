"""Known answers for the loop bench's double injection, run on loops of ideal parts."""

import difflib
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from deck_control import MeasurementError, control_block, patched_bench, printed_figures

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "benches" / "loop.sp"
CASES = ROOT / "tests" / "cases"
PLANTED = ["loop_ti_sign.patch", "loop_tv_sign.patch"]
FIGURES = ("ugf_hz", "phase_deg", "dc_gain_db", "pm_deg")
CURVES = "loop_curves.txt"


# the bench's own lines

def netlist_lines(path):
    text = re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$", "", path.read_text())
    return [line for line in text.splitlines()[1:] if line.strip() and not line.startswith("*")]


def injection(path):
    """VINJ, IINJ and the .param line with vac and iac, as the bench has them."""
    picked = []
    for pattern in (r"VINJ\s", r"IINJ\s", r"\.param\s.*\bvac="):
        found = [line for line in netlist_lines(path) if re.match(pattern, line, re.I)]
        if len(found) != 1:
            raise MeasurementError(f"{path.name}: {len(found)} lines match {pattern!r}")
        picked += found
    return "\n".join(picked)


def with_curves(block):
    block, count = re.subn(r"(?im)^\.endc\s*$", f"wrdata {CURVES} tt ti ac1.tv\n.endc", block)
    if count != 1:
        raise MeasurementError(f"{count} .endc lines")
    return block


# known-answer loops
#
# OUTDS is the forward side, loaded by RL || CL like the OTA's sense input. E
# buffers with an RC each set the inner poles, and G1 draws gm times the last
# pole's node from OUTD, which RS || CS loads like the stage output. Closed at
# the injection point, T = gm H / (Ys + Yl). Breaking it with VINJ gives
# Tv = (gm H + Yl) / Ys and with IINJ gives Ti = (gm H + Ys) / Yl.

def circuit(case):
    lines = ["loop known answer", "VVSS VSS 0 0", f"RL OUTDS VSS {case['rl']}", f"RS OUTD VSS {case['rs']}"]
    if case["cl"]:
        lines.append(f"CL OUTDS VSS {case['cl']}")
    if case["cs"]:
        lines.append(f"CS OUTD VSS {case['cs']}")
    node = "OUTDS"
    for index, pole in enumerate(case["poles"], 1):
        lines += [f"E{index} b{index} VSS {node} VSS 1", f"R{index} b{index} p{index} 1k",
                  f"C{index} p{index} VSS {1 / (2 * np.pi * 1e3 * pole):.9e}"]
        node = f"p{index}"
    lines.append(f"G1 OUTD VSS {node} VSS {case['gm']}")
    return "\n".join(lines) + "\n"


def loop_gains(case, freq):
    """Tv, Ti and T of a case, in closed form."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    source = 1 / case["rs"] + 1j * omega * case["cs"]
    load = 1 / case["rl"] + 1j * omega * case["cl"]
    forward = case["gm"] * np.ones_like(freq, dtype=complex)
    for pole in case["poles"]:
        forward /= 1 + 1j * freq / pole
    return (forward + load) / source, (forward + source) / load, forward / (source + load)


def crossover(case, low=10e3, high=1e9):
    """Unity-gain frequency and phase margin of a case, in closed form."""
    def gain(freq):
        return abs(loop_gains(case, [freq])[2][0])
    assert gain(low) > 1 > gain(high)
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 else (low, middle)
    phase = np.degrees(np.angle(loop_gains(case, [low])[2][0]))
    assert -180 < phase < 0
    return low, 180 + phase


def loop_case(gm, rs, rl, cs=0.0, cl=0.0, poles=()):
    return {"gm": gm, "rs": rs, "rl": rl, "cs": cs, "cl": cl, "poles": poles}


# A 5 mS transconductor into 1 kohm || 10 kohm, so T = 4.545. The stiff side at
# OUTD gives Tv = 5.1 and Ti = 60, and swapping the two resistors swaps them.
# The 10 MHz pole gives a crossing for the bench's meas lines.
STIFF_RETURN = loop_case(5e-3, 1e3, 10e3, poles=(10e6,))
SOFT_RETURN = loop_case(5e-3, 10e3, 1e3, poles=(10e6,))

# Close to the bench: 480 ohm at OUTD against 10 kohm into 0.46 pF, two inner
# poles, crossing at 1.7 MHz with 67.6 deg of margin.
TWO_POLE = loop_case(0.2, 480, 10e3, cs=0.1e-12, cl=0.46e-12, poles=(20e3, 4e6))

KNOWN = {"stiff_return": STIFF_RETURN, "soft_return": SOFT_RETURN, "two_pole": TWO_POLE}


# running the bench's measurement

def measure(case, folder, deck=LOOP):
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on PATH")
    run = folder / "loop_case.sp"
    run.write_text(circuit(case) + injection(deck) + "\n" + with_curves(control_block(deck)) + "\n.end\n")
    (folder / CURVES).unlink(missing_ok=True)
    figures = printed_figures(run, FIGURES)

    if not (folder / CURVES).is_file():
        raise MeasurementError("no loop gain curves written")
    data = np.loadtxt(folder / CURVES, ndmin=2)
    if data.shape[1] != 9 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"garbled loop gain curves of shape {data.shape}")
    freq = data[:, 0]
    if not (np.array_equal(freq, data[:, 3]) and np.array_equal(freq, data[:, 6])):
        raise MeasurementError("the two injections ran on different frequencies")
    curves = {name: data[:, column] + 1j * data[:, column + 1] for name, column in (("tt", 1), ("ti", 4), ("tv", 7))}
    return figures, freq, curves


def worst_error(measured, expected):
    return float(np.max(np.abs(measured - expected) / np.abs(expected)))


def check(case, folder, deck=LOOP):
    figures, freq, curves = measure(case, folder, deck)
    voltage, current, loop = loop_gains(case, freq)
    assert freq.min() <= 10e3 and freq.max() >= 1e9

    for name, expected in (("tt", loop), ("tv", voltage), ("ti", current)):
        error = worst_error(curves[name], expected)
        assert error < 0.005, f"{name} is {error:.2%} off its closed form"

    ugf, margin = crossover(case)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.005)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(180 + figures["phase_deg"], abs=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(abs(loop_gains(case, [10e3])[2][0])), abs=0.01)


def planted(name, folder):
    """The bench with a deliberate test bug, patched in a copy."""
    return patched_bench(LOOP, CASES / name, folder)


# tests

def test_closed_forms_combine_to_the_loop_gain():
    # Middlebrook's combination of the two broken-loop gains gives back the closed form
    for case in KNOWN.values():
        freq = np.geomspace(10e3, 1e9, 50)
        voltage, current, loop = loop_gains(case, freq)
        np.testing.assert_allclose((voltage * current - 1) / (voltage + current + 2), loop, rtol=1e-9)


def test_cases_hold_the_gains_they_claim():
    voltage, current, loop = loop_gains(STIFF_RETURN, [0.0])
    assert (voltage[0], current[0], loop[0]) == pytest.approx((5.1, 60.0, 50 / 11))
    voltage, current, loop = loop_gains(SOFT_RETURN, [0.0])
    assert (voltage[0], current[0], loop[0]) == pytest.approx((60.0, 5.1, 50 / 11))
    ugf, margin = crossover(TWO_POLE)
    assert ugf == pytest.approx(1.69e6, rel=0.01) and margin == pytest.approx(67.6, abs=0.1)


@pytest.mark.parametrize("name", sorted(KNOWN))
def test_known_loop_gain(tmp_path, name):
    check(KNOWN[name], tmp_path)


def test_injection_point_is_the_sense_input():
    # OUTDS carries only the OTA's sense input and the two injections
    users = sorted(line.split()[0].upper() for line in netlist_lines(LOOP) if "OUTDS" in line.upper().split())
    assert users == ["IINJ", "VINJ", "XOPL"]
    assert re.search(r"(?m)^XOPL OUTDS ", LOOP.read_text())
    assert re.search(r"(?m)^XCG \S+ \S+ OUTD ", LOOP.read_text())


@pytest.mark.parametrize("patch", PLANTED)
@pytest.mark.parametrize("name", sorted(KNOWN))
def test_planted_sign_bug_is_caught(tmp_path, patch, name):
    deck = planted(patch, tmp_path)
    changed = [line for line in difflib.ndiff(LOOP.read_text().splitlines(), deck.read_text().splitlines())
               if line[:1] in "+-"]
    assert len(changed) == 2, changed
    with pytest.raises(AssertionError):
        check(KNOWN[name], tmp_path, deck)


@pytest.mark.parametrize("line, named", [(r"(?m)^print pm_deg\n", "pm_deg"), (r"(?m)^IINJ .*\n", "IINJ")])
def test_bench_without_a_needed_line_fails(tmp_path, line, named):
    deck = tmp_path / "loop.sp"
    text, count = re.subn(line, "", LOOP.read_text())
    assert count == 1
    deck.write_text(text)
    with pytest.raises(MeasurementError, match=named):
        measure(STIFF_RETURN, tmp_path, deck)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not on PATH"):
        measure(STIFF_RETURN, tmp_path)
