import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import readme_table  # noqa: E402

TABLE = "| Row | Limit | Worst |\n|---|---|---|\n| gain | at least 14 | 17.2 |\n"


def test_splice_replaces_only_the_block():
    readme = f"# LINTU\n\ntext\n\n{readme_table.BEGIN}\nold\n{readme_table.END}\n\nmore\n"
    out = readme_table.splice(readme, readme_table.block(TABLE, "run X"))
    assert out.startswith("# LINTU\n\ntext\n\n")
    assert out.endswith("\n\nmore\n")
    assert "old" not in out and "| gain | at least 14 | 17.2 |" in out and "run X" in out


@pytest.mark.parametrize("readme", ["no markers", f"{readme_table.BEGIN}\n{readme_table.END}\n{readme_table.BEGIN}\n{readme_table.END}"])
def test_splice_needs_one_block(readme):
    with pytest.raises(ValueError):
        readme_table.splice(readme, "x")


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        readme_table.block("not a table", "run")


def test_views_split_drawn_from_schematic(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["a", "b", "c"]\n[[cell]]\nname = "b"\nlayout = "b.gds"\n')
    assert readme_table.views(config) == (["b"], ["a", "c"])


def test_cell_section_needs_an_area(tmp_path):
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(TABLE)
    (tmp_path / "run" / "report.json").write_text('{"name": "x", "verdict": "PASS", "figures": {}}')
    with pytest.raises(ValueError):
        readme_table.cell_section(spec / "table.md")
    (tmp_path / "run" / "report.json").write_text('{"name": "x", "verdict": "PASS", "figures": {"x.area_um2": 12.5}}')
    assert "12.5 um2" in readme_table.cell_section(spec / "table.md")


ROWS = [{"name": "nf", "figure": "noise.nf_db", "about": "noise figure"},
        {"name": "function_tt", "figure": "ptest.bits", "about": "self-test bits", "corners": ["tt"]},
        {"name": "function", "figure": "ptest.bits", "about": "self-test bits"},
        {"name": "nf_typ", "figure": "noise.nf_db", "corners": ["tt"], "stretch": True}]
OWN = ("| Row | Limit |\n|---|---|\n| noise figure | at most 4 |\n| self-test bits | at most 0 |\n"
       "| self-test bits | at most 0 |\n| nf_typ | at most 3 |\n")


def test_every_row_gets_its_own_text():
    lines = readme_table.own_texts(OWN, ROWS).splitlines()
    assert lines[2] == "| noise figure | at most 4 |"
    assert lines[3] == "| self-test bits, at tt only | at most 0 |"
    assert lines[4] == "| self-test bits, at every corner | at most 0 |"
    assert lines[5] == "| noise figure, at tt only | at most 3 |"
    assert len(set(line.split("|")[1] for line in lines[2:])) == 4


@pytest.mark.parametrize("rows", [ROWS[:3], ROWS[1:] + ROWS[:1]])
def test_rows_out_of_step_with_the_configuration_fail(rows):
    with pytest.raises(ValueError):
        readme_table.own_texts(OWN, rows)


def test_config_rows_put_included_rows_first(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "locked.toml").write_text('[[spec]]\nname = "a"\nfigure = "x.y"\n')
    (tmp_path / "own.toml").write_text('include = "locked.toml"\n[[spec]]\nname = "b"\nfigure = "x.z"\n')
    assert [row["name"] for row in readme_table.config_rows("own.toml")] == ["a", "b"]
