#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py    electrical characteristics table from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_cells  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
MISMATCH = re.compile(r"3sigma of (\d+) samples")
SAMPLE = re.compile(r"(\S+) sample (\d+)")


class TableError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})")


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise TableError(f"{where}: '{text}' is not finite")
    return value


def _cells(line):
    # a cell may hold an escaped bar, as in "a \| b"
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"'{line}' is not a table line")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(path):
    lines = [line.strip() for line in _read(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no table")
    header = _cells(lines[0])
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise TableError(f"{path}: second line is not a header rule")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(header):
            raise TableError(f"{path}: line {number} has {len(cells)} cells, header has {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    text = _read(path)
    table = csv.DictReader(text.splitlines())
    missing = [name for name in VALUE_COLUMNS if name not in (table.fieldnames or [])]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    groups = []
    for number, line in enumerate(table, start=2):
        if None in line or any(line[name] is None for name in VALUE_COLUMNS):
            raise TableError(f"{path}: line {number} does not match the header")
        place = f"{path}: line {number}"
        where = [part.strip() for part in line["where"].split(",")]
        corner, sample = _corner(where[0])
        if corner not in CORNERS:
            raise TableError(f"{place}: unknown corner '{corner}'")
        qualifier = ", ".join(where[1:])
        if qualifier and not MISMATCH.fullmatch(qualifier):
            raise TableError(f"{place}: unknown condition '{qualifier}'")
        value = None if line["value"].strip() == "" else _number(line["value"], place)
        if not groups or groups[-1]["row"] != line["row"]:
            if any(group["row"] == line["row"] for group in groups):
                raise TableError(f"{place}: row '{line['row']}' is split in two")
            groups.append({"row": line["row"], "unit": line["unit"], "points": []})
        group = groups[-1]
        if line["unit"] != group["unit"]:
            raise TableError(f"{place}: unit '{line['unit']}' differs from '{group['unit']}'")
        if sample is not None and qualifier:
            raise TableError(f"{place}: a listed sample carries '{qualifier}'")
        group["points"].append({"corner": corner, "mismatch": bool(qualifier), "value": value,
                                "sample": sample, "netlist": line["netlist"]})
    return groups


def _corner(text):
    """'tt' or 'tt sample 3', as (corner, sample or None)."""
    match = SAMPLE.fullmatch(text)
    if match:
        return match.group(1), int(match.group(2))
    return text, None


def netlist_of_cells(run):
    """How each cell was simulated, over the cells.spice of every bench run."""
    paths = sorted(Path(run).glob("spec/*/*/cells.spice"))
    if not paths:
        raise TableError(f"{run}: no spec/BENCH/POINT/cells.spice, so the netlists are unknown")
    kinds = {}
    for path in paths:
        try:
            cells = run_cells.cells_of(path)
        except run_cells.CellsError as error:
            raise TableError(str(error))
        for cell, kind in cells.items():
            kinds.setdefault(cell, set()).add(kind)
    return kinds


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def limit_text(text, where):
    if text == "no limit":
        return "none"
    parts = dict(re.findall(r"at (least|most) (\S+?)(?:,|$)", text))
    rebuilt = ", ".join(f"at {key} {parts[key]}" for key in ("least", "most") if key in parts)
    if not parts or rebuilt != text:
        raise TableError(f"{where}: limit '{text}' is not 'at least X', 'at most Y' or both")
    low, high = (_number(parts[key], where) if key in parts else None for key in ("least", "most"))
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"min {low:g}" if low is not None else f"max {high:g}"


def show(value):
    return f"{value:.5g}"


def merge(table_rows, groups, source):
    """Pairs each row of table.md with its values, in the order both files keep."""
    rows = []
    queue = list(groups)
    for index, row in enumerate(table_rows, start=3):
        where = f"{source}: line {index}"
        measured = row["Worst"] != ""
        # A row that signoff did not measure has no lines in values.csv, or
        # lines with empty values, which are taken up here.
        group = None
        empty = queue and all(point["value"] is None for point in queue[0]["points"])
        if queue and (measured or empty and queue[0]["unit"] == row["Unit"]):
            group = queue.pop(0)
        if measured and group is None:
            raise TableError(f"{where}: '{row['Row']}' has a worst figure but values.csv has no row left")

        cells = {corner: "not run" for corner in CORNERS}
        if group is not None:
            if group["unit"] != row["Unit"]:
                raise TableError(f"{where}: unit '{row['Unit']}' differs from values.csv row "
                                 f"'{group['row']}' ({group['unit']})")
            for corner in CORNERS:
                values = [point["value"] for point in group["points"] if point["corner"] == corner]
                if not values:
                    continue
                if any(value is None for value in values):
                    cells[corner] = "not measured"
                elif any(point["sample"] is not None for point in group["points"] if point["corner"] == corner):
                    samples = [point["sample"] for point in group["points"] if point["corner"] == corner]
                    if None in samples or len(set(samples)) != len(samples):
                        raise TableError(f"{where}: row '{group['row']}' mixes or repeats samples at {corner}")
                    cells[corner] = f"{show(min(values))} to {show(max(values))} ({len(values)} samples)"
                elif any(point["mismatch"] for point in group["points"] if point["corner"] == corner):
                    if len(values) != 2:
                        raise TableError(f"{where}: row '{group['row']}' has {len(values)} mismatch bounds "
                                         f"at {corner}")
                    cells[corner] = f"{show(min(values))} to {show(max(values))}"
                else:
                    if len(values) != 1:
                        raise TableError(f"{where}: row '{group['row']}' has {len(values)} values at {corner}")
                    cells[corner] = show(values[0])

        if measured:
            worst = _number(row["Worst"], where)
            corner, sample = _corner(row["Where"].split(",")[0].strip())
            if corner not in CORNERS:
                raise TableError(f"{where}: unknown corner '{corner}'")
            candidates = [point["value"] for point in group["points"]
                          if point["corner"] == corner and point["sample"] == sample]
            if not any(value is not None and show(value) == show(worst) for value in candidates):
                raise TableError(f"{where}: worst {row['Worst']} at {corner} is not a value of values.csv "
                                 f"row '{group['row']}'")
            at = corner if sample is None else f"{corner} sample {sample}"
            worst_text = f"{show(worst)} ({at}{', 3 sigma' if MISMATCH.search(row['Where']) else ''})"
        else:
            worst_text = "not measured"
            cells = dict.fromkeys(CORNERS, "not measured")

        status = row["Status"]
        stretch = status.endswith(" (stretch)")
        status = status.removesuffix(" (stretch)")
        status = status.removesuffix(" on the schematic")
        rows.append({"name": group["row"] if group else "", "about": row["Row"],
                     "limit": limit_text(row["Limit"], where), "unit": row["Unit"], "cells": cells,
                     "worst": worst_text, "status": status + (", stretch" if stretch else ""),
                     "netlists": {point["netlist"] for point in group["points"]} if group else set()})
    if queue:
        raise TableError(f"{source}: values.csv rows {', '.join(group['row'] for group in queue)} "
                         "match no row of table.md")
    return rows


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def grid_table(header, rows, widths):
    def wrapped(row):
        columns = [textwrap.wrap(str(cell), width) or [""] for cell, width in zip(row, widths)]
        height = max(len(column) for column in columns)
        return ["| " + " | ".join((column[line] if line < len(column) else "").ljust(width)
                                  for column, width in zip(columns, widths)) + " |"
                for line in range(height)]

    rule = lambda mark: "+" + "+".join(mark * (width + 2) for width in widths) + "+"
    lines = [rule("-"), *wrapped(header), rule("=")]
    for row in rows:
        lines += wrapped(row) + [rule("-")]
    return lines


def rst(rows, run, command, commit, changed, kinds, specification_only):
    tree = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    extracted = [cell for cell, seen in kinds.items() if seen == {"extracted"}]
    schematic = [cell for cell, seen in kinds.items() if seen == {"schematic"}]
    mixed = [cell for cell, seen in kinds.items() if len(seen) > 1]
    parts = []
    if extracted:
        parts.append(f"{run_cells.names(extracted)} {'is' if len(extracted) == 1 else 'are'} extracted by Magic "
                     "from the layout")
    if schematic:
        parts.append(f"{run_cells.names(schematic)} {'is a schematic' if len(schematic) == 1 else 'are schematics'}")
    if mixed:
        parts.append(f"{run_cells.names(mixed)} {'is' if len(mixed) == 1 else 'are'} extracted in some runs "
                     "and schematic in others")
    netlists = sorted({netlist for row in rows for netlist in row["netlists"]})
    which = ("the electrical characteristics that the specification bounds" if specification_only
             else "every row of the sign-off configuration")
    labels = (f"signoff labels the figures '{', '.join(netlists) or 'none'}' in its netlist column"
              + (", because not every cell is drawn. " if schematic or mixed else ". "))
    intro = (f"The table below gives {which} at the four corners, from the sign-off run in ``{run}``. "
             f"In its bench runs {', while '.join(parts)}. {labels}"
             "Mismatch rows give the 3-sigma bounds about the mean of their samples, rows run on listed "
             "samples give the least and the greatest of them, and a row that the run did not measure "
             "says so.")
    header = ["Parameter", "Limit", "Unit", *CORNERS, "Worst", "Status"]
    body = [[row["about"], row["limit"], row["unit"], *[row["cells"][corner] for corner in CORNERS],
             row["worst"], row["status"]] for row in rows]
    widths = [30, 8, 5, 10, 10, 10, 10, 12, 8]
    widths = [max(width, *(len(word) for cell in [header[i], *[line[i] for line in body]]
                            for word in str(cell).split()))
              for i, width in enumerate(widths)]
    comment = (f"Generated by scripts/datasheet_tables.py from spec/values.csv and spec/table.md of {run}, "
               f"on the work tree at {tree}. Regenerate it with '{command}', never by hand.")
    lines = [
        *[".. " + line if number == 0 else "   " + line
          for number, line in enumerate(textwrap.wrap(comment, 76))],
        "",
        *textwrap.wrap(intro, 79),
        "",
        *grid_table(header, body, widths),
    ]
    return "\n".join(lines) + "\n"


def work_tree():
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git cannot name the commit ({error})")
    return commit.stdout.strip(), bool(changes.stdout.strip())


def specification_rows(rows, limits):
    """The rows that the limits file holds, in the run's order."""
    try:
        entries = tomllib.loads(_read(limits)).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{limits}: {error}")
    if not entries:
        raise TableError(f"{limits}: no [[spec]] row")
    wanted = {entry.get("about") or entry.get("name") for entry in entries}
    missing = sorted(text for text in wanted if text not in {row["about"] for row in rows})
    if missing:
        raise TableError(f"{limits}: row '{missing[0]}' is not in the run's table.md")
    return [row for row in rows if row["about"] in wanted]


def make_table(run, out, limits=None):
    run = Path(run)
    table = read_table(run / "spec" / "table.md")
    groups = read_values(run / "spec" / "values.csv")
    rows = merge(table, groups, run / "spec" / "table.md")
    if limits:
        rows = specification_rows(rows, limits)
    kinds = netlist_of_cells(run)
    commit, changed = work_tree()
    command = " ".join(["python3 scripts/datasheet_tables.py", str(run),
                        *(["--limits", str(limits)] if limits else [])])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(rst(rows, run, command, commit, changed, kinds, bool(limits)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/navy_slice")
    parser.add_argument("--out", default="doc/tables/electrical.rst")
    parser.add_argument("--limits", help="keep only the rows of this limits file, "
                                         "e.g. signoff/navy_slice.limits.toml")
    args = parser.parse_args(argv)
    try:
        rows = make_table(args.run, args.out, args.limits)
    except TableError as error:
        print(f"datasheet_tables.py: {error}", file=sys.stderr)
        return 1
    missing = sum(row["worst"] == "not measured" for row in rows)
    print(f"datasheet_tables.py: {len(rows)} rows, {missing} not measured; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
