"""Known answers for the stack headroom bench: its own .control lines, with the device values set."""

import itertools
import re
import subprocess
from pathlib import Path

import pytest

from deck_control import MeasurementError, control_block

ROOT = Path(__file__).resolve().parents[1]
HEADROOM = ROOT / "benches" / "headroom.sp"
DEVICES = {"mn1": "nfet_01v8_lvt", "mn2": "nfet_01v8", "mp1": "pfet_01v8", "mp2": "pfet_01v8"}


def with_values(block, values):
    """The bench's lines with each device parameter replaced by a number; op runs on a resistor."""
    text = block
    for device, (vds, vdsat, current) in values.items():
        model = DEVICES[device]
        for parameter, value in (("vds", vds), ("vdsat", vdsat), ("id", current)):
            probe = f"@m.xlna.xcg.x{device}.msky130_fd_pr__{model}[{parameter}]"
            if probe not in text and parameter != "id":
                raise MeasurementError(f"the bench no longer reads {probe}")
            text = text.replace(probe, f"({value})")
    return text


def run(block, tmp_path):
    deck = tmp_path / "headroom_case.sp"
    deck.write_text("headroom known answer\nR1 a 0 1k\nV1 a 0 1\n" + block + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasurementError(f"ngspice failed: {log[-400:]}")
    found = re.findall(r"^margin_mv\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasurementError("no single margin_mv printed")
    return float(found[0])


# nMOS: vds and vdsat positive; pMOS: the kit gives vds negative and vdsat positive
NOMINAL = {"mn1": (0.40, 0.20, 3.6e-3), "mn2": (0.35, 0.20, 3.6e-3),
           "mp1": (-0.50, 0.30, -3.6e-3), "mp2": (-0.45, 0.30, -3.6e-3)}


def test_least_margin_of_the_four(tmp_path):
    assert run(with_values(control_block(HEADROOM), NOMINAL), tmp_path) == pytest.approx(150.0, abs=1e-6)


@pytest.mark.parametrize("worst", list(DEVICES))
def test_each_device_can_be_the_worst(worst, tmp_path):
    values = dict(NOMINAL)
    vds, vdsat, current = values[worst]
    # 30 mV of margin on this device, the others at 150 mV or more
    size = vdsat + 0.03
    values[worst] = (size if vds > 0 else -size, vdsat, current)
    assert run(with_values(control_block(HEADROOM), values), tmp_path) == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("order", list(itertools.permutations([40.0, 90.0, 140.0, 190.0])))
def test_unequal_margins_in_any_order(order, tmp_path):
    values = {}
    for (device, (vds, vdsat, current)), margin in zip(NOMINAL.items(), order):
        size = vdsat + margin / 1000
        values[device] = (size if vds > 0 else -size, vdsat, current)
    assert run(with_values(control_block(HEADROOM), values), tmp_path) == pytest.approx(40.0, abs=1e-6)


def test_a_device_in_triode_reads_negative(tmp_path):
    values = dict(NOMINAL)
    values["mp2"] = (-0.25, 0.30, -3.6e-3)
    assert run(with_values(control_block(HEADROOM), values), tmp_path) == pytest.approx(-50.0, abs=1e-6)


def test_a_missing_device_fails(tmp_path):
    values = dict(NOMINAL)
    del values["mp1"]
    with pytest.raises(MeasurementError):
        run(with_values(control_block(HEADROOM), values), tmp_path)


def test_a_deck_without_its_print_fails(tmp_path):
    block = "\n".join(line for line in control_block(HEADROOM).splitlines() if not line.startswith("print"))
    with pytest.raises(MeasurementError):
        run(with_values(block, NOMINAL), tmp_path)
