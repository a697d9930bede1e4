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
