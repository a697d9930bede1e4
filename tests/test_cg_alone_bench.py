"""Known answers for the stage's own bench: the deck itself with resistors in the stage's place."""

import os
import re
import tomllib
from pathlib import Path

import pytest

from deck_control import MeasurementError, printed_figures

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lintu_cg_alone.sp"
CONFIG = ROOT / "signoff" / "lintu_cg.toml"
FIGURES = ("gin_fb_ms", "gin_nofb_ms")

# what signoff sets for its own runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def corner(name):
    for entry in tomllib.loads(CONFIG.read_text())["corner"]:
        if entry["name"] == name:
            return entry
    raise MeasurementError(f"{CONFIG.name} has no corner {name}")


def models(entry):
    """The kit's model files for a corner, in the order of the combined library's own sections."""
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "", "sky130A/libs.tech/combined")
    process = entry["process"]
    res = entry.get("res", "nom")
    cap = entry.get("cap", "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    paths = [library / name for name in files]
    missing = [str(path) for path in paths if not path.is_file()]
    if not root or missing:
        raise MeasurementError(f"SKY130 models missing under PDK_ROOT={root!r}: {missing[:2]}")
    lines = [f".param {name}={value}" for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0),
             ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f".include {path}" for path in paths]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return lines


def replaced_stage(text, parts):
    """The deck with its one XDUT card replaced by the given parts, and its includes made absolute."""
    cards = re.findall(r"(?im)^xdut\b.*$", text)
    if len(cards) != 1:
        raise MeasurementError(f"{DECK.name}: {len(cards)} XDUT cards")
    text = text.replace(cards[0], "\n".join(parts))
    return re.sub(r"(?im)^(\.include\s+)(\S+)",
                  lambda match: match.group(1) + str((DECK.parent / match.group(2)).resolve()), text)


def run(corner_name, parts, folder):
    title, body = replaced_stage(DECK.read_text(), parts).split("\n", 1)
    deck = folder / f"cg_alone_{corner_name}.sp"
    deck.write_text("\n".join([title, *models(corner(corner_name)), body]))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return printed_figures(deck, FIGURES, timeout=300)


@pytest.mark.parametrize("corner_name", ["tt", "ff_cold"])
def test_fifty_ohms_at_inn_reads_twenty_millisiemens(corner_name, tmp_path):
    # the drive source's current would read 20.04 mS here, the chokes' loss included
    figures = run(corner_name, ["RKNOWN inn_pin VSS 50"], tmp_path)
    assert figures["gin_fb_ms"] == pytest.approx(20.0, abs=0.01)
    assert figures["gin_nofb_ms"] == pytest.approx(20.0, abs=0.01)


def test_both_pins_are_counted(tmp_path):
    # 100 ohm on each pin; INP's goes to VDD so that it draws no DC current through the choke
    figures = run("tt", ["RKNOWN inn_pin VSS 100", "RKNOWNP inp_pin VDD 100"], tmp_path)
    assert figures["gin_fb_ms"] == pytest.approx(20.0, abs=0.05)


def test_the_stage_card_must_be_found():
    with pytest.raises(MeasurementError):
        replaced_stage(DECK.read_text().replace("XDUT", "XSTAGE"), ["RKNOWN inn_pin VSS 50"])
