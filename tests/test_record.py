import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import record  # noqa: E402

LOG = """kick_high tt: outd_start=1.8, stack_ratio=1, recover_ns=964.06
kick_low ss_cold mismatch: outd_start=0, recover_ns=2748.5
ac ff_cold temp=85.0 vdd=1.62: gain_min_db=17.142
row kick, met on the schematic
Not a sign-off. Schematic of lintu_cg
"""


def test_rows_in_order():
    rows = record.parse(LOG)
    assert [(bench, corner) for bench, corner, _ in rows] == [("kick_high", "tt"), ("kick_low", "ss_cold mismatch"), ("ac", "ff_cold temp=85.0 vdd=1.62")]
    assert rows[0][2]["recover_ns"] == "964.06"
    assert rows[1][2] == {"outd_start": "0", "recover_ns": "2748.5"}


def test_table_keeps_missing_cells_empty():
    text = record.table(record.parse(LOG))
    assert "| kick_low | ss_cold mismatch | 0 |  | 2748.5 |" in text


@pytest.mark.parametrize("bad", ["", "kick_high tt outd_start=1.8", "kick_high tt: outd_start 1.8", "garbage\n"])
def test_garbled_log_fails(bad):
    with pytest.raises(ValueError):
        record.parse(bad)


def test_table_with_chosen_figures():
    text = record.table(record.parse(LOG), ["recover_ns"])
    assert text.splitlines()[0] == "| bench | corner | recover_ns |"
    assert "| kick_high | tt | 964.06 |" in text


def test_table_with_a_figure_no_run_printed_fails():
    with pytest.raises(ValueError):
        record.table(record.parse(LOG), ["settle_ns"])


def test_mismatch_ranges_are_kept_whole():
    rows = record.parse("ptest ss_hot mismatch: bit_errors=0..1(sigma 0.3), result_word=2..6(sigma 1.2)\n")
    assert rows == [("ptest", "ss_hot mismatch", {"bit_errors": "0..1(sigma 0.3)", "result_word": "2..6(sigma 1.2)"})]


def test_views_quote_signoff():
    assert record.views(LOG) == ["Schematic of lintu_cg"]


def test_log_without_views_fails():
    with pytest.raises(ValueError):
        record.views("kick_high tt: outd_start=1.8\\n")
