"""Every band sweep must simulate the band edges, since ngspice's meas judges only simulated points."""

import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BAND_DECKS = ["benches/ac.sp", "benches/noise.sp", "benches/curves.sp"]
EDGES_HZ = (170e6, 200e6, 900e6)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?(hz)?", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def sweep_points(kind, points, start, stop):
    try:
        count = int(points)
    except ValueError:
        raise ValueError(f"not a point count: {points!r}") from None
    start, stop = spice_number(start), spice_number(stop)
    if count < 1 or not 0 < start <= stop:
        raise ValueError(f"empty sweep: {kind} {points} {start} {stop}")
    if kind == "lin":
        return np.linspace(start, stop, count) if count > 1 else np.array([start])
    if kind in ("dec", "oct"):
        base = 10.0 if kind == "dec" else 2.0
        steps = int(np.floor(np.log(stop / start) / np.log(base) * count + 1e-9))
        return start * base ** (np.arange(steps + 1) / count)
    raise ValueError(f"unknown sweep kind {kind!r}")


def band_sweeps(text):
    """Frequencies of every ac and noise analysis in a deck; at least one must be there."""
    sweeps = []
    for line in text.splitlines():
        line = line.strip()
        if re.match(r"(?i)\.?ac\b", line):
            arguments = line.split()[1:]
        elif re.match(r"(?i)\.?noise\b", line):
            # output voltage and input source come first, v(out) or v(out, ref)
            match = re.match(r"(?i)\.?noise\s+v\([^)]*\)\s+\S+\s+(.*)$", line)
            if not match:
                raise ValueError(f"unparsed noise line: {line!r}")
            arguments = match.group(1).split()
        else:
            continue
        if len(arguments) != 4:
            raise ValueError(f"unparsed sweep line: {line!r}")
        sweeps.append((line, sweep_points(*[argument.lower() for argument in arguments])))
    if not sweeps:
        raise ValueError("no ac or noise sweep")
    return sweeps


def missing_edges(points):
    return [edge for edge in EDGES_HZ if not np.any(np.abs(points - edge) <= 1e-3)]


@pytest.mark.parametrize("deck", BAND_DECKS)
def test_band_sweeps_hold_the_edges(deck):
    for line, points in band_sweeps((ROOT / deck).read_text()):
        assert missing_edges(points) == [], f"{deck}: {line}"


@pytest.mark.parametrize("line, missing", [
    ("ac dec 50 100e6 2e9", [170e6, 200e6, 900e6]),
    ("noise v(out) vsrc dec 40 200e6 900e6", [170e6, 900e6]),
    ("ac lin 71 200e6 900e6", [170e6]),
    ("ac lin 74 170meg 900meg", []),
    (".noise v(out, vss) vsrc lin 74 170e6 900e6", []),
])
def test_known_sweeps(line, missing):
    [(_, points)] = band_sweeps(line)
    assert missing_edges(points) == missing


@pytest.mark.parametrize("text", [
    "* no analysis\n.end\n",
    "ac lin 74 170e6\n",
    "ac lin x 170e6 900e6\n",
    "ac log 74 170e6 900e6\n",
    "ac lin 74 900e6 170e6\n",
    "ac lin 0 170e6 900e6\n",
    "noise v(out) vsrc lin 74 170e6 nine\n",
    "noise out vsrc lin 74 170e6 900e6\n",
    "ac lin 74 170e6 900e6 1e9\n",
])
def test_garbled_sweep_fails(text):
    with pytest.raises(ValueError):
        band_sweeps(text)
