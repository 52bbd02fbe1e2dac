import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "crossings"))
import pad_range  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "pad_range"
BAND = np.linspace(2.40e9, 2.48e9, 9)


# a degenerated gate: 50 ohm real part in series with 0.5 pF and 1 nH
def gate_admittance(frequency):
    omega = 2 * np.pi * frequency
    return 1 / (50 + 1j * omega * 1e-9 + 1 / (1j * omega * 0.5e-12))


def port_s11(frequency, pad_ff, lg_nh):
    return pad_range.reflection(frequency, gate_admittance(frequency), pad_ff, lg_nh)


def test_the_board_is_taken_off_exactly():
    s11 = port_s11(BAND, 150, 11)
    assert pad_range.chip_admittance(BAND, s11, 150, 11) == pytest.approx(gate_admittance(BAND), rel=1e-9)


def test_lg_puts_the_s11_minimum_on_the_centre():
    s11 = port_s11(BAND, 150, 11)
    grid = np.linspace(2.40e9, 2.48e9, 8001)
    found = {}
    for pad in (100, 300):
        lg, at_centre = pad_range.centring_lg(BAND, s11, pad, 11, 150)
        exact = pad_range.reflection(grid, gate_admittance(grid), pad, lg)
        assert grid[np.argmin(np.abs(exact))] == pytest.approx(2.44e9, abs=2e6)
        assert at_centre == pytest.approx(20 * np.log10(np.abs(exact).min()), abs=0.05)
        found[pad] = lg
    assert found[300] < found[100]


def test_no_lg_that_centres_fails():
    resistive = pad_range.reflection(BAND, np.full(len(BAND), 1 / 50 + 0j), 150, 11)
    with pytest.raises(pad_range.PadError):
        pad_range.centring_lg(BAND, resistive, 0, 11, 150)


def test_minimum_falls_between_points():
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    s11 = 0.1 + ((frequency - 2.437e9) / 1e8) ** 2
    assert pad_range.s11_minimum(frequency, s11) == pytest.approx(2.437e9, abs=1e3)
    assert pad_range.s11_minimum(frequency, 1 + frequency / 1e10) == 2.40e9


def test_limits_come_from_the_specification():
    assert pad_range.limits() == {"s11": (None, -7), "s21_hg": (12, None), "nf_hg": (None, 4.5)}


def test_worst_value_at_each_corner():
    worst = pad_range.worst_values(CASES / "values.csv", pad_range.limits())
    assert worst[("s21_hg", "tt")] == 15.8
    assert worst[("s21_hg", "ff_hot")] == 11.7
    assert worst[("nf_hg", "tt")] == 3.3
    assert worst[("s11", "ss_cold")] == -6.4


def test_a_corner_not_run_fails(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    (tmp_path / "values.csv").write_text("\n".join(line for line in lines if "ff_hot" not in line))
    with pytest.raises(pad_range.PadError, match="ff_hot"):
        pad_range.worst_values(tmp_path / "values.csv", pad_range.limits())


def test_garbled_values_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value\ns11,tt,about -6\n")
    with pytest.raises(pad_range.PadError, match="garbled"):
        pad_range.worst_values(tmp_path / "values.csv", pad_range.limits())
    with pytest.raises(pad_range.PadError, match="missing"):
        pad_range.worst_values(tmp_path / "none.csv", pad_range.limits())


def test_table_and_misses():
    cases = [(150, 10.9, "tt", [-11.74, 18.0, 2.86]), (300, 7.9, "ff_hot", [-5.1, 11.7, 4.0])]
    text = pad_range.rst_table(cases)
    assert text.startswith(".. list-table::\n   :header-rows: 1\n\n   * - Pad\n")
    assert "   * - 300 fF\n     - 7.9 nH\n     - ff_hot\n     - -5.10 dB\n     - 11.70 dB\n     - 4.00 dB\n" in text
    assert pad_range.misses(cases, pad_range.limits()) == [
        "pad 300 fF, Lg 7.9 nH, ff_hot: s11 -5.10 dB against -7 dB",
        "pad 300 fF, Lg 7.9 nH, ff_hot: s21_hg 11.70 dB against 12 dB",
    ]
