"""Behavioural model of the 2.4 GHz LNA: stage gains, noise figure and low-gain IIP3 from block runs.

Gains are referred to the incident wave at the 50 ohm input port, half the source EMF."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


class ModelError(Exception):
    pass


# sweeps and tables

def sweep(x, *columns, least=5):
    """A sweep as float arrays, checked: at least `least` points, finite, x strictly increasing, columns as long as x."""
    try:
        x = np.asarray(x, dtype=float)
        columns = [np.asarray(column, dtype=complex if np.iscomplexobj(column) else float) for column in columns]
    except (TypeError, ValueError) as error:
        raise ModelError(f"sweep is not numeric ({error})") from None
    if x.ndim != 1 or x.size < least:
        raise ModelError(f"sweep has {x.size} points, at least {least} are needed")
    if not np.all(np.isfinite(x)) or not all(np.all(np.isfinite(column)) for column in columns):
        raise ModelError("sweep holds a value that is not a number")
    if np.any(np.diff(x) <= 0):
        raise ModelError("sweep is not increasing")
    if any(column.shape != x.shape for column in columns):
        raise ModelError("sweep columns differ in length")
    return (x, *columns)


def read_table(path):
    """Vector names and rows of a wrdata table written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: unreadable ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ModelError(f"{path}: rows do not match the {len(names)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: holds a value that is not a number")
    return names, rows


def column(names, rows, name):
    """One vector of a table: complex where wrdata gave it two columns, else real."""
    places = [k for k, each in enumerate(names) if each == name]
    if len(places) == 1:
        return rows[:, places[0]]
    if len(places) == 2 and places[1] == places[0] + 1:
        return rows[:, places[0]] + 1j * rows[:, places[1]]
    raise ModelError(f"table has no vector {name}")


def at_frequencies(frequency, values, points):
    """Values of a run at the given frequencies, which must be among its points."""
    frequency, values = sweep(frequency, values, least=1)
    picked = []
    for point in np.atleast_1d(points):
        match = np.nonzero(np.isclose(frequency, point, rtol=1e-9, atol=0))[0]
        if match.size != 1:
            raise ModelError(f"the run has no point at {point:.6g} Hz")
        picked.append(values[match[0]])
    return np.array(picked)


def db20(value):
    return 20 * np.log10(np.abs(value))


# stage gains

@dataclass(frozen=True)
class Resonator:
    """H(f) = H0 / (1 + jQ(f/f0 - f0/f))"""
    h0: float
    f0: float
    q: float

    def __call__(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.h0 / (1 + 1j * self.q * (frequency / self.f0 - self.f0 / frequency))


def fit_resonator(frequency, gain):
    """Resonator fitted to the magnitude of a gain, from 1/|H|^2 = c0 + c1 f^2 + c2 / f^2, which is linear in c.
    Each row is weighted by |H|^2, so the relative error is what is minimised. Frequency is scaled to the
    middle of the span to keep the columns of the fit of one size."""
    frequency, gain = sweep(frequency, gain)
    if np.any(gain == 0):
        raise ModelError("gain is zero at a point of the sweep")
    middle = math.sqrt(frequency[0] * frequency[-1])
    x = frequency / middle
    inverse = 1 / np.abs(gain) ** 2
    basis = np.stack([np.ones_like(x), x ** 2, x ** -2], axis=1)
    weights = 1 / inverse
    c0, c1, c2 = np.linalg.lstsq(basis * weights[:, None], inverse * weights, rcond=None)[0]
    if c1 <= 0 or c2 <= 0 or c0 + 2 * math.sqrt(c1 * c2) <= 0:
        raise ModelError(f"gain is not a resonance over the sweep (c0 {c0:.3g}, c1 {c1:.3g}, c2 {c2:.3g})")
    f0 = (c2 / c1) ** 0.25 * middle
    if not frequency[0] < f0 < frequency[-1]:
        raise ModelError(f"resonance at {f0 / 1e9:.4g} GHz lies outside the sweep")
    h0 = 1 / math.sqrt(c0 + 2 * math.sqrt(c1 * c2))
    q = h0 * (c1 * c2) ** 0.25
    return Resonator(h0, f0, q)


def cascade(stages, frequency):
    """Voltage gain of stages in series."""
    if not stages:
        raise ModelError("no stage to cascade")
    frequency, = sweep(frequency, least=1)
    if frequency[0] <= 0:
        raise ModelError("frequency must be positive")
    return np.prod([stage(frequency) for stage in stages], axis=0)


# noise

def source_noise(resistance=Z0):
    """Density squared (V^2/Hz) of the source resistor's EMF at T0."""
    return 4 * BOLTZMANN * T0 * resistance


def noise_factor(input_density, resistance=Z0):
    """Noise factor from the input-referred density (V/sqrt(Hz) at the source EMF) of a circuit with a noiseless source."""
    density = np.asarray(input_density, dtype=float)
    if np.any(density < 0):
        raise ModelError("negative noise density")
    return 1 + density ** 2 / source_noise(resistance)


def friis(factors, gains):
    """F = F1 + (F2 - 1) / Ga1 + (F3 - 1) / (Ga1 Ga2) + ..., stages in signal order."""
    factors = [float(value) for value in factors]
    gains = [float(value) for value in gains]
    if not factors or len(gains) != len(factors) - 1:
        raise ModelError(f"{len(factors)} stages need {max(len(factors) - 1, 0)} gains, got {len(gains)}")
    if any(value < 1 for value in factors) or any(value <= 0 for value in gains):
        raise ModelError("a noise factor below one or a gain not above zero")
    total, gain = factors[0], 1.0
    for factor, stage_gain in zip(factors[1:], gains):
        gain *= stage_gain
        total += (factor - 1) / gain
    return total


def available_gain(voltage_gain, output_impedance, resistance=Z0):
    """Available power gain from the incident wave of a port of `resistance` to a node of Thevenin
    impedance `output_impedance`, where the node's voltage is `voltage_gain` times the incident wave."""
    real = np.real(output_impedance)
    if np.any(real <= 0):
        raise ModelError("output impedance has no positive real part")
    return np.abs(voltage_gain) ** 2 * resistance / (4 * real)


NOISE_NAME = re.compile(r"^onoise[._](?:([a-z])\.)?(.+)$")


def device_totals(names):
    """The per-device vectors of an ngspice noise plot. A generator's vector is named as its device's
    total followed by '.' or '_' and the generator, so a name that extends another one is dropped."""
    contributions = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(contributions)
    totals = []
    for name in contributions:
        stems = [name[:k] for k, letter in enumerate(name) if letter in "._" and k > len("onoise")]
        if not any(stem in known for stem in stems):
            totals.append(name)
    if not totals:
        raise ModelError("noise table has no device contributions")
    return totals


def instance_path(name):
    match = NOISE_NAME.match(name)
    if not match:
        raise ModelError(f"{name} is not a noise contribution")
    return match.group(2)


def under(path, instances):
    return any(path == instance or path.startswith(instance + ".") for instance in instances)


def group_noise(names, rows, groups, default):
    """Output noise power density (V^2/Hz) of each group of devices, by instance path. `groups` maps a
    group to its instance paths, and devices under none of them go to `default`. Fails unless the groups
    add up to the total output noise within 1%."""
    if "onoise_spectrum" not in names:
        raise ModelError("noise table has no onoise_spectrum")
    powers = {group: np.zeros(rows.shape[0]) for group in (*groups, default)}
    for name in device_totals(names):
        path = instance_path(name)
        group = next((group for group, instances in groups.items() if under(path, instances)), default)
        powers[group] += column(names, rows, name) ** 2
    total = column(names, rows, "onoise_spectrum") ** 2
    if np.any(total <= 0):
        raise ModelError("total output noise is not positive")
    ratio = sum(powers.values()) / total
    if np.any(np.abs(ratio - 1) > 0.01):
        raise ModelError(f"contributions add up to {ratio.min():.4f} to {ratio.max():.4f} of the total output noise")
    return powers


def input_referred_terms(names, rows, groups, default, resistance=Z0):
    """Each group's share of the noise factor, F - 1 = sum of its output noise over the output noise that
    the source resistor would give at T0."""
    powers = group_noise(names, rows, groups, default)
    output = column(names, rows, "onoise_spectrum")
    inputs = column(names, rows, "inoise_spectrum")
    if np.any(inputs <= 0):
        raise ModelError("input-referred noise is not positive")
    source_at_output = source_noise(resistance) * (output / inputs) ** 2
    return {group: power / source_at_output for group, power in powers.items()}


# linearity

def polynomial_at(voltage, current, centre, span=0.1, order=5):
    """Coefficients a0 .. a_order of id(v) = a0 + a1 v + a2 v^2 + ..., with v taken from `centre`, fitted
    over centre +- span. A fit above third order keeps a1 and a3 free of the higher terms."""
    voltage, current = sweep(voltage, current, least=2 * (order + 1))
    inside = np.abs(voltage - centre) <= span * (1 + 1e-9)
    if inside.sum() < 2 * (order + 1):
        raise ModelError(f"only {inside.sum()} points within {span} V of {centre:.4f} V")
    if voltage[inside][0] > centre - 0.9 * span or voltage[inside][-1] < centre + 0.9 * span:
        raise ModelError(f"sweep does not cover {centre:.4f} +- {span} V")
    u = (voltage[inside] - centre) / span
    scaled = np.polynomial.polynomial.polyfit(u, current[inside], order)
    return scaled / span ** np.arange(order + 1)


def compressive(a1, a3):
    return a3 * a1 < 0


def gate_amplitude(a1, a3):
    """Peak amplitude at the gate where the third-order product would equal the fundamental, sqrt(4/3 |a1/a3|)."""
    if not a1 > 0:
        raise ModelError(f"a1 = {a1:.4g} A/V: the device does not amplify at its operating point")
    if a3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(a1 / a3))


def port_amplitude(gate, gain):
    """Incident-wave amplitude at the port that gives `gate` at the device, through a voltage gain."""
    magnitude = abs(gain)
    if not magnitude > 0:
        raise ModelError("zero gain from the port to the device")
    return gate / magnitude


def combined_amplitude(amplitudes):
    """Terms added in phase at the port, the worst case: 1/A^2 = sum of 1/A_k^2."""
    amplitudes = [float(value) for value in amplitudes]
    if not amplitudes or any(not value > 0 for value in amplitudes):
        raise ModelError("every term must be a positive amplitude")
    return 1 / math.sqrt(sum(1 / value ** 2 for value in amplitudes))


def available_dbm(amplitude, resistance=Z0):
    """Available power of a port whose incident wave has this peak amplitude, A^2 / (2 R), in dBm."""
    if not amplitude > 0:
        raise ModelError("amplitude must be positive")
    if math.isinf(amplitude):
        return math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)
