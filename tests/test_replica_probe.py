"""Known answer for the headroom bench's replicas: one kit transistor of each kind in a subcircuit,
biased through resistors, and a one-finger replica driven from its nets by unity VCVSs."""

import functools
import os
from pathlib import Path

import pytest

from deck_control import MeasurementError, printed_figures

# kind -> (bulk, gate in V); the nMOS sinks from VDD through 2k with 100 ohm at its source,
# the pMOS sources into 2k to ground with 100 ohm from VDD
DEVICES = {"nfet_01v8_lvt": ("0", 0.75), "nfet_01v8": ("0", 0.9), "pfet_01v8": ("vdd", 0.7)}
FINGER = "w=10 l=0.15 nf=1 ad=1.65 as=1.65 pd=10.33 ps=10.33"
PARAMETERS = ("vds", "vdsat", "id")


def models(process):
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "", "sky130A/libs.tech/combined/sky130.lib.spice")
    if not root or not library.is_file():
        raise MeasurementError(f"no SKY130 model library under PDK_ROOT={root!r}")
    return f".lib {library} {process}"


def deck(process, temp, with_replicas):
    lines = ["replica known answer", models(process), f".temp {temp}", "VDD vdd 0 1.8"]
    for index, (kind, (bulk, gate)) in enumerate(DEVICES.items()):
        lines.append(f"VG{index} g{index} 0 {gate}")
        if kind.startswith("n"):
            body = ["RD vdd d 2k", "RS s 0 100", f"XREAL d gate s {bulk} sky130_fd_pr__{kind} {FINGER}"]
        else:
            body = ["RS vdd s 100", "RD d 0 2k", f"XREAL d gate s {bulk} sky130_fd_pr__{kind} {FINGER}"]
        lines += [f".subckt stage{index} vdd gate", *body, f".ends stage{index}", f"XDUT{index} vdd g{index} stage{index}"]
        if with_replicas:
            nets = {"d": f"xdut{index}.d", "g": f"g{index}", "s": f"xdut{index}.s", "b": bulk}
            for terminal, net in nets.items():
                lines.append(f"E{terminal.upper()}{index} r{index}{terminal} 0 {net} 0 1")
            lines.append(f"XREPLICA{index} r{index}d r{index}g r{index}s r{index}b sky130_fd_pr__{kind} {FINGER}")

    lines += [".control", "op"]
    names = []
    for index, kind in enumerate(DEVICES):
        lines.append(f"let drain{index} = v(xdut{index}.d)")
        lines.append(f"let source{index} = v(xdut{index}.s)")
        names += [f"drain{index}", f"source{index}"]
        for parameter in PARAMETERS:
            lines.append(f"let real_{parameter}{index} = @m.xdut{index}.xreal.msky130_fd_pr__{kind}[{parameter}]")
            names.append(f"real_{parameter}{index}")
            if with_replicas:
                lines.append(f"let replica_{parameter}{index} = @m.xreplica{index}.msky130_fd_pr__{kind}[{parameter}]")
                names.append(f"replica_{parameter}{index}")
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


@functools.cache
def simulate(process, temp, with_replicas, folder):
    text, names = deck(process, temp, with_replicas)
    path = folder / f"replica_{process}_{int(with_replicas)}.sp"
    path.write_text(text)
    return printed_figures(path, names, timeout=120)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("replica")


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", 85), ("ff", -40)])
def test_replica_reads_the_real_finger(process, temp, folder):
    values = simulate(process, temp, True, folder)
    for index, kind in enumerate(DEVICES):
        # the bias must leave each device conducting in saturation, or the case proves little
        assert abs(values[f"real_id{index}"]) > 20e-6, kind
        assert abs(values[f"real_vds{index}"]) > values[f"real_vdsat{index}"], kind
        for parameter in PARAMETERS:
            real, replica = values[f"real_{parameter}{index}"], values[f"replica_{parameter}{index}"]
            assert replica == pytest.approx(real, rel=1e-6, abs=1e-12), f"{kind} {parameter}"


@pytest.mark.parametrize("process, temp", [("tt", 27), ("ss", 85)])
def test_replica_does_not_load_the_circuit(process, temp, folder):
    loaded = simulate(process, temp, True, folder)
    alone = simulate(process, temp, False, folder)
    for index, kind in enumerate(DEVICES):
        for name in (f"drain{index}", f"source{index}", f"real_id{index}"):
            assert loaded[name] == pytest.approx(alone[name], rel=1e-9, abs=1e-15), f"{kind} {name}"
