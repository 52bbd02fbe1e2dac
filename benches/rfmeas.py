"""Figures of the LNA benches, from the tables that their decks write with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """A wrdata table as an array of rows. Each vector takes an x column and one (real) or two (complex) value columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.size == 0 or data.shape[1] != columns:
        raise MeasureError(f"{path}: expected {columns} columns, found {data.shape[1] if data.size else 0}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    return data


def complex_vectors(path, count):
    """Frequency and `count` complex vectors from a wrdata table of complex vectors."""
    data = read_table(path, 3 * count)
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def db20(value):
    return 20 * np.log10(np.abs(value))


def stability_mu(s11, s21, s12, s22):
    """Edwards-Sinsky factor of the input side; the two-port is unconditionally stable where it exceeds 1."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def noise_figure_db(input_noise_density, source_resistance=Z0):
    """Noise figure from the input-referred noise (V/sqrt(Hz) at the source EMF) of a circuit whose source resistor is noiseless."""
    density = np.asarray(input_noise_density, dtype=float)
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    return 10 * np.log10(1 + density ** 2 / (4 * BOLTZMANN * T0 * source_resistance))


def tone_amplitude(time, signal, frequency, start, stop):
    """Amplitude of one tone over a whole number of its periods, by a direct Fourier sum on a uniform resample."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("window shorter than one period")
    if start < time[0] or start + periods / frequency > time[-1] * (1 + 1e-12):
        raise MeasureError("window outside the run")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    samples = 64 * periods
    grid = start + np.arange(samples) * (periods / frequency) / samples
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * frequency * (grid - start)
    return 2 * abs(np.mean(values * np.exp(-1j * phase)))


def settle_time(time, value, start, tolerance):
    """Time after `start` from which `value` stays within `tolerance` (relative) of its last value; 0 if it already did."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.abs(value / final - 1) > tolerance
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(time) - 1:
        raise MeasureError("never settles within the run")
    return max(0.0, time[last + 1] - start)


def worst_error_pct(measured, targets):
    """Largest relative error, in percent, of measured branch currents against their targets."""
    if not measured or set(measured) != set(targets):
        raise MeasureError(f"branches {sorted(measured)} do not match {sorted(targets)}")
    errors = {name: 100 * (measured[name] / targets[name] - 1) for name in targets}
    worst = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[worst]), worst


def read_values(path):
    """name = number lines of a log file, the last value of each name."""
    return values_of(Path(path).read_text(errors="replace"))


def values_of(text):
    """name = number lines of a log, the last value of each name."""
    values = {}
    for line in text.split("\n"):
        parts = line.split("=")
        if len(parts) == 2:
            try:
                values[parts[0].strip().lower()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                pass
    return values


# bench posts

def post_sparam(folder):
    band_steps = {}
    for step in ("hg", "mg", "lg"):
        frequency, (s11, s21, s12, s22) = complex_vectors(folder / f"band_{step}.txt", 4)
        band_steps[step] = (frequency, s11, s21)
    frequency, s11, s21 = band_steps["hg"]
    for f, gain, low in zip(frequency, db20(s21), db20(band_steps["lg"][2])):
        print(f"s21_hg_db = {gain:.4f}")
        print(f"step_db = {gain - low:.4f}")
    for step, (_, s11_step, s21_step) in band_steps.items():
        print(f"s11_{step}_db = {db20(s11_step).max():.4f}")
        print(f"s21_{step}_min_db = {db20(s21_step).min():.4f}")
    print(f"s11_db = {max(db20(s[1]).max() for s in band_steps.values()):.4f}")
    worst = math.inf
    for step in ("hg", "mg", "lg"):
        _, vectors = complex_vectors(folder / f"wide_{step}.txt", 4)
        mu = stability_mu(*vectors).min()
        print(f"mu_{step} = {mu:.4f}")
        worst = min(worst, mu)
    print(f"mu_min = {worst:.4f}")


def post_noise(folder):
    data = read_table(folder / "noise.txt", 2)
    nf = noise_figure_db(data[:, 1])
    for value in nf:
        print(f"nf_hg_db = {value:.4f}")


def first_rise(time, value, level):
    """Time of the first upward crossing of `level`, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if above[0] or not above.any():
        raise MeasureError("no rising crossing")
    k = int(np.argmax(above))
    return time[k - 1] + (level - value[k - 1]) * (time[k] - time[k - 1]) / (value[k] - value[k - 1])


def sample_at(time, value, when):
    time = np.asarray(time, float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError("sample outside the run")
    return float(np.interp(when, time, np.asarray(value, float)))


def average(time, value, start, stop):
    """Time-weighted mean over [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("window outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def needed(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"run.log has no {', '.join(missing)}")
    return [values[name] for name in names]


def post_main(folder):
    t_valid, t_tone, f_tone, v_incident, level = needed(read_values(folder / "run.log"), "t_valid", "t_tone", "f_tone", "v_incident", "vdd_level")
    out = read_table(folder / "out.txt", 2)
    amplitude = tone_amplitude(out[:, 0], out[:, 1], f_tone, t_tone + 10e-9, out[-1, 0])
    done = read_table(folder / "done.txt", 2)
    supply = read_table(folder / "supply.txt", 12)
    power = -sum(supply[:, 4 * k + 1] * supply[:, 4 * k + 3] for k in range(3))
    print(f"done_us = {1e6 * (first_rise(done[:, 0], done[:, 1], level / 2) - t_valid):.4f}")
    print(f"v_out_peak = {amplitude:.6e}")
    print(f"gain_db = {20 * math.log10(amplitude / v_incident):.4f}")
    print(f"power_mw = {1e3 * average(supply[:, 0], power, t_tone - 100e-9, t_tone):.4f}")


def post_startup(folder):
    values = read_values(folder / "run.log")
    if "t_valid" not in values:
        raise MeasureError("run.log has no t_valid")
    data = read_table(folder / "ref.txt", 2)
    print(f"start_us = {1e6 * settle_time(data[:, 0], data[:, 1], values['t_valid'], 0.01):.4f}")


BRANCHES = (("mb1", 35), ("mb3", 50), ("m1", 175), ("m3", 125))


def post_calibration(folder):
    t_valid, t_measure, i_ref, level = needed(read_values(folder / "run.log"), "t_valid", "t_measure", "i_ref", "vdd_level")
    code = read_table(folder / "code.txt", 12)
    bits = [sample_at(code[:, 0], code[:, 2 * k + 1], t_measure) > level / 2 for k in range(5)]
    print(f"sar_code = {sum(16 >> k for k, bit in enumerate(bits) if bit)}")
    print(f"done_us = {1e6 * (first_rise(code[:, 0], code[:, 11], level / 2) - t_valid):.4f}")
    branches = read_table(folder / "branches.txt", 8)
    measured = {name: sample_at(branches[:, 0], branches[:, 2 * k + 1], t_measure) for k, (name, _) in enumerate(BRANCHES)}
    targets = {name: ratio * i_ref for name, ratio in BRANCHES}
    for name, _ in BRANCHES:
        print(f"error_{name}_pct = {100 * (measured[name] / targets[name] - 1):.4f}")
    worst, _ = worst_error_pct(measured, targets)
    print(f"bias_error_pct = {worst:.4f}")


def post_start_after_en(folder):
    t_en, = needed(read_values(folder / "run.log"), "t_en")
    chain = read_table(folder / "chain.txt", 4)
    for name, column in (("vcas", 1), ("rep", 3)):
        time, value = chain[:, 0], chain[:, column]
        print(f"{name}_settle_us = {1e6 * settle_time(time, value, t_en, 0.01):.4f}")
        print(f"{name}_at_0u4_pct = {100 * (sample_at(time, value, t_en + 0.4e-6) / value[-1] - 1):.4f}")


def windowed_gain_db(time, signal, frequency, incident, start, stop, periods=10):
    """Gain in dB of one tone over windows of `periods` periods, one window starting every period from
    `start` to the last that ends by `stop`; returns the window starts and the gains."""
    if incident <= 0:
        raise MeasureError("incident wave is not positive")
    period = 1 / frequency
    count = math.floor((stop - start) / period + 1e-9) - periods + 1
    if count < 1:
        raise MeasureError("span shorter than one window")
    starts = start + period * np.arange(count)
    gains = [20 * math.log10(tone_amplitude(time, signal, frequency, s, s + periods * period) / incident) for s in starts]
    return starts, np.array(gains)


def gain_settle_time(starts, gains, change, final, tolerance):
    """Time from `change` until every later window's gain lies within `tolerance` dB of `final`."""
    starts, gains = np.asarray(starts, float), np.asarray(gains, float)
    outside = np.abs(gains - final) > tolerance
    if outside[-1]:
        raise MeasureError("gain never settles within the span")
    if not outside.any():
        return 0.0
    return max(0.0, starts[np.nonzero(outside)[0][-1] + 1] - change)


def post_gain_settle(folder):
    frequency, incident, first, second = needed(read_values(folder / "run.log"), "tone", "incident", "change_1", "change_2")
    out = read_table(folder / "out.txt", 2)
    time, signal = out[:, 0], out[:, 1]
    settled = 50e-9
    spans = (("down", first, second), ("up", second, time[-1]))
    for name, change, end in spans:
        before = tone_amplitude(time, signal, frequency, change - settled, change)
        starts, gains = windowed_gain_db(time, signal, frequency, incident, change, end)
        final = 20 * math.log10(tone_amplitude(time, signal, frequency, end - settled, end) / incident)
        print(f"gain_before_{name}_db = {20 * math.log10(before / incident):.4f}")
        print(f"gain_after_{name}_db = {final:.4f}")
        print(f"gain_lowest_{name}_db = {gains.min():.4f}")
        for tolerance, label in ((1.0, "1db"), (0.1, "0db1")):
            print(f"settle_{name}_{label}_us = {1e6 * gain_settle_time(starts, gains, change, final, tolerance):.4f}")


POSTS = {"sparam": post_sparam, "noise": post_noise, "main": post_main, "startup": post_startup, "calibration": post_calibration,
         "start_after_en": post_start_after_en, "gain_settle": post_gain_settle}


def main(argv):
    if len(argv) != 2 or argv[1] not in POSTS:
        print(f"usage: rfmeas.py {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        POSTS[argv[1]](folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
