"""Two-tone intercept of the LNA from the rf_out tables of the two_tone bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from rfmeas import MeasureError, read_table

Z0 = 50.0
IM3_SLOPE = (2.7, 3.3)
FUNDAMENTAL_SLOPE = (0.9, 1.1)
FLOOR_MARGIN_DB = 20.0


def dbm(amplitude, resistance=Z0):
    """Power of a sine of peak `amplitude` into `resistance`, in dBm."""
    if amplitude <= 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def products(first, second):
    """The tones low then high, and the third-order products below and above them."""
    low, high = sorted((first, second))
    if not 0 < low < high:
        raise MeasureError(f"tones {first} and {second} Hz must be positive and distinct")
    return low, high, 2 * low - high, 2 * high - low


def whole_periods(length, frequency):
    periods = length * frequency
    if periods < 1 or abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise MeasureError(f"the {1e9 * length:g} ns window holds {periods:.6f} periods of {frequency / 1e9:g} GHz")
    return round(periods)


def amplitudes(time, signal, start, stop, frequencies):
    """Peak amplitude at each frequency, from the spectrum of a uniform resample of [start, stop)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run ({time[0]:g} to {time[-1]:g} s)")
    length = stop - start
    bins = [whole_periods(length, frequency) for frequency in frequencies]

    # a gap in the table would be bridged silently by the resample, so refuse coarse steps
    inside = (time >= start) & (time <= stop)
    steps = np.diff(time[inside])
    if steps.size < 2 or steps.max() > 1 / (16 * max(frequencies)):
        raise MeasureError(f"the table is too coarse in the window (largest step {steps.max() if steps.size else length:g} s)")

    samples = max(round(length / np.median(steps)), 8 * max(bins))
    grid = start + np.arange(samples) * (length / samples)
    spectrum = np.fft.rfft(np.interp(grid, time, signal)) / samples
    return [2 * abs(spectrum[k]) for k in bins]


def tone_powers(time, signal, start, stop, first, second):
    """Output powers (dBm) of the low and high tone and of the products below and above them."""
    return [dbm(a) for a in amplitudes(time, signal, start, stop, products(first, second))]


def intercept(levels):
    """Fits and intercept points from (input dBm, fundamental dBm, third-order dBm) at each level."""
    if len(levels) < 2:
        raise MeasureError(f"{len(levels)} input level, at least two are needed for a slope")
    levels = sorted(levels)
    p_in, p_fund, p_im3 = (np.array(column) for column in zip(*levels))
    if np.ptp(p_in) < 3:
        raise MeasureError("input levels span less than 3 dB")
    if not np.all(np.isfinite(p_im3)):
        raise MeasureError("a third-order product is missing")
    fund_slope, fund_offset = np.polyfit(p_in, p_fund, 1)
    im3_slope, im3_offset = np.polyfit(p_in, p_im3, 1)
    return {
        "p_in": p_in,
        "iip3": p_in + (p_fund - p_im3) / 2,
        "gain": p_fund - p_in,
        "fund_slope": fund_slope,
        "im3_slope": im3_slope,
        "iip3_fit": (fund_offset - im3_offset) / (im3_slope - fund_slope),
    }


def read_log(path):
    """Every `name = value` line of a log, the values of each name as strings in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for line in path.read_text(errors="replace").split("\n"):
        parts = line.split("=")
        if len(parts) == 2 and parts[1].split():
            values.setdefault(parts[0].strip().lower(), []).append(parts[1].split()[0])
    return values


def number(text, name, source="run.log"):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{source}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {name} = {text} is not finite")
    return value


def one(log, name, source="run.log"):
    if name not in log:
        raise MeasureError(f"{source} has no {name}")
    return number(log[name][-1], name, source)


def in_band(value, band):
    return band[0] <= value <= band[1]


def post_two_tone(folder):
    folder = Path(folder)
    log = read_log(folder / "run.log")
    first, second = one(log, "tone_first"), one(log, "tone_second")
    start, stop = one(log, "t_window"), one(log, "t_end")
    if "two_tone_dbm" not in log:
        raise MeasureError("run.log names no two-tone level")

    # two tones at each level
    levels = []
    for text in log["two_tone_dbm"]:
        p_in = number(text, "two_tone_dbm")
        table = read_table(folder / f"two_tone_{text}.txt", 2)
        low, high, below, above = tone_powers(table[:, 0], table[:, 1], start, stop, first, second)
        p_fund = (low + high) / 2
        p_im3 = max(below, above)
        print(f"p_in_dbm = {p_in:.4f}")
        print(f"p_fund_dbm = {p_fund:.4f}")
        print(f"p_im3_low_dbm = {below:.4f}")
        print(f"p_im3_high_dbm = {above:.4f}")
        print(f"iip3_level_dbm = {p_in + (p_fund - p_im3) / 2:.4f}")
        levels.append((p_in, p_fund, p_im3))
    fit = intercept(levels)

    # floor from the first tone alone, which leaves the second tone and both products empty
    table = read_table(folder / "single_tone.txt", 2)
    empty = (second, *products(first, second)[2:])
    floor = max(dbm(a) for a in amplitudes(table[:, 0], table[:, 1], start, stop, empty))
    margin = min(level[2] for level in levels) - floor

    print(f"gain_lg_db = {fit['gain'][0]:.4f}")
    print(f"fund_slope = {fit['fund_slope']:.4f}")
    print(f"im3_slope = {fit['im3_slope']:.4f}")
    print(f"iip3_fit_dbm = {fit['iip3_fit']:.4f}")
    print(f"iip3_two_tone_dbm = {fit['iip3'][0]:.4f}")
    print(f"floor_dbm = {floor:.4f}")
    print(f"floor_margin_db = {margin:.4f}")

    if not in_band(fit["im3_slope"], IM3_SLOPE):
        raise MeasureError(f"third-order slope {fit['im3_slope']:.3f} dB/dB outside {IM3_SLOPE[0]} to {IM3_SLOPE[1]}")
    if not in_band(fit["fund_slope"], FUNDAMENTAL_SLOPE):
        raise MeasureError(f"fundamental slope {fit['fund_slope']:.3f} dB/dB outside {FUNDAMENTAL_SLOPE[0]} to {FUNDAMENTAL_SLOPE[1]}")
    if margin < FLOOR_MARGIN_DB:
        raise MeasureError(f"numerical floor only {margin:.1f} dB under the smallest product, {FLOOR_MARGIN_DB:g} dB needed")


def compare(two_tone_log, model_log):
    """The transistors' two-tone intercept beside the model's, each as its own run printed it."""
    transistors, model = read_log(two_tone_log), read_log(model_log)
    measured = {name: one(transistors, name, two_tone_log) for name in ("iip3_two_tone_dbm", "gain_lg_db", "im3_slope")}
    predicted = one(model, "iip3_lg_dbm", model_log)
    print(f"iip3_two_tone_dbm = {measured['iip3_two_tone_dbm']:.4f}")
    print(f"iip3_lg_dbm = {predicted:.4f}")
    print(f"iip3_model_minus_two_tone_db = {predicted - measured['iip3_two_tone_dbm']:.4f}")
    for name in ("iip3_m1_dbm", "iip3_m3_dbm"):
        if name in model:
            print(f"{name} = {one(model, name, model_log):.4f}")
    print(f"gain_lg_db = {measured['gain_lg_db']:.4f}")
    print(f"im3_slope = {measured['im3_slope']:.4f}")


def main(argv):
    try:
        if len(argv) == 4 and argv[1] == "compare":
            compare(Path(argv[2]), Path(argv[3]))
        elif len(argv) == 1:
            post_two_tone(Path(os.environ.get("SIGNOFF_DIR", ".")))
        else:
            print("usage: twotone.py (the post, in SIGNOFF_DIR) | twotone.py compare TWO_TONE_LOG MODEL_LOG", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
