"""CPU seconds of each bench of sign-off output folders, summed from the cpu_s figure that every run
prints: a command bench in command.log for all of its simulations, a plain deck in run.log."""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_s = (\S+)\s*$", re.MULTILINE)


class TableError(Exception):
    pass


def run_seconds(folder):
    """The CPU seconds that one run folder printed."""
    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        log = folder / "run.log"
    if not log.is_file():
        raise TableError(f"{folder}: no command.log or run.log")
    values = FIGURE.findall(log.read_text(errors="replace"))
    if len(values) != 1:
        raise TableError(f"{log}: {len(values)} cpu_s lines, not one")
    try:
        seconds = float(values[0])
    except ValueError:
        raise TableError(f"{log}: cpu_s is {values[0]!r}") from None
    if not seconds >= 0:
        raise TableError(f"{log}: cpu_s is {values[0]}")
    return seconds


def bench_seconds(output):
    """Runs and CPU seconds by bench, over every spec folder below an output folder. Runs below
    faults/ count under their own line, since a fault reruns a bench on a patched copy."""
    output = Path(output)
    totals = {}
    for spec in sorted(output.rglob("spec")):
        if not spec.is_dir():
            continue
        group = "fault runs of " if "faults" in spec.relative_to(output).parts else ""
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                key = group + bench.name
                runs, seconds = totals.get(key, (0, 0.0))
                totals[key] = (runs + 1, seconds + run_seconds(run))
    if not totals:
        raise TableError(f"{output}: no bench runs")
    return totals


def table(outputs):
    lines = ["| Configuration | Bench | Runs | CPU seconds |", "|---|---|---|---|"]
    total = 0.0
    for output in outputs:
        for bench, (runs, seconds) in bench_seconds(output).items():
            lines.append(f"| {Path(output).name} | {bench} | {runs} | {seconds:.0f} |")
            total += seconds
    lines.append(f"| | all benches | | {total:.0f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: cpu_table.py OUTPUT_FOLDER...", file=sys.stderr)
        return 2
    try:
        print(table(argv[1:]))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
