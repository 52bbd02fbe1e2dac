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

CONTROLS = ("vgs", "vds", "vbs")


def exponents(order, count=len(CONTROLS)):
    """Exponents of every monomial of `count` controls with total degree up to `order`, lowest first."""
    found = [()]
    for _ in range(count):
        found = [term + (power,) for term in found for power in range(order + 1)]
    return sorted((term for term in found if sum(term) <= order), key=lambda term: (sum(term), term[::-1]))


def taylor_fit(points, current, span=0.05, order=5):
    """Coefficients c_e of id(u) = sum of c_e u^e about the origin, one per exponent e, where u holds the offsets
    of vgs, vds and vbs from the operating point. The fit uses the points with every offset within +- span, and
    a fit above third order keeps the first three orders free of the higher terms."""
    try:
        points = np.asarray(points, dtype=float)
        current = np.asarray(current, dtype=float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"sweep is not numeric ({error})") from None
    if points.ndim != 2 or points.shape[1] != len(CONTROLS) or current.shape != (points.shape[0],):
        raise ModelError(f"sweep needs one current for each point of {len(CONTROLS)} offsets")
    if not np.all(np.isfinite(points)) or not np.all(np.isfinite(current)):
        raise ModelError("sweep holds a value that is not a number")
    inside = np.all(np.abs(points) <= span * (1 + 1e-9), axis=1)
    for axis, name in enumerate(CONTROLS):
        levels = np.unique(np.round(points[inside, axis] / span, 6))
        if levels.size < order + 2 or levels[0] > -0.9 or levels[-1] < 0.9:
            raise ModelError(f"sweep does not cover {name} +- {span} V in {order + 2} or more steps")
    terms = exponents(order)
    scaled = points[inside] / span
    basis = np.stack([np.prod(scaled ** np.array(term), axis=1) for term in terms], axis=1)
    fitted, _, rank, _ = np.linalg.lstsq(basis, current[inside], rcond=None)
    if rank < len(terms):
        raise ModelError(f"sweep fixes only {rank} of the {len(terms)} terms of the fit")
    return {term: value / span ** sum(term) for term, value in zip(terms, fitted)}


def term_of(*axes):
    """Exponents of the monomial that is the product of the controls at these axes."""
    return tuple(axes.count(axis) for axis in range(len(CONTROLS)))


def quadratic_part(coefficients):
    """Symmetric matrix C2 with u.C2.u equal to the terms of degree two."""
    matrix = np.zeros((len(CONTROLS), len(CONTROLS)))
    for i in range(len(CONTROLS)):
        for j in range(len(CONTROLS)):
            term = term_of(i, j)
            matrix[i, j] = coefficients.get(term, 0.0) * (1 if i == j else 0.5)
    return matrix


def cubic_part(coefficients):
    """Symmetric tensor C3 with C3(u, u, u) equal to the terms of degree three. A term is shared among the
    orderings of its indices, 3!/(e1! e2! e3!) of them."""
    tensor = np.zeros((len(CONTROLS),) * 3)
    for i in range(len(CONTROLS)):
        for j in range(len(CONTROLS)):
            for k in range(len(CONTROLS)):
                term = term_of(i, j, k)
                orderings = 6 / np.prod([math.factorial(power) for power in term])
                tensor[i, j, k] = coefficients.get(term, 0.0) / orderings
    return tensor


def compressive(a1, a3):
    return a3 * a1 < 0


def gate_amplitude(a1, a3):
    """Peak amplitude at the gate where the third-order product would equal the fundamental, sqrt(4/3 |a1/a3|),
    for the device alone at fixed drain and body."""
    if not a1 > 0:
        raise ModelError(f"a1 = {a1:.4g} A/V: the device does not amplify at its operating point")
    if a3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(a1 / a3))


class Spectrum:
    """Phasors of a linear run at its frequencies, one row a frequency. A negative frequency gives the
    conjugate, as for a real signal."""

    def __init__(self, frequency, values):
        frequency = np.asarray(frequency, dtype=float)
        values = np.asarray(values, dtype=complex)
        if frequency.ndim != 1 or frequency.size == 0 or values.shape[0] != frequency.size:
            raise ModelError("a spectrum needs one row of values for each frequency")
        if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)) or np.any(frequency <= 0):
            raise ModelError("a spectrum holds a frequency or value that is not a positive number")
        self.frequency, self.values = frequency, values

    def __call__(self, frequency):
        match = np.nonzero(np.isclose(self.frequency, abs(frequency), rtol=1e-9, atol=0))[0]
        if match.size != 1:
            raise ModelError(f"the run has no point at {abs(frequency):.6g} Hz")
        value = self.values[match[0]]
        return value if frequency > 0 else np.conj(value)


@dataclass(frozen=True)
class Nonlinearity:
    """One transistor in the low-gain circuit. `coefficients` is its Taylor series in (vgs, vds, vbs), `drive` its
    controls per volt of incident wave, `coupling` maps each transistor (itself included) to this one's controls
    per ampere of channel current added in that one, and `output` is the output per ampere of its own channel current."""
    coefficients: dict
    drive: Spectrum
    coupling: dict
    output: Spectrum


def difference_current(quadratic, p, q):
    """Second-order channel current at f1 - f2 from controls p at f1 and q at f2."""
    return p @ quadratic @ np.conj(q)


def sum_current(quadratic, p):
    """Second-order channel current at 2 f1 from controls p at f1."""
    return p @ quadratic @ p / 2


def intermod_current(quadratic, cubic, p, q, difference, total):
    """Channel current at 2 f1 - f2: the cubic term 3/4 C3(p, p, q*) and the mixing of p with the controls
    `difference` at f1 - f2 and of q* with `total` at 2 f1, which the second-order currents leave."""
    return 0.75 * np.einsum("ijk,i,j,k", cubic, p, p, np.conj(q)) + p @ quadratic @ difference + np.conj(q) @ quadratic @ total


def intermod_outputs(devices, first, second):
    """Output at 2 first - second from each transistor's own third-order current, for incident waves of 1 V peak
    at both tones. The second-order currents of every transistor reach every other through `coupling`."""
    if not devices:
        raise ModelError("no transistor to take the intermodulation from")
    parts = {name: (quadratic_part(device.coefficients), cubic_part(device.coefficients)) for name, device in devices.items()}
    p = {name: np.asarray(device.drive(first)) for name, device in devices.items()}
    q = {name: np.asarray(device.drive(second)) for name, device in devices.items()}
    if any(value.shape != (len(CONTROLS),) for value in (*p.values(), *q.values())):
        raise ModelError(f"every drive must give the {len(CONTROLS)} controls")
    difference = {name: difference_current(parts[name][0], p[name], q[name]) for name in devices}
    total = {name: sum_current(parts[name][0], p[name]) for name in devices}
    outputs = {}
    for name, device in devices.items():
        missing = [source for source in devices if source not in device.coupling]
        if missing:
            raise ModelError(f"{name} has no coupling from {', '.join(missing)}")
        at_difference = sum(np.asarray(device.coupling[source](first - second)) * difference[source] for source in devices)
        at_sum = sum(np.asarray(device.coupling[source](2 * first)) * total[source] for source in devices)
        current = intermod_current(*parts[name], p[name], q[name], at_difference, at_sum)
        outputs[name] = complex(device.output(2 * first - second)) * current
    return outputs


def intercept_amplitudes(devices, gain, first, second):
    """Incident-wave amplitude of each transistor's term at the product 2 first - second, sqrt(|gain| / |output|),
    where `gain` is the output per volt of incident wave at `first`."""
    magnitude = abs(complex(gain(first)))
    if not magnitude > 0:
        raise ModelError("zero gain from the port to the output")
    amplitudes = {}
    for name, output in intermod_outputs(devices, first, second).items():
        amplitudes[name] = math.sqrt(magnitude / abs(output)) if output != 0 else math.inf
    return amplitudes


def worst_product(devices, gain, tones):
    """Frequency, combined amplitude and terms of whichever product, below or above the tones, is the larger."""
    low, high = sorted(tones)
    if not 0 < low < high:
        raise ModelError(f"tones {tones} must be positive and distinct")
    results = []
    for first, second in ((low, high), (high, low)):
        terms = intercept_amplitudes(devices, gain, first, second)
        results.append((2 * first - second, combined_amplitude(terms.values()), terms))
    return min(results, key=lambda result: result[1])


def combined_amplitude(amplitudes):
    """Terms added in phase at the port, the worst case: 1/A^2 = sum of 1/A_k^2."""
    amplitudes = [float(value) for value in amplitudes]
    if not amplitudes or any(not value > 0 for value in amplitudes):
        raise ModelError("every term must be a positive amplitude")
    total = sum(1 / value ** 2 for value in amplitudes)
    return 1 / math.sqrt(total) if total > 0 else math.inf


def available_dbm(amplitude, resistance=Z0):
    """Available power of a port whose incident wave has this peak amplitude, A^2 / (2 R), in dBm."""
    if not amplitude > 0:
        raise ModelError("amplitude must be positive")
    if math.isinf(amplitude):
        return math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)
