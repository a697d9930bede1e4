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
