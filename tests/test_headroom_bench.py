"""Known answers for the stack headroom bench: its own .control lines with the replica values set,
and its replicas' wiring against the schematic."""

import itertools
import re
from pathlib import Path

import pytest

from deck_control import MeasurementError, control_block, printed_figures

ROOT = Path(__file__).resolve().parents[1]
HEADROOM = ROOT / "benches" / "headroom.sp"
KINDS = {"mn1": "nfet_01v8_lvt", "mn2": "nfet_01v8", "mp1": "pfet_01v8", "mp2": "pfet_01v8"}
DEVICES = {kind + half: model for kind, model in KINDS.items() for half in "ab"}
HALF_B = [device for device in DEVICES if device.endswith("b")]
FIGURES = tuple(f"{device}_mv" for device in DEVICES) + ("stack_ma", "low_gain", "margin_mv", "inn_mv", "inp_drop_mv", "out_v", "iref_v")
MN1_FINGERS = {"mn1a": 8, "mn1b": 12}


def probe(device, parameter):
    return f"@m.xreplica_{device}.msky130_fd_pr__{DEVICES[device]}[{parameter}]"


# the bench must read these; the others may go
REQUIRED = ({probe(device, parameter) for device in DEVICES for parameter in ("vds", "vdsat")}
            | {probe("mn1a", "id"), probe("mn1b", "id")})


def with_values(block, values):
    """The bench's lines with each replica parameter replaced by a number; op runs on a resistor."""
    text = block
    for device, (vds, vdsat, current) in values.items():
        for parameter, value in (("vds", vds), ("vdsat", vdsat), ("id", current)):
            name = probe(device, parameter)
            if name in REQUIRED and name not in text:
                raise MeasurementError(f"the bench no longer reads {name}")
            text = text.replace(name, f"({value})")
    return text


# pin levels with known answers: INN 21 mV, INP 17 mV under VDD, OUT 0.73 V, IREF 0.8 V; LG low
PINS = "VINN inn 0 0.021\nVDDK vdd 0 1.8\nVINP inp 0 1.783\nVOUT out 0 0.73\nVIREF iref 0 0.8\n"


def run_figures(block, tmp_path, lg=0.0):
    deck = tmp_path / "headroom_case.sp"
    deck.write_text("headroom known answer\nR1 a 0 1k\nV1 a 0 1\n" + PINS + f"VLG lg 0 {lg}\n" + block + "\n.end\n")
    return printed_figures(deck, FIGURES)


def run(block, tmp_path, lg=0.0):
    return run_figures(block, tmp_path, lg)["margin_mv"]


# pMOS vds negative here to exercise abs(); ngspice reads it positive for this kit.
# Currents are one finger's.
NOMINAL = {"mn1a": (0.40, 0.20, 1.8e-4), "mn1b": (0.41, 0.20, 1.7e-4), "mn2a": (0.35, 0.20, 3.6e-4),
           "mn2b": (0.36, 0.20, 3.6e-4), "mp1a": (-0.50, 0.30, -1.44e-4), "mp1b": (-0.51, 0.30, -1.44e-4),
           "mp2a": (-0.45, 0.30, -1.5e-4), "mp2b": (-0.46, 0.30, -1.5e-4)}


def test_least_margin_of_the_eight(tmp_path):
    assert run(with_values(control_block(HEADROOM), NOMINAL), tmp_path) == pytest.approx(150.0, abs=1e-6)


def test_every_figure_from_the_replicas(tmp_path):
    figures = run_figures(with_values(control_block(HEADROOM), NOMINAL), tmp_path)
    assert figures["mn1a_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["mn1b_mv"] == pytest.approx(210.0, abs=1e-6)
    assert figures["mn2a_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["mn2b_mv"] == pytest.approx(160.0, abs=1e-6)
    assert figures["mp1a_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["mp1b_mv"] == pytest.approx(210.0, abs=1e-6)
    assert figures["mp2a_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["mp2b_mv"] == pytest.approx(160.0, abs=1e-6)
    assert figures["low_gain"] == 0
    # each half's finger current times its live fingers, in mA
    assert figures["stack_ma"] == pytest.approx((8 * 1.8e-4 + 12 * 1.7e-4) * 1000, rel=1e-9)


def test_low_gain_leaves_the_idle_halves_out(tmp_path):
    values = dict(NOMINAL)
    # in low gain the B halves sit with no drain-source voltage
    for device in HALF_B:
        vds, vdsat, current = values[device]
        values[device] = (0.0, vdsat, 0.0)
    figures = run_figures(with_values(control_block(HEADROOM), values), tmp_path, lg=1.8)
    assert figures["low_gain"] == 1
    assert figures["margin_mv"] == pytest.approx(150.0, abs=1e-6)
    # the same values in high gain read the idle halves
    assert run(with_values(control_block(HEADROOM), values), tmp_path) == pytest.approx(-300.0, abs=1e-6)


@pytest.mark.parametrize("worst", [device for device in DEVICES if device.endswith("a")])
def test_low_gain_still_reads_the_working_halves(worst, tmp_path):
    values = dict(NOMINAL)
    vds, vdsat, current = values[worst]
    size = vdsat + 0.03
    values[worst] = (size if vds > 0 else -size, vdsat, current)
    assert run(with_values(control_block(HEADROOM), values), tmp_path, lg=1.8) == pytest.approx(30.0, abs=1e-6)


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
    values = dict(NOMINAL)
    # the margins go to the A halves; the B halves keep 160 mV or more
    for (device, (vds, vdsat, current)), margin in zip([(d, NOMINAL[d]) for d in NOMINAL if d.endswith("a")], order):
        size = vdsat + margin / 1000
        values[device] = (size if vds > 0 else -size, vdsat, current)
    assert run(with_values(control_block(HEADROOM), values), tmp_path) == pytest.approx(40.0, abs=1e-6)


def test_pmos_reads_the_same_with_either_sign(tmp_path):
    values = dict(NOMINAL)
    for device in ("mp1a", "mp1b", "mp2a", "mp2b"):
        vds, vdsat, current = values[device]
        values[device] = (-vds, vdsat, -current)
    figures = run_figures(with_values(control_block(HEADROOM), values), tmp_path)
    assert figures["mp1a_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["mp2a_mv"] == pytest.approx(150.0, abs=1e-6)


def test_a_device_in_triode_reads_negative(tmp_path):
    values = dict(NOMINAL)
    values["mp2b"] = (-0.25, 0.30, -1.5e-4)
    assert run(with_values(control_block(HEADROOM), values), tmp_path) == pytest.approx(-50.0, abs=1e-6)


def test_a_missing_device_fails(tmp_path):
    values = dict(NOMINAL)
    del values["mp1b"]
    with pytest.raises(MeasurementError):
        run(with_values(control_block(HEADROOM), values), tmp_path)


@pytest.mark.parametrize("name", sorted(REQUIRED))
def test_a_probe_the_bench_drops_fails(name):
    block = control_block(HEADROOM).replace(name, "(0)")
    with pytest.raises(MeasurementError):
        with_values(block, NOMINAL)


def test_a_deck_without_its_print_fails(tmp_path):
    block = "\n".join(line for line in control_block(HEADROOM).splitlines() if not line.startswith("print"))
    with pytest.raises(MeasurementError):
        run(with_values(block, NOMINAL), tmp_path)


# replica wiring

def cards(path):
    """The netlist's cards with continuation lines joined, comments and the .control block dropped."""
    text = re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$", "", path.read_text())
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def subcircuit_ports(path, name):
    for words in cards(path):
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:]]
    raise MeasurementError(f"{path.name} has no subcircuit {name}")


def instance_nets(path, name):
    for words in cards(path):
        if words[0].lower() == name:
            return [word.lower() for word in words[1:] if "=" not in word][:-1]
    raise MeasurementError(f"{path.name} has no instance {name}")


def bench_name(net):
    """A net of lintu_cg as the bench's top level names it, through XCG in lintu_ana and XLNA."""
    net = net.lower()
    stage_ports = subcircuit_ports(ROOT / "cells" / "lintu_cg.spice", "lintu_cg")
    if net not in stage_ports:
        return f"xlna.xcg.{net}"
    outer = instance_nets(ROOT / "cells" / "lintu_ana.spice", "xcg")[stage_ports.index(net)]
    top_ports = subcircuit_ports(ROOT / "cells" / "lintu_ana.spice", "lintu_ana")
    if outer not in top_ports:
        return f"xlna.{outer}"
    return instance_nets(ROOT / "benches" / "mission.inc", "xlna")[top_ports.index(outer)]


def schematic_devices():
    devices = {}
    for words in cards(ROOT / "cells" / "lintu_cg.spice"):
        device = words[0].lower()[1:]
        if device in DEVICES:
            parameters = dict(word.lower().split("=") for word in words[6:])
            devices[device] = ([bench_name(net) for net in words[1:5]], words[5].lower(), parameters)
    return devices


def bench_replicas():
    driven = {}
    replicas = {}
    # the first card is the title
    for words in cards(HEADROOM)[1:]:
        if words[0][0] in "Ee":
            if len(words) != 6:
                raise MeasurementError(f"{words[0]} is not a linear VCVS")
            output, reference, control, control_reference, gain = (word.lower() for word in words[1:6])
            if reference != "0" or control_reference != "0" or float(gain) != 1.0:
                raise MeasurementError(f"{words[0]} is not a unity copy of one net to ground")
            driven[output] = control
        elif words[0].lower().startswith("xreplica_"):
            parameters = dict(word.lower().split("=") for word in words[6:])
            replicas[words[0].lower()[len("xreplica_"):]] = (words[1:5], words[5].lower(), parameters)
    wired = {}
    for device, (terminals, model, parameters) in replicas.items():
        if any(terminal.lower() not in driven for terminal in terminals):
            raise MeasurementError(f"replica {device} has a terminal that no source drives")
        wired[device] = ([driven[terminal.lower()] for terminal in terminals], model, parameters)
    return wired


@pytest.mark.parametrize("device", list(DEVICES))
def test_each_replica_copies_its_device(device):
    nets, model, parameters = schematic_devices()[device]
    replica_nets, replica_model, replica_parameters = bench_replicas()[device]
    assert replica_nets == nets
    assert replica_model == model == f"sky130_fd_pr__{DEVICES[device]}"
    assert replica_parameters["nf"] == "1"
    assert float(replica_parameters["l"]) == float(parameters["l"])
    assert float(replica_parameters["w"]) == pytest.approx(float(parameters["w"]) / int(parameters["nf"]))
    for area in ("ad", "as", "pd", "ps"):
        assert float(replica_parameters[area]) > 0


def test_mn1_live_fingers_match_the_schematic():
    devices = schematic_devices()
    terms = []
    for device, fingers in MN1_FINGERS.items():
        nets, model, parameters = devices[device]
        assert int(parameters["nf"]) == fingers
        terms.append(f"{fingers}*{probe(device, 'id')}")
    assert f"let stack_ma = 1000*({' + '.join(terms)})" in control_block(HEADROOM)


def test_pin_levels(tmp_path):
    figures = run_figures(with_values(control_block(HEADROOM), NOMINAL), tmp_path)
    assert figures["inn_mv"] == pytest.approx(21.0, abs=1e-6)
    assert figures["inp_drop_mv"] == pytest.approx(17.0, abs=1e-6)
    assert figures["out_v"] == pytest.approx(0.73, abs=1e-9)
    assert figures["iref_v"] == pytest.approx(0.8, abs=1e-9)
