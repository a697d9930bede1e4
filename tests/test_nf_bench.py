"""Known answers for the noise bench's NF measurement, run on passive circuits."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from deck_control import MeasurementError, control_block, patched_bench

ROOT = Path(__file__).resolve().parents[1]
NOISE = ROOT / "benches" / "noise.sp"
CURVES = ROOT / "benches" / "curves.sp"
BOARD = ROOT / "benches" / "board.inc"
CASES = ROOT / "tests" / "cases"
DOUBLED = ROOT / "tests" / "faults" / "nf_norm_doubled.patch"

RS = 50.0
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# deck text

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def element_values(path):
    values = {}
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0].lower() in "rcl":
            values[fields[0].lower()] = spice_number(fields[3])
    return values


def source_resistor(path):
    lines = [line for line in path.read_text().splitlines() if line.split()[:1] == ["RS"]]
    if len(lines) != 1:
        raise MeasurementError(f"{path.name}: {len(lines)} RS lines")
    return lines[0]


def case_deck(case, noise_deck):
    # The case's source resistor is swapped for the board's own line, so that
    # the cases test the RS that the amplifier benches see.
    text, count = re.subn(r"(?m)^RS .*$", lambda _: source_resistor(BOARD), case.read_text())
    if count != 1:
        raise MeasurementError(f"{case.name}: {count} RS lines")
    text, count = re.subn(r"(?im)^\.end\s*\Z", "", text)
    if count != 1:
        raise MeasurementError(f"{case.name} does not end with .end")
    control = control_block(noise_deck)
    control = re.sub(r"(?im)^\.endc\s*$", "wrdata nf.txt nf\n.endc", control)
    return f"{text}\n{control}\n.end\n"


# running the bench's measurement

def read_figure(log, name="nf_max_db"):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise MeasurementError(f"{len(values)} values of {name} printed")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{name} = {values[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {values[0]}")
    return value


def measure(case, folder, noise_deck=NOISE):
    """nf_max_db and the NF curve from noise_deck's own control block run on a case circuit."""
    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on PATH")
    deck = folder / f"{case.stem}_run.sp"
    deck.write_text(case_deck(case, noise_deck))
    curve_file = folder / "nf.txt"
    curve_file.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice ran longer than 60 s on {deck.name}") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?i)\berror\b", log):
        raise MeasurementError(f"ngspice failed on {deck.name}:\n{log}")
    figure = read_figure(log)
    if not curve_file.is_file():
        raise MeasurementError(f"no NF curve written:\n{log}")
    curve = np.loadtxt(curve_file, ndmin=2)
    if curve.shape[1] != 2 or len(curve) < 10 or not np.all(np.isfinite(curve)):
        raise MeasurementError(f"garbled NF curve of shape {curve.shape}")
    return figure, curve[:, 0], curve[:, 1]


# known answers from the element values

def db10(ratio):
    return 10 * np.log10(ratio)


def pad_loss_db(values):
    """Available-power loss of the pi pad between 50 ohm ends, equal to its NF at 290 K."""
    gain, resistance = values["r1"] / (RS + values["r1"]), RS * values["r1"] / (RS + values["r1"])
    resistance += values["r2"]
    gain *= values["r3"] / (resistance + values["r3"])
    resistance = resistance * values["r3"] / (resistance + values["r3"])
    return -db10(gain**2 * RS / resistance)


def low_edge_nf_db(values, freq):
    # noise of the series impedance R || C, referred straight to the source
    impedance = values["rn"] / (1 + 2j * np.pi * freq * values["rn"] * values["cn"])
    return db10(1 + impedance.real / RS)


def high_edge_nf_db(values, freq):
    # noise current of the shunt branch R + C, referred to the source through RS
    admittance = 1 / (values["rn"] + 1 / (2j * np.pi * freq * values["cn"]))
    return db10(1 + admittance.real * RS)


def check_pad(folder, noise_deck=NOISE):
    case = CASES / "nf_pad.sp"
    loss = pad_loss_db(element_values(case))
    figure, freq, nf = measure(case, folder, noise_deck)
    assert loss == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert freq.min() <= 200e6 and freq.max() >= 900e6
    assert np.all(np.abs(nf - loss) < 0.05), f"NF {nf.min():.3f}..{nf.max():.3f} dB against a loss of {loss:.3f} dB"
    assert figure == pytest.approx(loss, abs=0.05)


def check_edges(folder, name, expected, worst_hz, noise_deck=NOISE):
    case = CASES / name
    values = element_values(case)
    figure, freq, nf = measure(case, folder, noise_deck)
    other_hz = 900e6 if worst_hz == 200e6 else 200e6
    edge = {hz: float(expected(values, hz)) for hz in (170e6, 200e6, 900e6)}

    # The low-edge case also reads higher at 170 MHz than at 200 MHz, so a
    # maximum that took in the points below the NF band would be caught.
    assert edge[worst_hz] - edge[other_hz] > 1.0
    if worst_hz == 200e6:
        assert edge[170e6] - edge[200e6] > 0.1

    np.testing.assert_allclose(nf, expected(values, freq), atol=0.01)
    for hz in (200e6, 900e6):
        assert nf[np.isclose(freq, hz, rtol=0, atol=1e-3)] == pytest.approx([edge[hz]], abs=0.01)
    assert figure == pytest.approx(edge[worst_hz], abs=0.01)


KNOWN_ANSWERS = {
    "pad": check_pad,
    "low_edge": lambda folder, noise_deck=NOISE: check_edges(
        folder, "nf_low_edge.sp", low_edge_nf_db, 200e6, noise_deck),
    "high_edge": lambda folder, noise_deck=NOISE: check_edges(
        folder, "nf_high_edge.sp", high_edge_nf_db, 900e6, noise_deck),
}


# tests

def test_attenuator_nf_equals_its_loss(tmp_path):
    check_pad(tmp_path)


def test_worst_nf_at_the_low_edge(tmp_path):
    KNOWN_ANSWERS["low_edge"](tmp_path)


def test_worst_nf_at_the_high_edge(tmp_path):
    KNOWN_ANSWERS["high_edge"](tmp_path)


def test_curves_take_the_same_nf(tmp_path):
    lines = [[line.strip() for line in path.read_text().splitlines() if line.strip().startswith("let nf =")]
             for path in (NOISE, CURVES)]
    assert len(lines[0]) == 1 and lines[0] == lines[1]


def test_circuit_without_the_source_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ngspice failed"):
        measure(CASES / "nf_no_source.sp", tmp_path)


def test_bench_that_prints_no_figure_fails(tmp_path):
    deck = tmp_path / "noise.sp"
    text, count = re.subn(r"(?m)^print nf_max_db\n", "", NOISE.read_text())
    assert count == 1
    deck.write_text(text)
    with pytest.raises(MeasurementError, match="0 values"):
        measure(CASES / "nf_pad.sp", tmp_path, deck)


def test_bench_without_a_control_block_fails(tmp_path):
    deck = tmp_path / "noise.sp"
    deck.write_text(re.sub(r"(?im)^\.control\s*$", "", NOISE.read_text()))
    with pytest.raises(MeasurementError, match="control"):
        measure(CASES / "nf_pad.sp", tmp_path, deck)


@pytest.mark.parametrize("log", ["", "nf_max_db = nan\n", "nf_max_db = \n", "nf_max_db = 4.1x\n",
                                 "nf_max_db = 4.1\nnf_max_db = 4.2\n", "nf_max = 4.1\n"])
def test_garbled_figure_fails(log):
    with pytest.raises(MeasurementError):
        read_figure(log)


@pytest.mark.parametrize("name", sorted(KNOWN_ANSWERS))
def test_doubled_normalisation_is_caught(tmp_path, name):
    patched = patched_bench(NOISE, DOUBLED, tmp_path)
    assert patched.read_text() != NOISE.read_text()

    with pytest.raises(AssertionError):
        KNOWN_ANSWERS[name](tmp_path, patched)
