import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeas  # noqa: E402


def test_mu_of_matched_attenuator_is_known():
    # a 6 dB matched pad: s11 = s22 = 0, s21 = s12 = 0.5, so mu = 1 / 0.25
    zero, half = np.array([0j]), np.array([0.5 + 0j])
    assert rfmeas.stability_mu(zero, half, half, zero)[0] == pytest.approx(4.0)


def test_mu_falls_with_feedback_and_reflection():
    s11, s21, s12, s22 = (np.array([x]) for x in (0.3 - 0.2j, 8 + 2j, 0.05 + 0.01j, 0.4 + 0.1j))
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    assert rfmeas.stability_mu(s11, s21, s12, s22)[0] == pytest.approx(expected[0])
    assert rfmeas.stability_mu(s11, s21, s12 * 4, s22)[0] < rfmeas.stability_mu(s11, s21, s12, s22)[0]


def test_noise_figure_of_a_noiseless_and_a_3db_circuit():
    assert rfmeas.noise_figure_db([0.0])[0] == pytest.approx(0.0)
    source = math.sqrt(4 * rfmeas.BOLTZMANN * 290 * 50)
    assert rfmeas.noise_figure_db([source])[0] == pytest.approx(10 * math.log10(2))
    assert rfmeas.noise_figure_db([2 * source])[0] == pytest.approx(10 * math.log10(5))


def test_noise_figure_refuses_negative_density():
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.noise_figure_db([-1e-9])


def test_tone_amplitude_ignores_other_tones_and_offsets():
    time = np.linspace(0, 20e-9, 20001)
    signal = 0.3 + 2e-3 * np.sin(2 * np.pi * 2.44e9 * time + 0.7) + 1e-3 * np.sin(2 * np.pi * 4.88e9 * time)
    assert rfmeas.tone_amplitude(time, signal, 2.44e9, 2e-9, 20e-9) == pytest.approx(2e-3, rel=1e-3)


def test_tone_amplitude_refuses_window_outside_run():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.tone_amplitude(time, np.sin(time), 2.44e9, 5e-9, 30e-9)


def test_settle_time_counts_from_start():
    time = np.linspace(0, 10e-6, 10001)
    value = 1 - np.exp(-time / 1e-6)
    # within 1% once exp(-t/tau) < 0.01 * 0.99995, near 4.6 us; counted from 1 us
    assert rfmeas.settle_time(time, value, 1e-6, 0.01) == pytest.approx(4.6052e-6 - 1e-6, rel=2e-3)
    assert rfmeas.settle_time(time, np.ones_like(time), 1e-6, 0.01) == 0.0


def test_settle_time_catches_overshoot_from_either_side():
    time = np.linspace(0, 4e-6, 4001)
    above = np.where(time < 2e-6, 1.05, 1.0)
    below = np.where(time < 2e-6, 0.95, 1.0)
    assert rfmeas.settle_time(time, above, 0.5e-6, 0.01) == pytest.approx(1.5e-6, abs=2e-9)
    assert rfmeas.settle_time(time, below, 0.5e-6, 0.01) == pytest.approx(1.5e-6, abs=2e-9)


def test_worst_error_picks_largest_magnitude_in_either_order():
    targets = {"a": 100.0, "b": 200.0}
    assert rfmeas.worst_error_pct({"a": 103.0, "b": 190.0}, targets) == (pytest.approx(5.0), "b")
    assert rfmeas.worst_error_pct({"a": 95.0, "b": 202.0}, targets) == (pytest.approx(5.0), "a")
    assert rfmeas.worst_error_pct({"b": 202.0, "a": 95.0}, targets) == (pytest.approx(5.0), "a")


def test_worst_error_refuses_missing_branch():
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.worst_error_pct({"a": 1.0}, {"a": 1.0, "b": 2.0})


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_table(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.0 2.0\n3.0 oops\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_table(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1.0 2.0 3.0\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_table(short, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("1.0 nan\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.read_table(nan, 2)


def test_complex_vectors_reads_wrdata_layout(tmp_path):
    table = tmp_path / "s.txt"
    table.write_text("1e9 0.1 0.2 1e9 3.0 -4.0\n2e9 0.3 0.0 2e9 1.0 0.0\n")
    frequency, (first, second) = rfmeas.complex_vectors(table, 2)
    assert list(frequency) == [1e9, 2e9]
    assert first[0] == pytest.approx(0.1 + 0.2j)
    assert rfmeas.db20(second[0]) == pytest.approx(20 * math.log10(5))


def test_sparam_post_picks_worst_step_and_mu(tmp_path, capsys):
    def write(name, s11, s21):
        rows = [f"{f} {s11.real} {s11.imag} {f} {s21.real} {s21.imag} {f} 0.01 0 {f} 0.1 0" for f in (2.40e9, 2.44e9, 2.48e9)]
        (tmp_path / name).write_text("\n".join(rows) + "\n")
    write("band_hg.txt", 0.2 + 0j, 10 + 0j)
    write("band_mg.txt", 0.4 + 0j, 5 + 0j)
    write("band_lg.txt", 0.3 + 0j, 2.5 + 0j)
    for step, s21 in (("hg", 10), ("mg", 5), ("lg", 2.5)):
        write(f"wide_{step}.txt", 0.2 + 0j, s21 + 0j)
    rfmeas.post_sparam(tmp_path)
    values = {}
    for line in capsys.readouterr().out.split("\n"):
        if "=" in line:
            name, value = line.split("=")
            values.setdefault(name.strip(), []).append(float(value))
    assert values["s21_hg_db"] == [pytest.approx(20.0)] * 3
    assert values["step_db"] == [pytest.approx(20 * math.log10(4))] * 3
    assert values["s11_db"] == [pytest.approx(20 * math.log10(0.4))]
    assert values["mu_min"][0] == pytest.approx(rfmeas.stability_mu(*(np.array([x]) for x in (0.2, 10, 0.01, 0.1)))[0], abs=1e-4)


def test_first_rise_interpolates_and_refuses_none():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert rfmeas.first_rise(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.first_rise(time, np.zeros(4), 0.9)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.first_rise(time, np.full(4, 1.8), 0.9)


def test_average_weights_by_time():
    # 1 for the first quarter of the window and 3 after it: mean 2.5, not the sample mean
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert rfmeas.average(time, value, 0.0, 4.0) == pytest.approx(2.5, rel=1e-6)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.average(time, value, 1.0, 5.0)


def test_calibration_post_reports_worst_branch(tmp_path, capsys):
    (tmp_path / "run.log").write_text("t_valid = 1e-6\nt_measure = 3e-6\ni_ref = 2e-5\nvdd_level = 1.8\n")
    rows = []
    for t in (0.0, 2e-6, 4e-6):
        done = 1.8 if t > 1e-6 else 0.0
        bits = (0.0, 1.8, 1.8, 1.8, 0.0)
        rows.append(" ".join(f"{t} {v}" for v in (*bits, done)))
    (tmp_path / "code.txt").write_text("\n".join(rows) + "\n")
    currents = (35 * 2e-5 * 1.01, 50 * 2e-5 * 0.97, 175 * 2e-5, 125 * 2e-5 * 1.02)
    (tmp_path / "branches.txt").write_text("\n".join(" ".join(f"{t} {i}" for i in currents) for t in (0.0, 4e-6)) + "\n")
    rfmeas.post_calibration(tmp_path)
    out = capsys.readouterr().out
    assert "sar_code = 14" in out
    assert "bias_error_pct = 3.0000" in out


def test_calibration_post_refuses_missing_log_value(tmp_path):
    (tmp_path / "run.log").write_text("t_valid = 1e-6\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.post_calibration(tmp_path)


def tone_step(gain_before, gain_after, change, tau, stop, frequency=2.44e9, incident=3e-3):
    """A tone whose amplitude moves from one gain to another after `change` with time constant tau."""
    time = np.arange(0, stop, 1 / frequency / 100)
    low, high = incident * 10 ** (gain_after / 20), incident * 10 ** (gain_before / 20)
    envelope = np.where(time < change, high, low + (high - low) * np.exp(-np.clip(time - change, 0, None) / tau))
    return time, envelope * np.sin(2 * np.pi * frequency * time)


def test_windowed_gain_reads_a_steady_tone():
    time, signal = tone_step(18.0, 18.0, 1e-6, 1e-9, 60e-9)
    starts, gains = rfmeas.windowed_gain_db(time, signal, 2.44e9, 3e-3, 5e-9, 55e-9)
    assert np.allclose(gains, 18.0, atol=0.01)
    assert rfmeas.windowed_gain_db(time, 2 * signal, 2.44e9, 3e-3, 5e-9, 55e-9)[1][0] == pytest.approx(18.0 + 6.02, abs=0.01)
    assert starts[1] - starts[0] == pytest.approx(1 / 2.44e9)


def test_gain_settle_time_has_known_answers():
    # from 18 to 6 dB with tau 10 ns: a window of 10 periods (4.1 ns) starting at t holds a mean excess
    # of 2.98 exp(-t / tau) (tau / 4.1 ns)(1 - exp(-4.1 ns / tau)), within 1 dB once that is 0.122
    time, signal = tone_step(18.0, 6.0, 20e-9, 10e-9, 200e-9)
    starts, gains = rfmeas.windowed_gain_db(time, signal, 2.44e9, 3e-3, 20e-9, 200e-9)
    settle = rfmeas.gain_settle_time(starts, gains, 20e-9, 6.0, 1.0)
    window = 10 / 2.44e9
    excess = (10 ** (12 / 20) - 1) * (10e-9 / window) * (1 - math.exp(-window / 10e-9))
    assert settle == pytest.approx(10e-9 * math.log(excess / (10 ** (1 / 20) - 1)), abs=0.5e-9)
    assert rfmeas.gain_settle_time(starts, gains, 20e-9, 6.0, 0.1) > settle
    assert rfmeas.gain_settle_time(starts, np.full_like(gains, 6.0), 20e-9, 6.0, 0.1) == 0.0


def test_gain_settle_time_counts_a_rise_as_a_fall():
    time, signal = tone_step(6.0, 18.0, 20e-9, 10e-9, 200e-9)
    starts, gains = rfmeas.windowed_gain_db(time, signal, 2.44e9, 3e-3, 20e-9, 200e-9)
    assert rfmeas.gain_settle_time(starts, gains, 20e-9, 18.0, 1.0) > 5e-9


def test_gain_settle_refuses_an_unsettled_or_short_run():
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.gain_settle_time([0.0, 1e-9], [5.0, 8.0], 0.0, 6.0, 1.0)
    time, signal = tone_step(18.0, 18.0, 1e-6, 1e-9, 10e-9)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.windowed_gain_db(time, signal, 2.44e9, 3e-3, 5e-9, 7e-9)
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.windowed_gain_db(time, signal, 2.44e9, 0.0, 0.0, 9e-9)


def test_start_after_en_post_reads_settling_and_error(tmp_path, capsys):
    # vcas rises to 1.3 V with tau 0.1 us from en at 0.1 us: within 1 % after 0.1 us ln 100 = 0.46 us,
    # 1.3 (1 - exp(-4)) at 0.4 us after en, 1.83 % low; rep falls from 20 % high with the same tau
    time = np.linspace(0, 2.1e-6, 21001)
    after = np.clip(time - 0.1e-6, 0, None)
    vcas = np.where(time < 0.1e-6, 0.0, 1.3 * (1 - np.exp(-after / 0.1e-6)))
    rep = 0.3 * (1 + 0.2 * np.exp(-after / 0.1e-6))
    np.savetxt(tmp_path / "chain.txt", np.column_stack([time, vcas, time, rep]))
    (tmp_path / "run.log").write_text("t_en = 1.000000e-07\n")
    rfmeas.post_start_after_en(tmp_path)
    values = rfmeas.values_of(capsys.readouterr().out)
    assert values["vcas_settle_us"] == pytest.approx(0.4605, abs=0.002)
    assert values["vcas_at_0u4_pct"] == pytest.approx(-100 * math.exp(-4), abs=0.01)
    assert values["rep_settle_us"] == pytest.approx(0.1 * math.log(20), abs=0.002)
    assert values["rep_at_0u4_pct"] == pytest.approx(20 * math.exp(-4), abs=0.01)
    (tmp_path / "run.log").write_text("nothing\n")
    with pytest.raises(rfmeas.MeasureError):
        rfmeas.post_start_after_en(tmp_path)
