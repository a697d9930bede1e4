"""Known answers for the supply-rejection bench: its own .control lines run on RLC paths."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from deck_control import MeasurementError, control_block

ROOT = Path(__file__).resolve().parents[1]
PSRR = ROOT / "benches" / "psrr.sp"
MISSION = ROOT / "benches" / "mission.inc"
BOARD = ROOT / "benches" / "board.inc"

SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50
FIGURES = ["vdd_out_1m_db", "vdd_out_10m_db", "vdd_out_15m_db", "vdd_out_100m_db", "vdd_out_170m_db",
           "vdd_out_600m_db", "vdd_out_900m_db", "vdd_out_band_max_db", "vdd_out_band_max_mhz",
           "vdd_out_max_db", "vdd_out_max_mhz", "oob_peak_db", "oob_peak_mhz", "src_oob_peak_db",
           "src_oob_peak_mhz", "vdd_noise_max_nv", "vdd_noise_max_mhz"]
SPOTS = {"vdd_out_1m_db": 1e6, "vdd_out_10m_db": 10e6, "vdd_out_15m_db": 15e6, "vdd_out_100m_db": 100e6,
         "vdd_out_170m_db": 170e6, "vdd_out_600m_db": 600e6, "vdd_out_900m_db": 900e6}


# the bench's lines

def sweeps(block):
    """Frequency points of the block's ac and noise sweeps, in the order that they run."""
    points = []
    for kind, count, start, stop in re.findall(r"(?m)^(?:ac|noise v\(out\) vsrc) (dec|lin) (\d+) (\S+) (\S+)\s*$",
                                               block):
        count, start, stop = int(count), float(start), float(stop)
        if kind == "lin":
            points.append(np.linspace(start, stop, count))
        else:
            # ngspice spreads the points evenly so that the last one falls on the stop frequency
            decades = math.log10(stop / start)
            points.append(np.geomspace(start, stop, int(decades * count + 1e-9) + 1))
    if len(points) != 4:
        raise MeasurementError(f"{len(points)} sweeps: expected the supply's two, the signal's and the noise's")
    return points


# known-answer circuits
#
# OUT is the sum of three paths: VDD through a series-RLC low-pass, the pad through
# a low-pass resonance (glp) and a band-pass (gbp), and the noise of RN. The pad
# sits at half the source EMF, since RS and RIN are equal and E1 buffers the pad.
# RN is the only noisy resistor and runs at 290 K, so F comes from RN alone.

CIRCUIT = """psrr known answer
.temp 16.85
VDD vdd 0 dc 1.8 ac 1
VSRC src 0 dc 0 ac 1
R1 vdd a1 {r1} noisy=0
L1 a1 a2 {l1}
C1 a2 0 {c1}
RS src inn 50 noisy=0
RIN inn 0 50 noisy=0
E1 b1 0 inn 0 1
R2 b1 b2 {r2} noisy=0
L2 b2 b3 {l2}
C2 b3 0 {c2}
L3 b1 p1 {l3}
C3 p1 p2 {c3}
R3 p2 0 {r3} noisy=0
RN n 0 {rn}
EA s1 0 a2 0 1
EB s2 s1 b3 0 {glp}
EC s3 s2 p2 0 {gbp}
ED out s3 n 0 1
"""


def resonance(f0, q, resistance=50.0):
    """Inductance and capacitance for a series RLC of that resonance and Q."""
    inductance = q * resistance / (2 * math.pi * f0)
    return inductance, 1 / ((2 * math.pi * f0) ** 2 * inductance)


def case(supply, lowpass, bandpass, glp, gbp, rn):
    l1, c1 = resonance(*supply)
    l2, c2 = resonance(*lowpass)
    l3, c3 = resonance(*bandpass)
    return {"r1": 50.0, "l1": l1, "c1": c1, "r2": 50.0, "l2": l2, "c2": c2, "l3": l3, "c3": c3,
            "r3": 50.0, "glp": glp, "gbp": gbp, "rn": rn}


def lowpass(freq, r, l, c):
    w = 2 * np.pi * freq
    return 1 / (1 - w**2 * l * c + 1j * w * r * c)


def supply_gain(v, freq):
    return lowpass(freq, v["r1"], v["l1"], v["c1"])


def pad_gain(v, freq):
    w = 2 * np.pi * freq
    bandpass = v["r3"] / (v["r3"] + 1j * w * v["l3"] + 1 / (1j * w * v["c3"]))
    return v["glp"] * lowpass(freq, v["r2"], v["l2"], v["c2"]) + v["gbp"] * bandpass


def allowed_noise(v, freq):
    source = np.abs(pad_gain(v, freq)) / 2
    factor = 1 + 4 * 1.380649e-23 * 290 * v["rn"] / (source**2 * SOURCE_NOISE)
    return np.sqrt((10**0.01 - 1) * factor * SOURCE_NOISE) * source / np.abs(supply_gain(v, freq))


def db(value):
    return 20 * np.log10(np.abs(value))


def expected(v, block):
    wide, band, signal, noise_band = sweeps(block)
    answer = {name: float(db(supply_gain(v, hz))) for name, hz in SPOTS.items()}

    supply_band = db(supply_gain(v, band))
    answer["vdd_out_band_max_db"] = supply_band.max()
    answer["vdd_out_band_max_mhz"] = band[supply_band.argmax()] / 1e6
    every = np.concatenate([wide, band])
    supply_every = db(supply_gain(v, every))
    answer["vdd_out_max_db"] = supply_every.max()
    answer["vdd_out_max_mhz"] = every[supply_every.argmax()] / 1e6

    outside = signal[(signal < 170e6) | (signal > 900e6)]
    for prefix, gain in (("oob", pad_gain(v, outside)), ("src_oob", pad_gain(v, outside) / 2)):
        answer[f"{prefix}_peak_db"] = db(gain).max()
        answer[f"{prefix}_peak_mhz"] = outside[db(gain).argmax()] / 1e6

    noise = allowed_noise(v, noise_band)
    answer["vdd_noise_max_nv"] = 1e9 * noise.min()
    answer["vdd_noise_max_mhz"] = noise_band[noise.argmin()] / 1e6
    return answer


# running the bench's measurement

def read_figures(log):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)(?:\s|$)", log)
        if len(found) != 1:
            raise MeasurementError(f"{len(found)} values of {name} printed")
        figures[name] = float(found[0])
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{name} = {found[0]}")
    return figures


def measure(values, folder, block=None):
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on PATH")
    deck = folder / "psrr_case.sp"
    deck.write_text(CIRCUIT.format(**values) + (block or control_block(PSRR)) + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise MeasurementError("ngspice ran longer than 120 s") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?i)\berror\b", log):
        raise MeasurementError(f"ngspice failed on {deck.name}:\n{log[-2000:]}")
    return read_figures(log)


def check(figures, answer):
    for name in FIGURES:
        if name.endswith("_mhz"):
            assert figures[name] == pytest.approx(answer[name], rel=1e-3), name
        elif name in SPOTS:
            # meas interpolates the dB curve between sweep points
            assert figures[name] == pytest.approx(answer[name], abs=0.02), name
        else:
            assert figures[name] == pytest.approx(answer[name], rel=1e-3, abs=1e-3), name


# Supply resonance at 12 MHz (Q 5) below the band; the pad path has its low-pass
# peak at 17 MHz, 6 dB under the band-pass peak at 500 MHz, so an out-of-band
# figure that took in the band would read the larger one.
BELOW = case(supply=(12e6, 5), lowpass=(17e6, 4), bandpass=(500e6, 3), glp=1, gbp=8, rn=100)

# Supply resonance at 400 MHz (Q 3) inside the band; the pad path peaks above it at 1.5 GHz.
INSIDE = case(supply=(400e6, 3), lowpass=(1.5e9, 4), bandpass=(500e6, 1.5), glp=1, gbp=4, rn=30)


def test_supply_peak_below_the_band(tmp_path):
    figures, answer = measure(BELOW, tmp_path), expected(BELOW, control_block(PSRR))
    assert 10 < answer["vdd_out_max_mhz"] < 15 and answer["vdd_out_band_max_mhz"] == 170
    assert answer["oob_peak_mhz"] < 20 and db(pad_gain(BELOW, 500e6)) - answer["oob_peak_db"] > 5
    check(figures, answer)


def test_supply_peak_inside_the_band(tmp_path):
    figures, answer = measure(INSIDE, tmp_path), expected(INSIDE, control_block(PSRR))
    assert 170 < answer["vdd_out_band_max_mhz"] < 900
    assert 170 < answer["vdd_out_max_mhz"] < 900
    assert answer["oob_peak_mhz"] > 900
    check(figures, answer)


def test_sweeps_hold_the_exact_band_points():
    _, band, _, noise_band = sweeps(control_block(PSRR))
    for hz in (170e6, 600e6, 900e6):
        assert np.any(np.isclose(band, hz, rtol=0, atol=1))
    # the noise figure divides by the band sweep's supply gain point by point
    np.testing.assert_allclose(noise_band, band)


def test_the_sources_that_the_bench_alters_exist():
    assert re.search(r"(?m)^VDD VDD VSS \{vdd\}\s*$", MISSION.read_text())
    assert re.search(r"(?m)^VSRC src src2 .*\bac \{srcac\}", BOARD.read_text())
    # the second tone generator in series carries no AC source of its own
    assert re.search(r"(?m)^VSRC2 src2 VSS dc 0 sin\(", BOARD.read_text())
    block = control_block(PSRR)
    assert re.search(r"(?m)^alter vdd acmag = 1$", block) and re.search(r"(?m)^alter vsrc acmag = 0$", block)


def test_bench_that_prints_no_noise_figure_fails(tmp_path):
    block, count = re.subn(r"(?m)^print vdd_noise_max_nv.*\n", "", control_block(PSRR))
    assert count == 1
    with pytest.raises(MeasurementError, match="0 values of vdd_noise_max_nv"):
        measure(BELOW, tmp_path, block)


def test_supply_left_on_in_the_signal_path_is_caught(tmp_path):
    block, count = re.subn(r"(?m)^alter vdd acmag = 0\n", "", control_block(PSRR))
    assert count == 1
    with pytest.raises(AssertionError):
        check(measure(BELOW, tmp_path, block), expected(BELOW, control_block(PSRR)))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasurementError, match="not on PATH"):
        measure(BELOW, tmp_path)
