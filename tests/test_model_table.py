# ----------------------------------------------------------------------------
# test_model_table.py    model agreement table from command logs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_table  # noqa: E402


SPEEDS = ("fast", "mid", "slow")


def _run(folder, errors, garble=None, drop=None):
    """Command logs of every corner; errors[speed] holds the settling error
    of each corner, every other figure is 1 + the corner's index."""
    for index, corner in enumerate(model_table.CORNERS):
        log = folder / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        lines = []
        for speed in SPEEDS:
            for stem, *_ in model_table.ROWS:
                value = errors[speed][index] if stem == "error_{}_pct" else 1.0 + index
                lines.append(f"{stem.format(speed)} = {value}")
        if garble == corner:
            lines[3] = "settle_fast_us = 1.2 us"
        lines = [line for line in lines if not drop or not line.startswith(drop + " ")]
        log.write_text("\n".join(lines) + "\n")
    return folder


ERRORS = {"fast": (4.9, 4.3, 6.2, 21.4), "mid": (3.1, 7.9, 5.5, 6.6), "slow": (14.6, 5.9, 8.0, 9.6)}


def _error_rows(lines):
    rows = [line for line in lines if "settling error" in line]
    return [[cell.strip() for cell in row.strip("|").split("|")][2:] for row in rows]


def test_table_puts_each_corner_in_its_column(tmp_path):
    lines = model_table.table(_run(tmp_path, ERRORS))
    assert _error_rows(lines)[0] == ["4.9", "4.3", "6.2", "21.4"]


def test_table_puts_each_range_under_its_title(tmp_path):
    lines = model_table.table(_run(tmp_path, ERRORS))
    titles = [line for line in lines if line.endswith("range")]
    assert titles == ["Fast range", "Medium range", "Slow range"]
    assert _error_rows(lines) == [[f"{value:.1f}" for value in ERRORS[speed]] for speed in SPEEDS]


def test_missing_medium_figure_fails(tmp_path):
    with pytest.raises(model_table.TableError):
        model_table.table(_run(tmp_path, ERRORS, drop="error_mid_pct"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(model_table.TableError):
        model_table.table(_run(tmp_path, ERRORS, garble="slow_hot"))


def test_missing_corner_fails(tmp_path):
    folder = _run(tmp_path, ERRORS)
    (folder / "spec" / "model" / "fast_hot" / "command.log").unlink()
    with pytest.raises(model_table.TableError):
        model_table.table(folder)
