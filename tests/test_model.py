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

def test_cubic_coefficients_are_fitted_back():
    v = np.linspace(-0.1, 0.1, 101)
    a1, a3 = 0.021, -0.048
    current = 3.5e-3 + a1 * v + 0.04 * v ** 2 + a3 * v ** 3
    coefficients = model.polynomial_at(v, current, 0.0)
    assert coefficients[1] == pytest.approx(a1, rel=0.01)
    assert coefficients[3] == pytest.approx(a3, rel=0.01)


def test_fifth_order_term_does_not_bias_a3():
    v = np.linspace(0.86, 1.06, 101)
    centre, a1, a3 = 0.96, 0.014, -0.031
    x = v - centre
    current = 2.5e-3 + a1 * x + a3 * x ** 3 + 2.0 * x ** 5
    coefficients = model.polynomial_at(v, current, centre)
    assert coefficients[1] == pytest.approx(a1, rel=0.01)
    assert coefficients[3] == pytest.approx(a3, rel=0.01)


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


def test_port_amplitude_and_available_power():
    assert model.port_amplitude(0.8, 4 + 3j) == pytest.approx(0.16)
    assert model.available_dbm(0.1) == pytest.approx(-10.0)
    assert model.available_dbm(0.2) == pytest.approx(-10.0 + 20 * math.log10(2))
    with pytest.raises(model.ModelError):
        model.port_amplitude(0.8, 0)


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
    v = np.linspace(-0.1, 0.1, 7)
    with pytest.raises(model.ModelError):
        model.polynomial_at(v, 1e-3 + 0.02 * v, 0.0)
    with pytest.raises(model.ModelError):
        model.fit_resonator([2.4e9, 2.44e9, 2.48e9], [5.0, 5.4, 5.0])


def test_sweep_that_misses_its_centre_fails():
    v = np.linspace(-0.1, 0.02, 61)
    with pytest.raises(model.ModelError):
        model.polynomial_at(v, 1e-3 + 0.02 * v, 0.0)


def test_non_increasing_sweep_fails():
    v = np.linspace(-0.1, 0.1, 101)[::-1]
    with pytest.raises(model.ModelError):
        model.polynomial_at(v, 1e-3 + 0.02 * v, 0.0)
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    frequency[10] = frequency[9]
    with pytest.raises(model.ModelError):
        model.fit_resonator(frequency, np.ones(51))


def test_non_numeric_sweep_fails():
    v = ["-0.1", "x", "0.1"] * 10
    with pytest.raises(model.ModelError):
        model.polynomial_at(v, np.ones(30), 0.0)
    current = np.full(101, np.nan)
    with pytest.raises(model.ModelError):
        model.polynomial_at(np.linspace(-0.1, 0.1, 101), current, 0.0)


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
