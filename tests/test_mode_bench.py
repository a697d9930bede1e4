"""Known answers for the mode bench: its own .control lines on a circuit of behavioural sources that
change mode at 100 ns, from high gain to low gain in the first run and back in the second."""

import math
from pathlib import Path

import pytest

from deck_control import control_block, run_figures

ROOT = Path(__file__).resolve().parents[1]
MODE = ROOT / "benches" / "mode.sp"

# node as the stand-in names it -> (high-gain value, low-gain value)
NODES = {
    "outd": (0.72, 0.72), "vref": (0.72, 0.72), "vgn": (0.75, 0.75), "vcn": (1.28, 1.28),
    "vcp": (0.10, 0.10), "vbf": (0.90, 0.90), "vgp": (0.77, 0.78), "vmid": (0.72, 0.72),
}
INNER = {"vcns": (1.28, 0.0), "vcps": (0.10, 1.8), "gf": (0.95, 0.15)}
GATE, OUT = (1.50, 1.50), (0.73, 0.73)
STACK = (3.6e-3, 1.44e-3)
EVENT_NS, RUN_NS = 100.0, 5000.0
# the last sample out of band lies up to one 2 ns step before the exact crossing
STEP_NS = 2.5

# 1 after the mode change in low gain, 0 in high gain; lg is the mode the run starts in
LOW_NOW = "(lg + (1 - 2*lg)*(time > 100n ? 1 : 0))"


def source(name, node, values, step=0.0, tau=100.0, in_run=None):
    """A B-source at its mode's value, plus a step that decays from the change (in_run: 0 for the
    high-to-low run alone, 1 for the low-to-high run alone, None for both)."""
    high, low = values
    expression = f"{high} + ({low} - {high})*{LOW_NOW}"
    if step:
        gate = "1" if in_run is None else f"(lg == {in_run} ? 1 : 0)"
        expression += f" + {gate}*{step}*exp(-max(time - 100n, 0)/{tau * 1e-9})*(time > 100n ? 1 : 0)"
    return f"B{name} {node} 0 V = {expression}"


def deck(waves=None, dead=False, stack=STACK):
    waves = waves or {}
    lines = ["mode known answer", ".param lg=0", "VDDK vdd 0 1.8",
             ".subckt follower", source("gb", "gb", GATE, **waves.get("gb", {})), ".ends follower",
             ".subckt stage", *[source(name, name, values, **waves.get(name, {})) for name, values in INNER.items()],
             ".ends stage",
             ".subckt amplifier out",
             *[source(name, name, values, **waves.get(name, {})) for name, values in NODES.items()],
             "xbuf follower", "xcg stage",
             source("out", "out", OUT, **waves.get("out", {})),
             ".ends amplifier",
             "xlna out amplifier",
             "LCHP stack 0 1n"]
    low = "lg" if dead else LOW_NOW
    lines.append(f"BSTACK 0 stack I = {stack[0]} + ({stack[1]} - {stack[0]})*{low}")
    return "\n".join(lines)


def run(text, tmp_path):
    path = tmp_path / "mode_case.sp"
    path.write_text(text + "\n" + control_block(MODE) + "\n.end\n")
    return run_figures(path, ("to_low_ns", "to_high_ns", "settle_ns", "low_ratio", "high_ratio"))


def exit_time(step, tau, band):
    return tau * math.log(step / band)


def test_everything_settled_at_the_change(tmp_path):
    figures = run(deck(), tmp_path)
    assert figures["to_low_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["to_high_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["low_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert figures["high_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert figures["stack_high_ma"] == pytest.approx(-3.6, abs=1e-6)


@pytest.mark.parametrize("in_run, name", [(0, "to_low_ns"), (1, "to_high_ns")])
def test_out_in_one_direction(in_run, name, tmp_path):
    figures = run(deck({"out": {"step": 0.3, "tau": 80.0, "in_run": in_run}}), tmp_path)
    expected = exit_time(0.3, 80.0, 0.010)
    assert expected - STEP_NS <= figures[name] <= expected
    assert figures["settle_ns"] == figures[name]
    other = "to_high_ns" if name == "to_low_ns" else "to_low_ns"
    assert figures[other] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("node", ["vgn", "vcn", "vbf", "vgp", "vmid", "vref"])
def test_bias_node_one_percent_of_its_value(node, tmp_path):
    final = NODES[node][0]
    figures = run(deck({node: {"step": 0.1 * final, "tau": 100.0, "in_run": 1}}), tmp_path)
    expected = exit_time(0.1 * final, 100.0, 0.01 * final)
    assert expected - STEP_NS <= figures["to_high_ns"] <= expected


@pytest.mark.parametrize("node", ["vcp", "vcns", "vcps", "gf"])
def test_rail_resting_nodes_one_percent_of_vdd(node, tmp_path):
    figures = run(deck({node: {"step": 0.05, "tau": 100.0, "in_run": 0}}), tmp_path)
    expected = exit_time(0.05, 100.0, 0.018)
    assert expected - STEP_NS <= figures["to_low_ns"] <= expected


def test_outd_is_judged_against_vref(tmp_path):
    figures = run(deck({"outd": {"step": 0.2, "tau": 50.0}}), tmp_path)
    expected = exit_time(0.2, 50.0, 0.010)
    for name in ("to_low_ns", "to_high_ns"):
        assert expected - STEP_NS <= figures[name] <= expected


def test_a_mode_that_does_not_change_prints_the_run_length(tmp_path):
    figures = run(deck(dead=True), tmp_path)
    assert figures["to_low_ns"] == pytest.approx(RUN_NS, abs=1e-6)
    assert figures["to_high_ns"] == pytest.approx(RUN_NS, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(RUN_NS, abs=1e-6)


def test_a_circuit_whose_modes_are_alike_prints_the_run_length(tmp_path):
    # both runs start and end at one stack current, as if LG reached nothing
    figures = run(deck(stack=(STACK[0], STACK[0])), tmp_path)
    assert figures["low_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert figures["mode_ratio"] == pytest.approx(1.0, abs=1e-9)
    assert figures["settle_ns"] == pytest.approx(RUN_NS, abs=1e-6)
