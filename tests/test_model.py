import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import lna_model as model  # noqa: E402
import model as bench  # noqa: E402

GROUPS = {"stage1": ("xlna.xs1",), "stage2": ("xlna.xcore", "xlna.rl2"), "rest": ("xlna",)}


# linearity

def grid(span=0.05, steps=11):
    axis = np.linspace(-span, span, steps)
    return np.stack([each.ravel() for each in np.meshgrid(axis, axis, axis, indexing="ij")], axis=1)


KNOWN = {(1, 0, 0): 0.021, (0, 1, 0): 0.0015, (0, 0, 1): 0.003, (2, 0, 0): 0.022, (1, 1, 0): 0.0077,
         (1, 0, 1): 0.0058, (3, 0, 0): -0.047, (2, 1, 0): 0.0099, (1, 2, 0): -0.0178, (0, 3, 0): 0.0057}


def series(points, coefficients, constant=3.5e-3):
    return constant + sum(value * np.prod(points ** np.array(term), axis=1) for term, value in coefficients.items())


def test_taylor_coefficients_are_fitted_back():
    points = grid()
    fitted = model.taylor_fit(points, series(points, KNOWN))
    for term, value in KNOWN.items():
        assert fitted[term] == pytest.approx(value, rel=1e-6)
    assert fitted[(0, 2, 0)] == pytest.approx(0, abs=1e-9)


def test_fifth_order_terms_do_not_bias_the_third():
    points = grid()
    current = series(points, {**KNOWN, (5, 0, 0): 2.0, (3, 2, 0): -1.5, (0, 0, 5): 0.7})
    fitted = model.taylor_fit(points, current)
    for term in ((1, 0, 0), (3, 0, 0), (2, 1, 0), (1, 2, 0)):
        assert fitted[term] == pytest.approx(KNOWN[term], rel=1e-6)


def test_parts_of_degree_two_and_three_match_the_series():
    quadratic, cubic = model.quadratic_part(KNOWN), model.cubic_part(KNOWN)
    u = np.array([0.013, -0.021, 0.007])
    second = sum(value * np.prod(u ** np.array(term)) for term, value in KNOWN.items() if sum(term) == 2)
    third = sum(value * np.prod(u ** np.array(term)) for term, value in KNOWN.items() if sum(term) == 3)
    assert u @ quadratic @ u == pytest.approx(second)
    assert np.einsum("ijk,i,j,k", cubic, u, u, u) == pytest.approx(third)
    assert np.allclose(cubic, cubic.transpose(1, 0, 2)) and np.allclose(cubic, cubic.transpose(2, 1, 0))


def test_gate_amplitude_is_the_closed_form():
    assert model.gate_amplitude(0.02, -0.05) == pytest.approx(math.sqrt(4 / 3 * 0.4))
    assert model.gate_amplitude(0.02, 0.05) == pytest.approx(math.sqrt(4 / 3 * 0.4))
    assert model.gate_amplitude(0.02, -0.2) == pytest.approx(model.gate_amplitude(0.02, -0.05) / 2)
    assert model.compressive(0.02, -0.05) and not model.compressive(0.02, 0.05)


def test_a_device_that_does_not_amplify_fails():
    with pytest.raises(model.ModelError):
        model.gate_amplitude(-0.02, -0.05)
    with pytest.raises(model.ModelError):
        model.gate_amplitude(0.0, -0.05)


def test_two_terms_combine_the_same_in_either_order():
    first = model.combined_amplitude([0.1, 0.2])
    second = model.combined_amplitude([0.2, 0.1])
    assert first == pytest.approx(second)
    assert first == pytest.approx(1 / math.sqrt(100 + 25))
    assert first < 0.1


def test_available_power():
    assert model.available_dbm(0.1) == pytest.approx(-10.0)
    assert model.available_dbm(0.2) == pytest.approx(-10.0 + 20 * math.log10(2))
    with pytest.raises(model.ModelError):
        model.available_dbm(0.0)


# intermodulation

LOW, HIGH = 2.43e9, 2.45e9
FREQUENCIES = [HIGH - LOW, 2.41e9, LOW, 2.44e9, HIGH, 2.47e9, 2 * LOW, LOW + HIGH, 2 * HIGH]
LOAD = 50.0


def flat(values):
    """A spectrum that holds `values(f)` at every frequency of the runs."""
    return model.Spectrum(FREQUENCIES, [values(f) for f in FREQUENCIES])


def degenerated(a1, a2, a3, impedance, drive=3.9):
    """A device with only a gate control, a source impedance impedance(f) in its gate loop and a resistive
    load: its vgs moves by -Z/(1 + a1 Z) per ampere of channel current, and the output by LOAD/(1 + a1 Z)."""
    closed = lambda f: impedance(f) / (1 + a1 * impedance(f))  # noqa: E731
    # the drive turns by a radian from one tone to the other, which only a conjugate in the right place cancels
    phased = lambda f: drive * np.exp(1j * (f - 2.44e9) / 1e7)  # noqa: E731
    device = model.Nonlinearity({(1, 0, 0): a1, (2, 0, 0): a2, (3, 0, 0): a3},
                                flat(lambda f: [phased(f), 0, 0]), {}, flat(lambda f: LOAD * (1 - a1 * closed(f))))
    device.coupling["m1"] = flat(lambda f: [-closed(f), 0, 0])
    return {"m1": device}, flat(lambda f: LOAD * a1 * phased(f)), closed


def closed_form_port(a1, a2, a3, impedance, closed, first, second, drive=3.9):
    """sqrt(4/3 a1 |1 + a1 Z(f3)| / |a3 - 2/3 a2^2 (2 Z'(f1 - f2) + Z'(2 f1))|) at the gate, Z' = Z/(1 + a1 Z),
    and referred to the port through the drive."""
    difference = closed(abs(first - second))
    difference = difference if first > second else np.conj(difference)
    effective = a3 - 2 / 3 * a2 ** 2 * (2 * difference + closed(2 * first))
    gate = math.sqrt(4 / 3 * a1 * abs(1 + a1 * impedance(2 * first - second)) / abs(effective))
    return gate / drive


def test_degenerated_device_gives_the_closed_form():
    impedance = lambda f: 57.0 - 9.0j if f < 1e9 else 1.5 + 15.0j * f / 2.44e9  # noqa: E731
    devices, gain, closed = degenerated(0.021, 0.0225, -0.0476, impedance)
    terms = model.intercept_amplitudes(devices, gain, LOW, HIGH)
    assert terms["m1"] == pytest.approx(closed_form_port(0.021, 0.0225, -0.0476, impedance, closed, LOW, HIGH), rel=1e-9)


def test_second_order_mixing_and_feedback_move_the_term():
    impedance = lambda f: 50.0  # noqa: E731
    bare = math.sqrt(4 / 3 * 0.02 / 0.05) / 3.9
    devices, gain, _ = degenerated(0.02, 0.0, -0.05, impedance)
    # a1 Z = 1 doubles the loop, so the term at the gate grows by sqrt(2)
    assert model.intercept_amplitudes(devices, gain, LOW, HIGH)["m1"] == pytest.approx(bare * math.sqrt(2), rel=1e-9)
    devices, gain, _ = degenerated(0.02, 0.03, -0.05, impedance)
    # Z' = 25 ohm, so a3 - 2/3 a2^2 (3 Z') = -0.05 - 0.045
    expected = bare * math.sqrt(2) * math.sqrt(0.05 / 0.095)
    assert model.intercept_amplitudes(devices, gain, LOW, HIGH)["m1"] == pytest.approx(expected, rel=1e-9)


def test_drain_swing_adds_its_cross_terms():
    k, a1, gds = -0.46, 0.0143, 0.0016
    coefficients = {(1, 0, 0): a1, (0, 1, 0): gds, (3, 0, 0): -0.031, (2, 1, 0): 0.01, (1, 2, 0): -0.018, (0, 3, 0): 0.0057}
    device = model.Nonlinearity(coefficients, flat(lambda f: [2.7, 2.7 * k, 0]), {}, flat(lambda f: LOAD))
    device.coupling["m3"] = flat(lambda f: [0, 0, 0])
    gain = flat(lambda f: LOAD * (a1 + gds * k) * 2.7)
    effective = -0.031 + 0.01 * k - 0.018 * k ** 2 + 0.0057 * k ** 3
    expected = math.sqrt(4 / 3 * (a1 + gds * k) / abs(effective)) / 2.7
    assert model.intercept_amplitudes({"m3": device}, gain, LOW, HIGH)["m3"] == pytest.approx(expected, rel=1e-9)
    assert effective < -0.031


def test_worst_product_is_the_same_in_either_order():
    impedance = lambda f: 10.0 if abs(f - 2 * LOW) < 1e6 else (80.0 + 30.0j if f > 1e9 else 57.0)  # noqa: E731
    devices, gain, closed = degenerated(0.021, 0.0225, -0.0476, impedance)
    below = closed_form_port(0.021, 0.0225, -0.0476, impedance, closed, LOW, HIGH)
    above = closed_form_port(0.021, 0.0225, -0.0476, impedance, closed, HIGH, LOW)
    assert abs(below / above - 1) > 0.01
    for tones in ((LOW, HIGH), (HIGH, LOW)):
        product, combined, terms = model.worst_product(devices, gain, tones)
        assert combined == pytest.approx(min(below, above), rel=1e-9)
        assert product == pytest.approx(2 * LOW - HIGH if below < above else 2 * HIGH - LOW)


def test_missing_response_fails():
    impedance = lambda f: 50.0  # noqa: E731
    devices, gain, _ = degenerated(0.02, 0.03, -0.05, impedance)
    device = devices["m1"]
    short = model.Spectrum([2.41e9, LOW, HIGH, 2.47e9], [[-25, 0, 0]] * 4)
    with pytest.raises(model.ModelError, match="no point"):
        model.intercept_amplitudes({"m1": model.Nonlinearity(device.coefficients, device.drive, {"m1": short}, device.output)},
                                   gain, LOW, HIGH)
    with pytest.raises(model.ModelError, match="coupling"):
        model.intercept_amplitudes({"m1": model.Nonlinearity(device.coefficients, device.drive, {}, device.output)},
                                   gain, LOW, HIGH)
    with pytest.raises(model.ModelError, match="controls"):
        model.intercept_amplitudes({"m1": model.Nonlinearity(device.coefficients, flat(lambda f: 3.9), device.coupling,
                                                             device.output)}, gain, LOW, HIGH)
    with pytest.raises(model.ModelError):
        model.intercept_amplitudes({}, gain, LOW, HIGH)
    with pytest.raises(model.ModelError):
        model.Spectrum([LOW, HIGH], [1.0, np.nan])


# stage gains

def test_resonator_fit_recovers_its_parameters():
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    known = model.Resonator(5.4, 2.41e9, 2.75)
    fitted = model.fit_resonator(frequency, known(frequency))
    assert fitted.h0 == pytest.approx(5.4, rel=1e-6)
    assert fitted.f0 == pytest.approx(2.41e9, rel=1e-6)
    assert fitted.q == pytest.approx(2.75, rel=1e-6)
    assert model.fit_resonator(frequency, np.abs(known(frequency))).q == pytest.approx(2.75, rel=1e-6)


def test_a_gain_without_a_resonance_fails():
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    with pytest.raises(model.ModelError):
        model.fit_resonator(frequency, frequency / 1e9)


def test_cascade_multiplies_the_stages():
    frequency = np.array([2.40e9, 2.44e9, 2.48e9])
    first, second = model.Resonator(5.0, 2.41e9, 2.7), model.Resonator(1.5, 2.46e9, 4.9)
    gain = model.cascade([first, second], frequency)
    assert np.allclose(gain, first(frequency) * second(frequency))
    assert np.allclose(model.cascade([second, first], frequency), gain)
    assert model.db20(first(2.41e9)) == pytest.approx(20 * math.log10(5.0))


# noise

def test_friis_weighs_the_first_stage_fully():
    assert model.friis([2.0, 4.0], [10.0]) == pytest.approx(2.3)
    assert model.friis([4.0, 2.0], [10.0]) == pytest.approx(4.1)
    assert model.friis([2.0, 4.0], [20.0]) < model.friis([2.0, 4.0], [10.0])


def test_friis_refuses_unmatched_stages():
    with pytest.raises(model.ModelError):
        model.friis([2.0, 4.0], [])
    with pytest.raises(model.ModelError):
        model.friis([0.5, 4.0], [10.0])


def test_available_gain_of_a_matched_node():
    # 10 times the incident wave across 50 ohm: 100 times the power, less the factor 4 of a matched source
    assert model.available_gain(10.0, 50.0) == pytest.approx(25.0)
    with pytest.raises(model.ModelError):
        model.available_gain(10.0, -5j)


def test_noise_table_terms_are_the_known_shares():
    names, rows = model.read_table(CASES / "model_noise.txt")
    terms = model.input_referred_terms(names, rows, GROUPS, "board")
    assert np.allclose(terms["board"], 1 / 9)
    assert np.allclose(terms["stage1"], 4 / 9)
    assert np.allclose(terms["stage2"], 4 / 9)
    assert np.allclose(terms["rest"], 0)
    assert model.noise_factor(model.column(names, rows, "inoise_spectrum")) == pytest.approx(2.0)


def test_only_device_totals_are_summed():
    names, _ = model.read_table(CASES / "model_noise.txt")
    totals = model.device_totals(names)
    assert "onoise_rlg" in totals and "onoise_rlg_thermal" not in totals
    assert "onoise.m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8.id" not in totals
    assert len(totals) == 5
    assert model.instance_path("onoise.m.xlna.xs1.xm1.msky130_fd_pr__nfet_01v8") == "xlna.xs1.xm1.msky130_fd_pr__nfet_01v8"
    assert model.instance_path("onoise_rlg") == "rlg"


def test_bench_groups_put_the_output_coil_in_stage_2():
    names, rows = model.read_table(CASES / "model_noise.txt")
    powers = model.group_noise(names, rows, {g: bench.NOISE_GROUPS[g] for g in ("stage1", "stage2", "rest")}, bench.BOARD)
    assert np.allclose(powers["stage2"], 4e-18)
    assert np.allclose(powers["rest"], 0)


def test_contributions_short_of_the_total_fail():
    names, rows = model.read_table(CASES / "model_noise.txt")
    rows = rows.copy()
    rows[:, names.index("onoise_spectrum")] *= 1.02
    with pytest.raises(model.ModelError):
        model.group_noise(names, rows, GROUPS, "board")


def test_garbled_noise_table_fails():
    with pytest.raises(model.ModelError):
        model.read_table(CASES / "model_noise_garbled.txt")


def test_noise_table_without_totals_fails():
    names, rows = model.read_table(CASES / "model_noise.txt")
    keep = [k for k, name in enumerate(names) if name != "onoise_spectrum"]
    with pytest.raises(model.ModelError):
        model.group_noise([names[k] for k in keep], rows[:, keep], GROUPS, "board")


# bad sweeps and tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "sweep.txt")


def test_short_sweep_fails():
    points = grid(steps=5)
    with pytest.raises(model.ModelError):
        model.taylor_fit(points, series(points, KNOWN))
    with pytest.raises(model.ModelError):
        model.fit_resonator([2.4e9, 2.44e9, 2.48e9], [5.0, 5.4, 5.0])


def test_sweep_that_misses_an_axis_fails():
    points = grid()
    current = series(points, KNOWN)
    half = points[:, 1] <= 0.01
    with pytest.raises(model.ModelError, match="vds"):
        model.taylor_fit(points[half], current[half])
    flat_body = points[:, 2] == 0
    with pytest.raises(model.ModelError, match="vbs"):
        model.taylor_fit(points[flat_body], current[flat_body])


def test_non_increasing_sweep_fails():
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    frequency[10] = frequency[9]
    with pytest.raises(model.ModelError):
        model.fit_resonator(frequency, np.ones(51))


def test_non_numeric_sweep_fails():
    points = grid()
    current = series(points, KNOWN)
    current[7] = np.nan
    with pytest.raises(model.ModelError):
        model.taylor_fit(points, current)
    with pytest.raises(model.ModelError):
        model.taylor_fit(points.astype(str).tolist()[:-1] + [["x", "0", "0"]], series(points, KNOWN))
    with pytest.raises(model.ModelError):
        model.taylor_fit(points[:, :2], current)


def test_frequency_not_in_the_run_fails():
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    assert model.at_frequencies(frequency, frequency * 2, [2.44e9])[0] == pytest.approx(4.88e9)
    with pytest.raises(model.ModelError):
        model.at_frequencies(frequency, frequency, [2.445e9])


# device copies for the sweeps

EXTRACTED = """.subckt lna_core g3 drain3 vss
X0 drain3 g3 source3 vss sky130_fd_pr__nfet_01v8 ad=0.693 w=21 l=0.15
X1 source3 g3
+ drain3 vss sky130_fd_pr__nfet_01v8 w=21 l=0.15
X2 drain3 bias3 source_mb3 vss sky130_fd_pr__nfet_01v8 w=16.8 l=0.15
.ends
"""


def test_fingers_are_copied_with_their_orientation():
    lines = bench.device_copies(EXTRACTED, "lna_core", "xm3", ("d", "g", "0", "b"), "xm3_")
    assert lines == ["xm3_x0 d g 0 b sky130_fd_pr__nfet_01v8 ad=0.693 w=21 l=0.15",
                     "xm3_x1 0 g d b sky130_fd_pr__nfet_01v8 w=21 l=0.15"]


def test_a_missing_finger_fails():
    short = EXTRACTED.replace("X1 source3 g3\n+ drain3", "X1 source3 g3\n+ other")
    with pytest.raises(bench.BenchError):
        bench.device_copies(short, "lna_core", "xm3", ("d", "g", "0", "b"), "xm3_")


# injection sources and linearity tables

STAGES = """.subckt lna_stage1 rf_in src tank g3 ib1 vdd vdd1 vss
xm1 drain1 gate1 source1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15
.ends lna_stage1
""" + EXTRACTED


def test_a_current_source_is_placed_across_each_channel():
    lines = bench.with_injections(STAGES).splitlines()
    assert lines[lines.index(".ends lna_stage1") - 1] == "iinject_m1 drain1 source1 dc 0 ac 0"
    assert lines[lines.index(".ends") - 1] == "iinject_m3 drain3 source3 dc 0 ac 0"


def test_injection_into_a_missing_net_or_cell_fails():
    with pytest.raises(bench.BenchError, match="source3"):
        bench.with_injections(STAGES.replace("source3", "other"))
    with pytest.raises(bench.BenchError, match="lna_stage1"):
        bench.with_injections(EXTRACTED)


PROBED = (*bench.PROBES["m1"], *bench.PROBES["m3"], "v(rf_out)")


def write_linear(folder, name, frequencies, voltages):
    """A wrdata table of complex node voltages, the same at every frequency."""
    header = "frequency " + " ".join(f"{probe} {probe}" for probe in PROBED)
    rows = [" ".join([f"{f:.10e}"] + [f"{voltages[probe].real:.10e} {voltages[probe].imag:.10e}" for probe in PROBED])
            for f in frequencies]
    (folder / name).write_text("\n".join([header, *rows]) + "\n")


def test_linearity_tables_give_the_controls(tmp_path):
    voltages = dict(zip(PROBED, (1.0 + 0.5j, 0.6, 0.2j, 2.0, -0.9, 0.1, 0.25 - 0.1j)))
    write_linear(tmp_path, "linear_port.txt", (2.43e9, 2.44e9, 2.45e9), voltages)
    for device in bench.DEVICES:
        write_linear(tmp_path, f"linear_{device}_difference.txt", (20e6,), voltages)
        write_linear(tmp_path, f"linear_{device}_sum.txt", (4.86e9, 4.88e9, 4.90e9), voltages)
        write_linear(tmp_path, f"linear_{device}_products.txt", (2.41e9, 2.47e9), {**voltages, "v(rf_out)": 3.0})
    gain, responses = bench.linear_runs(tmp_path)
    assert gain(2.43e9) == pytest.approx((0.25 - 0.1j) / bench.INCIDENT)
    drive, coupling, output = responses["m1"]
    assert np.allclose(drive(2.45e9), np.array([1.0 + 0.3j, 0.6 - 0.2j, -0.2j]) / bench.INCIDENT)
    assert np.allclose(drive(-2.45e9), np.conj(drive(2.45e9)))
    assert np.allclose(coupling["m3"](20e6), [1.0 + 0.3j, 0.6 - 0.2j, -0.2j])
    assert np.allclose(responses["m3"][1]["m1"](4.86e9), [1.9, -1.0, -0.1])
    assert output(2.47e9) == pytest.approx(3.0)
    with pytest.raises(model.ModelError):
        output(2.44e9)


def test_missing_linearity_table_fails(tmp_path):
    write_linear(tmp_path, "linear_port.txt", (2.43e9,), dict.fromkeys(PROBED, 0.5))
    with pytest.raises(model.ModelError, match="linear_m1_difference"):
        bench.linear_runs(tmp_path)
