# ----------------------------------------------------------------------------
# test_model_table.py    model agreement table from command logs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_table  # noqa: E402


def _run(folder, error_fast, garble=None):
    for index, corner in enumerate(model_table.CORNERS):
        log = folder / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = []
        for speed in ("fast", "slow"):
            for stem, *_ in model_table.ROWS:
                value = error_fast[index] if stem == "error_{}_pct" and speed == "fast" else 1.0 + index
                lines.append(f"{stem.format(speed)} = {value}")
        if garble == corner:
            lines[3] = "settle_fast_us = 1.2 us"
        log.write_text("\n".join(lines) + "\n")
    return folder


def test_table_puts_each_corner_in_its_column(tmp_path):
    lines = model_table.table(_run(tmp_path, (4.9, 4.3, 6.2, 21.4)))
    row = next(line for line in lines if "settling error" in line)
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2:] == ["4.9", "4.3", "6.2", "21.4"]


def test_garbled_line_fails(tmp_path):
    with pytest.raises(model_table.TableError):
        model_table.table(_run(tmp_path, (1, 2, 3, 4), garble="slow_hot"))


def test_missing_corner_fails(tmp_path):
    folder = _run(tmp_path, (1, 2, 3, 4))
    (folder / "spec" / "model" / "fast_hot" / "command.log").unlink()
    with pytest.raises(model_table.TableError):
        model_table.table(folder)
