import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_committed_table_is_the_scripts_output():
    result = subprocess.run([sys.executable, str(ROOT / "model/design_scan.py")], capture_output=True, text=True,
                            check=True)
    assert result.stdout == (ROOT / "doc/design_scan.md").read_text()


def test_built_point_is_in_the_scan_and_meets_every_target():
    rows = [line for line in (ROOT / "doc/design_scan.md").read_text().splitlines()
            if line.startswith("| 3.56 | 480 | 25 | 3.3 |")]
    assert len(rows) == 1
    assert rows[0].rstrip().endswith("| none |")
