"""Known answers for the step bench: its own .control lines on a divider whose ratio follows lg."""

import math
from pathlib import Path

import pytest

from deck_control import MeasurementError, control_block, printed_figures

ROOT = Path(__file__).resolve().parents[1]
STEP = ROOT / "benches" / "step.sp"
FIGURES = ("gain_high_db", "gain_low_db", "step_db", "step_170_db", "step_900_db", "step_least_db")


def divider(high, low):
    """INN to OUT through 1 kohm, OUT to ground through a resistor set by lg: gain high at lg=0, low at lg=1."""
    def shunt(gain):
        return 1e12 if gain == 1 else 1e3 * gain / (1 - gain)
    return "\n".join(["step known answer", ".param lg=0", "VIN inn 0 dc 0 ac 1", "R1 inn out 1k",
                      f"R2 out 0 {{{shunt(high)} + ({shunt(low)} - {shunt(high)})*lg}}"])


def run(text, tmp_path):
    deck = tmp_path / "step_case.sp"
    deck.write_text(text + "\n" + control_block(STEP) + "\n.end\n")
    return printed_figures(deck, FIGURES)


@pytest.mark.parametrize("high, low", [(1.0, 0.1), (0.5, 0.25), (0.9, 0.3)])
def test_step_of_a_divider(high, low, tmp_path):
    figures = run(divider(high, low), tmp_path)
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(high), abs=1e-4)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(low), abs=1e-4)
    assert figures["step_db"] == pytest.approx(20 * math.log10(high / low), abs=1e-4)
    # a divider is flat, so the band edges and the least step read the same
    for name in ("step_170_db", "step_900_db", "step_least_db"):
        assert figures[name] == pytest.approx(20 * math.log10(high / low), abs=1e-4)


def test_no_step_reads_zero(tmp_path):
    assert run(divider(0.5, 0.5), tmp_path)["step_db"] == pytest.approx(0.0, abs=1e-9)


def test_a_deck_without_its_print_fails(tmp_path):
    block = "\n".join(line for line in control_block(STEP).splitlines() if not line.startswith("print"))
    deck = tmp_path / "step_case.sp"
    deck.write_text(divider(1.0, 0.1) + "\n" + block + "\n.end\n")
    with pytest.raises(MeasurementError):
        printed_figures(deck, FIGURES)


def test_a_step_that_falls_with_frequency(tmp_path):
    # high gain rolls off through 1 pF against 1 kohm (159 MHz pole) while low gain is flat at 0.1:
    # the least step is at 900 MHz
    text = "\n".join(["step known answer", ".param lg=0", "VIN inn 0 dc 0 ac 1", "R1 inn out 1k",
                      "R2 out 0 {1e12 + (111.111111 - 1e12)*lg}", "C1 out 0 {1p*(1 - lg)}"])
    figures = run(text, tmp_path)
    def db_high(freq):
        return -10 * math.log10(1 + (2 * math.pi * freq * 1e3 * 1e-12) ** 2)
    assert figures["step_170_db"] == pytest.approx(db_high(170e6) + 20, abs=1e-3)
    assert figures["step_900_db"] == pytest.approx(db_high(900e6) + 20, abs=1e-3)
    assert figures["step_least_db"] == pytest.approx(figures["step_900_db"], abs=1e-6)
