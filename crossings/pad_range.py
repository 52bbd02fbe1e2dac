"""Lg that centres the input match at tt for each rf_in pad capacitance, and the RF rows with that Lg
at tt, ss_cold and ff_hot, run through crossings/pad_range.toml."""

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from rfmeas import MeasureError, complex_vectors  # noqa: E402

CONFIG = "crossings/pad_range.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
SIGNOFF = "signoff"

PADS_FF = (100, 150, 200, 300)
BOARD_PAD_FF, BOARD_LG_NH = 150, 10.4
CORNERS = ("tt", "ss_cold", "ff_hot")
ROWS = ("s11", "s21_hg", "nf_hg")
CENTRE = 2.44e9
Z0 = 50.0


class PadError(Exception):
    pass


# lg with its series resistance at q 30, as in benches/board.inc
def lg_impedance(frequency, lg_nh):
    return 5.62 * lg_nh / 11 + 2j * np.pi * frequency * lg_nh * 1e-9


def chip_admittance(frequency, s11, pad_ff, lg_nh):
    """Admittance into rf_in without the pad, from S11 at the port through the board's lg and pad."""
    port = Z0 * (1 + s11) / (1 - s11)
    return 1 / (port - lg_impedance(frequency, lg_nh)) - 2j * np.pi * frequency * pad_ff * 1e-15


def reflection(frequency, admittance, pad_ff, lg_nh):
    load = 1 / (admittance + 2j * np.pi * frequency * pad_ff * 1e-15)
    impedance = lg_impedance(frequency, lg_nh) + load
    return (impedance - Z0) / (impedance + Z0)


def s11_minimum(frequency, s11):
    """Frequency of the least abs(S11), by a parabola through the least point and its neighbours."""
    magnitude = np.abs(s11)
    k = int(np.argmin(magnitude))
    if k == 0 or k == len(frequency) - 1:
        return float(frequency[k])
    f, m = frequency[k - 1:k + 2], magnitude[k - 1:k + 2]
    a, b, _ = np.polyfit(f - f[1], m, 2)
    return float(f[1] - b / (2 * a)) if a > 0 else float(f[1])


def centring_lg(frequency, s11, pad_ff, lg_nh, board_pad_ff):
    """Lg, to 0.01 nH, that puts the S11 minimum at CENTRE with pad_ff on rf_in, and the S11 there.
    The chip's admittance is fitted by a quadratic over the band, so the result holds inside it."""
    admittance = chip_admittance(frequency, s11, board_pad_ff, lg_nh)
    scale = frequency - CENTRE
    real = np.polyfit(scale, admittance.real, 2)
    imag = np.polyfit(scale, admittance.imag, 2)
    grid = np.linspace(frequency[0], frequency[-1], 321)
    fitted = np.polyval(real, grid - CENTRE) + 1j * np.polyval(imag, grid - CENTRE)

    def minimum(lg):
        return s11_minimum(grid, reflection(grid, fitted, pad_ff, lg))

    low, high = 1.0, 40.0
    if not minimum(low) > CENTRE > minimum(high):
        raise PadError(f"pad {pad_ff} fF: no lg from {low} to {high} nH centres the match")
    while high - low > 0.01:
        middle = (low + high) / 2
        low, high = (middle, high) if minimum(middle) > CENTRE else (low, middle)
    lg = round((low + high) / 2, 2)
    at_centre = reflection(np.array([CENTRE]), np.polyval(real, [0]) + 1j * np.polyval(imag, [0]), pad_ff, lg)
    return lg, float(20 * np.log10(abs(at_centre[0])))


def limits(path=LIMITS):
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    return {name: (rows[name].get("min"), rows[name].get("max")) for name in ROWS}


def worst_values(path, bounds):
    """Worst value of each row at each corner of a values.csv: the greatest under a max, the least over a min."""
    path = Path(path)
    if not path.is_file():
        raise PadError(f"{path}: missing")
    found = {}
    for line in path.read_text().splitlines()[1:]:
        cells = line.split(",")
        try:
            name, corner, value = cells[0], cells[1].split()[0], float(cells[2])
        except (IndexError, ValueError):
            raise PadError(f"{path}: garbled line {line!r}") from None
        if name in bounds:
            found.setdefault((name, corner), []).append(value)
    worst = {}
    for name, (low, _) in bounds.items():
        for corner in CORNERS:
            if (name, corner) not in found:
                raise PadError(f"{path}: no {name} at {corner}")
            values = found[(name, corner)]
            worst[(name, corner)] = min(values) if low is not None else max(values)
    return worst


def misses(cases, bounds):
    missed = []
    for pad, lg, corner, values in cases:
        for name, value in zip(ROWS, values):
            low, high = bounds[name]
            if (low is not None and value < low) or (high is not None and value > high):
                missed.append(f"pad {pad} fF, Lg {lg} nH, {corner}: {name} {value:.2f} dB against {low if low is not None else high} dB")
    return missed


def rst_table(cases):
    header = ["Pad", "Lg", "Corner", "S11, worst in band", "S21 high gain, worst in band", "NF high gain, worst in band"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(header)]
    for pad, lg, corner, values in cases:
        cells = [f"{pad} fF", f"{lg:.1f} nH", corner] + [f"{value:.2f} dB" for value in values]
        lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(cells)]
    return "\n".join(lines) + "\n"


def simulate(out, benches, corners, pad_ff, lg_nh):
    command = [SIGNOFF, "sim", CONFIG, *benches, "--corner", ",".join(corners), "--at", f"pad_ff={pad_ff}",
               "--at", f"lg_nh={lg_nh}", "-j", "2", "--out", str(out)]
    print(" ".join(command), flush=True)
    with open(f"{out}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def band(out, corner):
    folders = sorted((out / "spec" / "sparam").glob(f"{corner}_*"))
    if len(folders) != 1:
        raise PadError(f"{out}: {len(folders)} sparam runs at {corner}, not one")
    return complex_vectors(folders[0] / "band_hg.txt", 4)


def main(argv):
    if len(argv) != 2:
        print("usage: pad_range.py FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bounds = limits()

        # the input of the chip, seen through the default board
        simulate(folder / "board", ["sparam"], ["tt"], BOARD_PAD_FF, BOARD_LG_NH)
        frequency, (s11, *_) = band(folder / "board", "tt")
        chosen = {pad: centring_lg(frequency, s11, pad, BOARD_LG_NH, BOARD_PAD_FF) for pad in PADS_FF}

        cases = []
        for pad in PADS_FF:
            lg = round(chosen[pad][0], 1)
            out = folder / f"pad_{pad}"
            simulate(out, ["sparam", "noise"], CORNERS, pad, lg)
            worst = worst_values(out / "spec" / "values.csv", bounds)
            cases += [(pad, lg, corner, [worst[(name, corner)] for name in ROWS]) for corner in CORNERS]
            frequency, (s11, *_) = band(out, "tt")
            print(f"pad {pad} fF: lg {chosen[pad][0]:.2f} nH, run at {lg:.1f} nH; S11 minimum at "
                  f"{s11_minimum(frequency, s11) / 1e9:.4f} GHz at tt ({chosen[pad][1]:.1f} dB predicted at 2.44 GHz)")
    except (PadError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = rst_table(cases)
    (folder / "table.rst").write_text(text)
    print(text)
    missed = misses(cases, bounds)
    for line in missed:
        print(f"missed: {line}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
