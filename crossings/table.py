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
    """(row name, where, value) of every line of the values.csv beside a spec table."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing")
    values = []
    for line in path.read_text().splitlines()[1:]:
        cells = line.split(",")
        try:
            values.append((cells[0], cells[1], float(cells[2])))
        except (IndexError, ValueError):
            raise TableError(f"{path}: garbled line {line!r}") from None
    return values


def named_rows(spec_folder):
    """Rows of one run's spec table, each with the name of the row that its worst value belongs to.
    The table rounds its values, so a value within 0.1% at the same place matches. Rows that share a figure
    match the same values, and take their names in the order that both files keep."""
    values = read_values(spec_folder / "values.csv")
    rows = read_table(spec_folder / "table.md")
    used = set()
    for row in rows:
        try:
            worst = float(row["Worst"])
        except ValueError:
            raise TableError(f"{spec_folder}: worst value {row['Worst']!r} is not a number") from None
        names = [name for name, where, value in values
                 if where == row["Where"] and abs(value - worst) <= 1e-3 * max(abs(worst), 1e-12) and name not in used]
        if not names:
            raise TableError(f"{spec_folder}: no row left holds {row['Worst']} at {row['Where']}")
        row["Name"] = names[0]
        used.add(names[0])
    return rows


def rst_table(entries, corners):
    """One line a row, one column a corner: the worst value with its unit, marked where signoff did not find it met."""
    rows = {}
    for corner, row in entries:
        rows.setdefault(row["Name"], {"limit": row["Limit"], "unit": row["Unit"]})
        value = f"{row['Worst']} {row['Unit']}".rstrip()
        if not row["Status"].startswith("met"):
            value += f", {row['Status']}"
        rows[row["Name"]][corner] = value
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    for name, cells in rows.items():
        lines += [f"   * - {name}", f"     - {cells['limit']} {cells['unit']}".rstrip()]
        lines += [f"     - {cells.get(corner, 'not run')}" for corner in corners]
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
    sys.stdout.write(rst_table(entries, argv[2:]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
