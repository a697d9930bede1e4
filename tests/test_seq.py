"""Sequencer RTL testbench and d_cosim smoke runs."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SMOKE = ROOT / "tests" / "seq" / "cosim_smoke.sp"
SEQ_INC = ROOT / "benches" / "seq.inc"
IMAGE = ROOT / "build" / "seq" / "lintu_seq.vvp"


def need_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} is not on PATH")


def need_file(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing")


def run(command, timeout):
    try:
        return subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(map(str, command))} ran longer than {timeout} s")


def make(target):
    need_tool("make")
    need_file(ROOT / "Makefile")
    done = run(["make", target], 300)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout + done.stderr


def figures(text, name):
    return [int(value) for value in re.findall(rf"(?m)^{name} = (-?\d+)\s*$", text)]


def smoke(deck):
    need_tool("ngspice")
    need_tool("iverilog")
    make("seq")
    need_file(IMAGE)
    # ngspice can hang when Icarus finds no image, hence the time-out.
    done = run(["ngspice", "-b", str(deck)], 300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert figures(output, "result") == [6, 26], output
    assert figures(output, "done") == [1, 0, 1], output
    assert figures(output, "alow") == [0, 1, 0], output
    assert figures(output, "lg") == [0, 1, 1, 0], output


def test_rtl_bench():
    for name in ("iverilog", "vvp"):
        need_tool(name)
    need_file(ROOT / "rtl" / "lintu_seq.sv")
    need_file(ROOT / "tests" / "seq" / "tb_lintu_seq.sv")
    output = make("seq-test")
    assert figures(output, "failures") == [0], output
    assert figures(output, "reset_x_outputs") == [0], output


def test_smoke_deck():
    need_file(SMOKE)
    smoke(SMOKE)


def test_smoke_deck_with_bench_include(tmp_path):
    # Same tester and patterns, with the sequencer taken from benches/seq.inc.
    # signoff fills in $ROOT; here the image path is made relative to the root.
    need_file(SMOKE)
    need_file(SEQ_INC)
    include = SEQ_INC.read_text().replace("$ROOT/", "")
    deck, count = re.subn(r"(?ms)^\.subckt seq_wrapper .*?^\.ends seq_wrapper\n", lambda _: include,
                          SMOKE.read_text())
    assert count == 1, "the smoke deck no longer defines seq_wrapper"
    deck, count = re.subn(r"(?m)^(xseq .*) 0 seq_wrapper$", r"\1 vdd 0 lintu_seq_die\nvsupply vdd 0 {vdd}", deck)
    assert count == 1, "the smoke deck no longer instantiates seq_wrapper"
    path = tmp_path / "cosim_seq_inc.sp"
    path.write_text(deck)
    smoke(path)
