"""A bench deck's .control block, which the known-answer tests run on small circuits of their own."""

import re
import shutil
import subprocess


class MeasurementError(Exception):
    pass


def control_block(path):
    blocks = re.findall(r"(?ims)^\.control\s*$.*?^\.endc\s*$", path.read_text())
    if len(blocks) != 1:
        raise MeasurementError(f"{path.name}: {len(blocks)} .control blocks")
    return blocks[0]


def printed_figures(deck, names, timeout=60):
    """Runs ngspice on a deck file and returns each named figure, printed once as 'name = value'."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasurementError(f"ngspice failed: {log[-400:]}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasurementError(f"no single {name} printed")
        figures[name] = float(found[0])
    return figures


def run_figures(deck, required, timeout=120):
    """Runs ngspice on a deck file and returns every figure printed as 'name = value', each name once;
    the required names must be among them."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise MeasurementError(f"ngspice failed: {log[-600:]}")
    figures = {}
    for name, value in re.findall(r"^([\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        if name in figures:
            raise MeasurementError(f"{name} printed twice")
        figures[name] = float(value)
    for name in required:
        if name not in figures:
            raise MeasurementError(f"no {name} printed")
    return figures


def patched_bench(bench, patch, folder):
    """A copy of a bench under folder/copy/benches with a deliberate test bug patched in."""
    if shutil.which("patch") is None:
        raise AssertionError("patch is not on PATH")
    copy = folder / "copy"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(bench, copy / "benches" / bench.name)
    done = subprocess.run(["patch", "-d", str(copy), "-p1", "--batch", "-i", str(patch)],
                          capture_output=True, text=True, timeout=30)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "benches" / bench.name
