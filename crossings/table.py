"""Table of the crossing runs, one line a row and corner, from the spec tables that signoff sim leaves."""

import sys
from pathlib import Path


class TableError(Exception):
    pass


def read_table(path):
    """Rows of a markdown table as dictionaries keyed by its header."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a row has {len(cells)} cells, the header {len(header)}")
        rows.append(dict(zip(header, cells)))
    needed = {"Row", "Limit", "Worst", "Unit", "Where", "Status"}
    if not needed <= set(header):
        raise TableError(f"{path}: header lacks {', '.join(sorted(needed - set(header)))}")
    return rows


def read_values(path):
    """(where, value) to row name, from the values.csv beside a spec table."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    names = {}
    for line in path.read_text().splitlines()[1:]:
        cells = line.split(",")
        if len(cells) < 3:
            raise TableError(f"{path}: short line {line!r}")
        names[(cells[1], cells[2])] = cells[0]
    return names


def named_rows(spec_folder):
    """Rows of one run's spec table, each with the name of the row that its worst value belongs to."""
    names = read_values(spec_folder / "values.csv")
    rows = read_table(spec_folder / "table.md")
    for row in rows:
        key = (row["Where"], row["Worst"])
        if key not in names:
            raise TableError(f"{spec_folder}: no value {row['Worst']} at {row['Where']} in values.csv")
        row["Name"] = names[key]
    return rows


def rst_table(entries):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Row", "     - Worst", "     - Where", "     - Limit", "     - Status"]
    for corner, row in entries:
        lines += [f"   * - {corner}", f"     - {row['Name']}", f"     - {row['Worst']} {row['Unit']}".rstrip(), f"     - {row['Where']}",
                  f"     - {row['Limit']}", f"     - {row['Status']}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: table.py FOLDER CORNER...", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        entries = [(corner, row) for corner in argv[2:] for row in named_rows(folder / corner / "spec")]
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(rst_table(entries))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
