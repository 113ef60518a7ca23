# ----------------------------------------------------------------------------
# run_cells.py    which cells of a run were extracted
# ----------------------------------------------------------------------------

import re
from pathlib import Path


class CellsError(Exception):
    pass


def cells_of(path):
    """{cell: 'extracted' or 'schematic'} for every cell that a run's
    cells.spice defines; signoff marks an extraction with a comment line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CellsError(f"{path}: cannot read ({error.strerror})")
    extracted = set(re.findall(r"^\* (\w+), extracted by Magic\s*$", text, re.MULTILINE))
    defined = re.findall(r"^\.subckt\s+(\w+)", text, re.MULTILINE | re.IGNORECASE)
    if not defined:
        raise CellsError(f"{path}: defines no cell")
    missing = extracted - set(defined)
    if missing:
        raise CellsError(f"{path}: {', '.join(sorted(missing))} marked extracted but not defined")
    return {cell: "extracted" if cell in extracted else "schematic" for cell in defined}


def names(cells):
    cells = sorted(cells)
    return cells[0] if len(cells) == 1 else ", ".join(cells[:-1]) + " and " + cells[-1]


def describe(kinds):
    """The cells of a run in a sentence's words, e.g. 'fb_string and ota_core
    are Magic's extractions of their layouts (capacitance only), while
    bias_ref is a schematic'."""
    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    schematic = [cell for cell, kind in kinds.items() if kind == "schematic"]
    parts = []
    if extracted:
        parts.append(f"{names(extracted)} "
                     + ("is Magic's extraction of its layout" if len(extracted) == 1
                        else "are Magic's extractions of their layouts")
                     + " (capacitance only)")
    if schematic:
        parts.append(f"{names(schematic)} " + ("is a schematic" if len(schematic) == 1 else "are schematics"))
    return ", while ".join(parts)
