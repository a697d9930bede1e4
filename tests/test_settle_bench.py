"""Known answers for the settle bench: its own .control lines on a circuit of behavioural sources."""

import math
import re
from pathlib import Path

import pytest

from deck_control import MeasurementError, control_block, run_figures

ROOT = Path(__file__).resolve().parents[1]
SETTLE = ROOT / "benches" / "settle.sp"

# node as the bench names it -> (final value, node in the stand-in circuit)
NODES = {
    "outd": 0.72, "vref": 0.72, "gb": 1.50, "out": 0.73,
    "vgn": 0.75, "vcn": 1.10, "vbf": 0.90, "vgp": 0.78, "vmid": 0.72, "gf": 0.95,
}
BIAS = ("vgn", "vcn", "vbf", "vgp", "vmid", "vref")
START, RETURN = 100.0, 250.0
RUN_START, RUN_DIP = 5000.0, 5250.0
# EN's rise in the start case, its return in the dip case
EVENT = "({100n + 150n*dip})"


def source(node, final, step=0.0, tau=100.0, glitch=None, dip_only=False):
    """A B-source: the final value plus a decaying step from the case's event, and a glitch
    (amplitude, from, to in ns after the event). Before the event the node holds final + step."""
    expression = f"{final} + {step}*exp(-max(time - event, 0)/{tau * 1e-9})"
    if glitch:
        amplitude, begin, end = glitch
        gate = "{dip}*" if dip_only else ""
        expression += (f" + {gate}(time > event + {begin * 1e-9} && time < event + {end * 1e-9}"
                       f" ? {amplitude} : 0)")
    return f"B{node} {node} 0 V = {expression}"


def deck(waves=None, dead=(0, 0), stack_drop=0.5):
    """The stand-in: XLNA holds the bench's inner nodes, XLNA.XBUF the follower gate, LCHP the
    stack current. waves maps a node to the keyword arguments of source()."""
    waves = waves or {}
    lines = []
    for node, final in NODES.items():
        if node in ("gb", "out", "gf"):
            continue
        lines.append(source(node, **{"final": final, **waves.get(node, {})}))
    gate = source("gb", **{"final": NODES["gb"], **waves.get("gb", {})})
    output = source("out", **{"final": NODES["out"], **waves.get("out", {})})
    feedback_gate = source("gf", **{"final": NODES["gf"], **waves.get("gf", {})})
    dead_start, dead_dip = dead
    return "\n".join([
        "settle known answer",
        ".param dip=0",
        "VDDK vdd 0 1.8",
        ".subckt stage",
        feedback_gate.replace("event", EVENT),
        ".ends stage",
        ".subckt follower",
        gate.replace("event", EVENT),
        ".ends follower",
        ".subckt amplifier out",
        *[line.replace("event", EVENT) for line in lines],
        "xbuf follower",
        "xcg stage",
        output.replace("event", EVENT),
        ".ends amplifier",
        "xlna out amplifier",
        "LCHP stack 0 1n",
        f"BSTACK 0 stack I = 3.6m*(1 - {stack_drop}*(time > 2u ? 1 : 0)*({dead_start}*(1 - dip) + {dead_dip}*dip))",
    ])


def run(text, tmp_path, block=None):
    path = tmp_path / "settle_case.sp"
    path.write_text(text + "\n" + (block if block is not None else control_block(SETTLE)) + "\n.end\n")
    return run_figures(path, ("settle_start_ns", "settle_dip_ns", "settle_ns"))


def exit_time(step, tau, band):
    """ns from the event until step*exp(-t/tau) stays within the band."""
    return tau * math.log(step / band)


def last_out_of_band(error, band, resolution=0.01):
    """The last time in ns, on a fine grid up to 2 us, at which |error(t)| exceeds the band."""
    times = [index * resolution for index in range(int(2000 / resolution))]
    return max(time for time in times if abs(error(time)) > band)


# the last sample out of band lies up to one 2 ns step before the exact crossing
STEP_NS = 2.5


def test_everything_settled_at_the_event(tmp_path):
    figures = run(deck(), tmp_path)
    assert figures["settle_start_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["settle_dip_ns"] == pytest.approx(0.0, abs=1e-6)
    assert figures["stack_ratio_start"] == pytest.approx(1.0, abs=1e-9)
    assert figures["stack_ratio_dip"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("step, tau", [(0.5, 100.0), (1.0, 50.0), (0.2, 200.0), (-0.8, 120.0)])
def test_exponential_on_out(step, tau, tmp_path):
    figures = run(deck({"out": {"step": step, "tau": tau}}), tmp_path)
    expected = exit_time(abs(step), tau, 0.010)
    for name in ("settle_start_ns", "settle_dip_ns", "settle_ns", "start_out_ns", "dip_out_ns"):
        assert expected - STEP_NS <= figures[name] <= expected, name
    for name in ("start_outd_ns", "start_gate_ns", "start_bias_ns", "dip_outd_ns", "dip_gate_ns", "dip_bias_ns"):
        assert figures[name] == pytest.approx(0.0, abs=1e-6), name


def test_exponential_on_the_follower_gate(tmp_path):
    figures = run(deck({"gb": {"step": 2.5, "tau": 60.0}}), tmp_path)
    expected = exit_time(2.5, 60.0, 0.010)
    assert expected - STEP_NS <= figures["start_gate_ns"] <= expected
    assert expected - STEP_NS <= figures["settle_ns"] <= expected


def test_outd_is_judged_against_vref(tmp_path):
    # VREF moves by 0.9% (inside its own 1% band); OUTD follows it exactly, then settles onto it
    waves = {"vref": {"step": 0.0065, "tau": 300.0}, "outd": {"step": 0.3, "tau": 80.0}}
    figures = run(deck(waves), tmp_path)
    expected = last_out_of_band(lambda time: 0.3 * math.exp(-time / 80) - 0.0065 * math.exp(-time / 300), 0.010)
    assert abs(expected - 80 * math.log(30)) > 5
    assert expected - STEP_NS <= figures["start_outd_ns"] <= expected
    assert figures["start_bias_ns"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("node", BIAS)
def test_bias_node_one_percent_band(node, tmp_path):
    final = NODES[node]
    figures = run(deck({node: {"step": 0.1 * final, "tau": 100.0}}), tmp_path)
    expected = exit_time(0.1 * final, 100.0, 0.01 * final)
    assert expected - STEP_NS <= figures["start_bias_ns"] <= expected
    assert expected - STEP_NS <= figures["settle_start_ns"] <= expected


@pytest.mark.parametrize("node", ["out", "gb", "outd", *BIAS])
def test_late_glitch_sets_the_figure(node, tmp_path):
    # the dip case alone has a 30 mV (bias nodes: 3%) glitch from 700 to 720 ns after EN returns,
    # while OUT's own exponential leaves the band at about 391 ns in both cases
    size = 0.03 * NODES[node] if node in BIAS else 0.030
    waves = {"out": {"step": 0.5, "tau": 100.0}}
    waves[node] = {**waves.get(node, {}), "glitch": (size, 700.0, 720.0), "dip_only": True}
    figures = run(deck(waves), tmp_path)
    assert 720.0 - STEP_NS <= figures["settle_dip_ns"] <= 720.0
    assert figures["settle_ns"] == figures["settle_dip_ns"]
    assert exit_time(0.5, 100.0, 0.010) - STEP_NS <= figures["settle_start_ns"] <= exit_time(0.5, 100.0, 0.010)


@pytest.mark.parametrize("node", ["out", "gb", "outd", *BIAS])
def test_glitch_inside_the_band_is_ignored(node, tmp_path):
    size = 0.008 * NODES[node] if node in BIAS else 0.008
    figures = run(deck({node: {"glitch": (size, 700.0, 720.0)}}), tmp_path)
    assert figures["settle_ns"] == pytest.approx(0.0, abs=1e-6)


def test_the_dip_is_judged_from_the_return(tmp_path):
    # OUT is 0.4 V off while EN is low (100 to 250 ns) and exactly back at the return
    figures = run(deck({"out": {"glitch": (0.4, -150.0, -1e-3), "dip_only": True}}), tmp_path)
    assert figures["settle_dip_ns"] == pytest.approx(0.0, abs=1e-6)


def test_the_larger_case_is_the_figure(tmp_path):
    waves = {"out": {"step": 0.5, "tau": 100.0, "glitch": (0.05, 500.0, 540.0), "dip_only": True}}
    figures = run(deck(waves), tmp_path)
    assert figures["settle_dip_ns"] > figures["settle_start_ns"]
    assert figures["settle_ns"] == figures["settle_dip_ns"]
    waves = {"out": {"step": 0.5, "tau": 100.0, "glitch": (-0.05, 500.0, 540.0)}}
    figures = run(deck(waves), tmp_path)
    assert 540.0 - STEP_NS <= figures["settle_start_ns"] <= 540.0
    assert 540.0 - STEP_NS <= figures["settle_ns"] <= 540.0


def test_loop_error_beyond_the_band_never_settles(tmp_path):
    figures = run(deck({"outd": {"final": NODES["vref"] + 0.015}}), tmp_path)
    assert figures["settle_start_ns"] == pytest.approx(RUN_START - START, abs=1e-6)
    assert figures["settle_dip_ns"] == pytest.approx(RUN_DIP - RETURN, abs=1e-6)
    assert figures["outd_error_mv"] == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("dead, start, dip", [
    ((1, 0), RUN_START, None),
    ((0, 1), None, RUN_DIP),
    ((1, 1), RUN_START, RUN_DIP),
])
def test_a_dead_case_prints_its_run_length(dead, start, dip, tmp_path):
    waves = {"out": {"step": 0.5, "tau": 100.0}}
    figures = run(deck(waves, dead=dead), tmp_path)
    settled = exit_time(0.5, 100.0, 0.010)
    if start is None:
        assert settled - STEP_NS <= figures["settle_start_ns"] <= settled
    else:
        assert figures["settle_start_ns"] == pytest.approx(start, abs=1e-6)
    if dip is None:
        assert settled - STEP_NS <= figures["settle_dip_ns"] <= settled
    else:
        assert figures["settle_dip_ns"] == pytest.approx(dip, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(max(figures["settle_start_ns"], figures["settle_dip_ns"]))


def test_stack_current_within_twenty_percent_is_alive(tmp_path):
    figures = run(deck({"out": {"step": 0.5, "tau": 100.0}}, dead=(1, 1), stack_drop=0.15), tmp_path)
    assert figures["stack_ratio_start"] == pytest.approx(0.85, abs=1e-9)
    assert figures["settle_ns"] < 400.0


def test_event_times_match_the_enable_source():
    text = SETTLE.read_text()
    enable = re.search(r"(?im)^VEN\s.*pwl\(([^)]*)\)", text)
    assert enable, "no pwl on VEN"
    times = [float(value[:-1]) if value.endswith("n") else float(value) * 1e9 for value in enable[1].split()[0::2]]
    assert times == [0.0, START, START + 0.2, RETURN, RETURN + 0.2]
    starts = [float(value) * 1e9 for value in re.findall(r"(?m)^let t0 = (\S+)$", control_block(SETTLE))]
    assert starts == pytest.approx([START, RETURN])


def test_a_deck_without_its_print_fails(tmp_path):
    block = "\n".join(line for line in control_block(SETTLE).splitlines() if not line.startswith("print settle"))
    with pytest.raises(MeasurementError):
        run(deck(), tmp_path, block)


def test_a_missing_node_fails(tmp_path):
    text = "\n".join(line for line in deck().splitlines() if not line.startswith("Bvmid"))
    with pytest.raises(MeasurementError):
        run(text, tmp_path)


def test_feedback_gate_within_one_percent_of_vdd(tmp_path):
    # MF's gate recharges through RBF after enable; its band is 1% of VDD, 18 mV
    figures = run(deck({"gf": {"step": -0.5, "tau": 100.0}}), tmp_path)
    expected = exit_time(0.5, 100.0, 0.018)
    assert expected - STEP_NS <= figures["start_bias_ns"] <= expected
    assert expected - STEP_NS <= figures["settle_start_ns"] <= expected
