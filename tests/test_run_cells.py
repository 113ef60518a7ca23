# ----------------------------------------------------------------------------
# test_run_cells.py    cells of a run, extracted or schematic
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_cells  # noqa: E402

CELLS = """* The cells of bench step_fast
* ota_core, extracted by Magic
.subckt ota_core VDD VSS
X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends ota_core
* bias_ref
.subckt bias_ref VDD VSS IREF
.ends bias_ref
* fb_string, extracted by Magic
.subckt fb_string OUT FB REF VSS
.ends fb_string
"""


def test_cells_of_a_run(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    kinds = run_cells.cells_of(path)
    assert kinds == {"ota_core": "extracted", "bias_ref": "schematic", "fb_string": "extracted"}
    assert run_cells.describe(kinds) == ("fb_string and ota_core are Magic's extractions of their layouts "
                                         "(capacitance only), while bias_ref is a schematic")


def test_describe_one_of_each():
    assert run_cells.describe({"b": "schematic", "a": "extracted"}) == \
        "a is Magic's extraction of its layout (capacitance only), while b is a schematic"
    assert run_cells.describe({"b": "schematic", "a": "schematic"}) == "a and b are schematics"


@pytest.mark.parametrize("text", ["", "* The cells of bench\n* ota_core\n",
                                  "* ota_core, extracted by Magic\n.subckt bias_ref A\n.ends\n"])
def test_garbled_or_missing_cells_fail(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(run_cells.CellsError):
        run_cells.cells_of(path)
    with pytest.raises(run_cells.CellsError):
        run_cells.cells_of(tmp_path / "none.spice")
