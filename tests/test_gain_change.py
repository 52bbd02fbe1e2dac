import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import gain_change  # noqa: E402
import rfmeas  # noqa: E402


def waveforms(dip_start=1.0e-6, dip_width=5e-9, dip_depth=0.0, m3_tail=0.0, vcas_low=1.3):
    """8 mA of supply with a rectangular dip, 2.5 mA of M3 with an exponential recovery, and vcas with
    one low point; a change at 1 us and the next at 2 us."""
    time = np.linspace(0, 2e-6, 200001)
    supply = np.full_like(time, 8e-3)
    supply[(time >= dip_start) & (time < dip_start + dip_width)] *= 1 - dip_depth
    after = np.clip(time - 1e-6, 0, None)
    m3 = 2.5e-3 * (1 - m3_tail * np.exp(-after / 20e-9) * (time >= 1e-6))
    vcas = np.where(np.abs(time - 1.01e-6) < 1e-12, vcas_low, 1.3)
    return time, supply, m3, vcas


def test_a_short_dip_is_averaged_over_ten_nanoseconds():
    # 40 % for 5 ns is 20 % in a 10 ns mean; 2.5 ns is 10 %
    figures = gain_change.change_figures(*waveforms(dip_depth=0.4), 1e-6, 2e-6)
    assert figures["supply_dev_pct"] == pytest.approx(20, abs=0.2)
    figures = gain_change.change_figures(*waveforms(dip_depth=0.4, dip_width=2.5e-9), 1e-6, 2e-6)
    assert figures["supply_dev_pct"] == pytest.approx(10, abs=0.2)


def test_a_rise_counts_as_much_as_a_dip():
    figures = gain_change.change_figures(*waveforms(dip_depth=-0.3, dip_width=20e-9), 1e-6, 2e-6)
    assert figures["supply_dev_pct"] == pytest.approx(30, abs=0.2)


def test_m3_dip_and_settling_have_known_answers():
    # 50 % at the change, within 1 % once 0.5 exp(-t/20 ns) < 0.01: 20 ns ln 50 = 78.2 ns
    figures = gain_change.change_figures(*waveforms(m3_tail=0.5), 1e-6, 2e-6)
    assert figures["m3_dip_pct"] == pytest.approx(50, abs=0.1)
    assert figures["m3_settle_us"] == pytest.approx(0.0782, abs=0.0005)
    still = gain_change.change_figures(*waveforms(), 1e-6, 2e-6)
    assert still["m3_dip_pct"] == pytest.approx(0) and still["m3_settle_us"] == 0.0


def test_vcas_before_and_lowest():
    figures = gain_change.change_figures(*waveforms(vcas_low=0.8), 1e-6, 2e-6)
    assert figures["vcas_before_v"] == pytest.approx(1.3)
    assert figures["vcas_low_v"] == pytest.approx(0.8)


def test_a_dip_before_the_change_is_not_counted():
    figures = gain_change.change_figures(*waveforms(dip_depth=0.4, dip_start=0.9e-6), 1e-6, 2e-6)
    assert figures["supply_dev_pct"] == pytest.approx(0, abs=1e-6)


def test_m3_still_moving_at_the_next_change_fails():
    time, supply, m3, vcas = waveforms()
    m3 = m3 * (1 + 0.05 * (time > 1.99e-6))
    with pytest.raises(rfmeas.MeasureError):
        gain_change.change_figures(time, supply, m3, vcas, 1e-6, 2e-6)


def test_a_change_outside_the_run_fails():
    with pytest.raises(rfmeas.MeasureError):
        gain_change.change_figures(*waveforms(), 1.95e-6, 2.5e-6)


def write_run(folder, first, second):
    """A run of two changes, at 1 and 2 us, with dips of the given depths, written as the deck writes it."""
    time = np.linspace(0, 3e-6, 300001)
    supply = np.full_like(time, 8e-3)
    supply[(time >= 1e-6) & (time < 1.02e-6)] *= 1 - first
    supply[(time >= 2e-6) & (time < 2.02e-6)] *= 1 - second
    m3, vcas = np.full_like(time, 2.5e-3), np.full_like(time, 1.3)
    np.savetxt(folder / "gain_change.txt", np.column_stack([time, supply, time, m3, time, vcas]))
    (folder / "run.log").write_text(
        "change_1 = 1.000000e-06\nchange_2 = 2.000000e-06\nchange_3 = 2.500000e-06\nchange_4 = 2.800000e-06\n")


@pytest.mark.parametrize("first, second", [(0.2, 0.05), (0.05, 0.2)])
def test_the_worst_change_is_printed_in_either_order(tmp_path, capsys, first, second):
    write_run(tmp_path, first, second)
    gain_change.post(tmp_path)
    values = rfmeas.values_of(capsys.readouterr().out)
    assert values["supply_dev_pct"] == pytest.approx(20, abs=0.1)
    assert values["supply_dev_pct_1"] == pytest.approx(100 * first, abs=0.1)


def test_a_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(rfmeas.MeasureError):
        gain_change.post(tmp_path)
    write_run(tmp_path, 0.2, 0.05)
    (tmp_path / "gain_change.txt").write_text("0 1 2\n1e-9 nan 3\n")
    with pytest.raises(rfmeas.MeasureError):
        gain_change.post(tmp_path)
    write_run(tmp_path, 0.2, 0.05)
    (tmp_path / "run.log").write_text("change_1 = 1e-6\n")
    with pytest.raises(rfmeas.MeasureError):
        gain_change.post(tmp_path)
