import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeas  # noqa: E402
import twotone  # noqa: E402

F_LOW, F_HIGH = 2.43e9, 2.45e9
START, STOP = 50e-9, 150e-9
LEVELS = ("-15", "-10", "-5")


def incident_amplitude(p_dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def closed_form_iip3_dbm(a1, a3):
    return twotone.dbm(math.sqrt(4 / 3 * abs(a1 / a3)))


def cubic(x, a1, a3):
    return a1 * x + a3 * x ** 3


def write_run(folder, a1=2.0, a3=-0.5, tones=(F_LOW, F_HIGH), levels=LEVELS, stop=STOP, step=5e-12, extra=None):
    """A run folder as the two_tone deck leaves it, with a memoryless cubic in place of the LNA."""
    time = np.arange(0, stop + step / 2, step)
    first, second = tones
    lines = [f"tone_first = {first:e}", f"tone_second = {second:e}", f"t_window = {START:e}", f"t_end = {stop:e}"]
    for text in levels:
        amplitude = incident_amplitude(float(text))
        wave = amplitude * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time))
        out = cubic(wave, a1, a3) + 0.3
        if extra is not None:
            out += extra(time, amplitude)
        np.savetxt(folder / f"two_tone_{text}.txt", np.column_stack((time, out)))
        lines.append(f"two_tone_dbm = {text}")
    amplitude = incident_amplitude(float(levels[-1]))
    single = cubic(amplitude * np.cos(2 * np.pi * first * time), a1, a3)
    np.savetxt(folder / "single_tone.txt", np.column_stack((time, single)))
    lines.append(f"single_tone_dbm = {levels[-1]}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.split("\n"):
        if "=" in line:
            name, value = line.split("=")
            values.setdefault(name.strip(), []).append(float(value))
    return values


def test_cubic_gives_closed_form_intercept_and_slope_3(tmp_path, capsys):
    write_run(tmp_path)
    twotone.post_two_tone(tmp_path)
    values = figures(capsys)
    expected = closed_form_iip3_dbm(2.0, -0.5)
    assert expected == pytest.approx(17.27, abs=0.01)
    assert values["iip3_two_tone_dbm"][0] == pytest.approx(expected, abs=0.2)
    # the fitted fundamental line carries the compression of the top level, so its intercept sits a little low
    assert expected - 0.5 < values["iip3_fit_dbm"][0] < expected
    assert values["im3_slope"][0] == pytest.approx(3.0, abs=0.01)
    assert values["fund_slope"][0] == pytest.approx(1.0, abs=0.05)
    assert values["gain_lg_db"][0] == pytest.approx(20 * math.log10(2.0), abs=0.2)
    assert values["p_in_dbm"] == [-15.0, -10.0, -5.0]


def test_product_power_matches_three_quarters_a3():
    time = np.arange(0, STOP + 2.5e-12, 5e-12)
    amplitude = 0.05
    wave = amplitude * (np.cos(2 * np.pi * F_LOW * time) + np.cos(2 * np.pi * F_HIGH * time))
    powers = twotone.tone_powers(time, cubic(wave, 2.0, -0.5), START, STOP, F_LOW, F_HIGH)
    product = twotone.dbm(0.75 * 0.5 * amplitude ** 3)
    assert powers[2] == pytest.approx(product, abs=0.01)
    assert powers[3] == pytest.approx(product, abs=0.01)
    assert powers[0] == pytest.approx(twotone.dbm(2.0 * amplitude - 2.25 * 0.5 * amplitude ** 3), abs=0.01)


def test_factor_of_two_in_amplitude_shows(tmp_path, capsys):
    base, louder, stronger = (tmp_path / name for name in ("base", "louder", "stronger"))
    for folder in (base, louder, stronger):
        folder.mkdir()
    write_run(base)
    write_run(louder, a1=4.0, a3=-1.0)
    write_run(stronger, a3=-1.0)
    results = []
    for folder in (base, louder, stronger):
        twotone.post_two_tone(folder)
        results.append(figures(capsys))
    gain = [r["gain_lg_db"][0] for r in results]
    iip3 = [r["iip3_two_tone_dbm"][0] for r in results]
    assert gain[1] - gain[0] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert iip3[1] == pytest.approx(iip3[0], abs=0.01)
    assert iip3[0] - iip3[2] == pytest.approx(10 * math.log10(2), abs=0.1)


def test_tones_in_either_order_and_the_larger_product(tmp_path, capsys):
    # a spur on the upper product only, so the worst product is the upper one whichever tone comes first
    def spur(time, amplitude):
        return 3 * amplitude ** 3 * np.cos(2 * np.pi * (2 * F_HIGH - F_LOW) * time)

    results = []
    for name, tones in (("up", (F_LOW, F_HIGH)), ("down", (F_HIGH, F_LOW))):
        folder = tmp_path / name
        folder.mkdir()
        write_run(folder, tones=tones, extra=spur)
        twotone.post_two_tone(folder)
        results.append(figures(capsys))
    up, down = results
    for key in ("iip3_two_tone_dbm", "p_im3_low_dbm", "p_im3_high_dbm", "gain_lg_db"):
        assert up[key] == pytest.approx(down[key], abs=1e-6)
    assert up["p_im3_high_dbm"][0] > up["p_im3_low_dbm"][0] + 3
    worst = up["p_in_dbm"][0] + (up["p_fund_dbm"][0] - up["p_im3_high_dbm"][0]) / 2
    assert up["iip3_level_dbm"][0] == pytest.approx(worst, abs=1e-3)
    assert up["iip3_two_tone_dbm"][0] < closed_form_iip3_dbm(2.0, -0.5) - 1


def test_lowest_level_is_the_figure_whatever_the_log_order(tmp_path, capsys):
    write_run(tmp_path, levels=("-5", "-15", "-10"))
    twotone.post_two_tone(tmp_path)
    values = figures(capsys)
    assert values["iip3_two_tone_dbm"][0] == pytest.approx(values["iip3_level_dbm"][1], abs=1e-4)
    assert values["gain_lg_db"][0] == pytest.approx(values["p_fund_dbm"][1] + 15, abs=1e-4)


def test_truncated_table_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "two_tone_-10.txt"
    rows = table.read_text().split("\n")
    table.write_text("\n".join(rows[: len(rows) * 2 // 3]) + "\n")
    with pytest.raises(rfmeas.MeasureError, match="outside the run"):
        twotone.post_two_tone(tmp_path)


def test_garbled_or_missing_table_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "two_tone_-5.txt"
    rows = table.read_text().split("\n")
    rows[20000] = rows[20000].split()[0] + " 1.2e-3x"
    table.write_text("\n".join(rows))
    with pytest.raises(rfmeas.MeasureError, match="unreadable"):
        twotone.post_two_tone(tmp_path)
    table.unlink()
    with pytest.raises(rfmeas.MeasureError, match="missing"):
        twotone.post_two_tone(tmp_path)


def test_table_with_a_gap_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "two_tone_-15.txt"
    rows = table.read_text().split("\n")
    del rows[15000:15100]
    table.write_text("\n".join(rows))
    with pytest.raises(rfmeas.MeasureError, match="coarse"):
        twotone.post_two_tone(tmp_path)


def test_window_of_a_partial_period_fails(tmp_path):
    write_run(tmp_path, stop=STOP + 1e-9)
    with pytest.raises(rfmeas.MeasureError, match="periods"):
        twotone.post_two_tone(tmp_path)


def test_slope_outside_band_fails(tmp_path, capsys):
    # a fifth-order term that dominates the products gives them a slope near 5
    write_run(tmp_path)
    for text in LEVELS:
        table = tmp_path / f"two_tone_{text}.txt"
        data = np.loadtxt(table)
        amplitude = incident_amplitude(float(text))
        wave = amplitude * (np.cos(2 * np.pi * F_LOW * data[:, 0]) + np.cos(2 * np.pi * F_HIGH * data[:, 0]))
        data[:, 1] = 2.0 * wave - 5.0 * wave ** 5
        np.savetxt(table, data)
    with pytest.raises(rfmeas.MeasureError, match="third-order slope"):
        twotone.post_two_tone(tmp_path)
    assert figures(capsys)["im3_slope"][0] == pytest.approx(5.0, abs=0.2)


def test_high_floor_fails(tmp_path):
    write_run(tmp_path)
    data = np.loadtxt(tmp_path / "single_tone.txt")
    data[:, 1] += 1e-3 * np.cos(2 * np.pi * (2 * F_LOW - F_HIGH) * data[:, 0])
    np.savetxt(tmp_path / "single_tone.txt", data)
    with pytest.raises(rfmeas.MeasureError, match="floor"):
        twotone.post_two_tone(tmp_path)


def test_log_without_levels_or_with_bad_numbers_fails(tmp_path):
    write_run(tmp_path)
    log = tmp_path / "run.log"
    text = log.read_text()
    log.write_text("\n".join(line for line in text.split("\n") if not line.startswith("two_tone_dbm")))
    with pytest.raises(rfmeas.MeasureError, match="no two-tone level"):
        twotone.post_two_tone(tmp_path)
    log.write_text(text.replace("t_end = ", "t_end = x"))
    with pytest.raises(rfmeas.MeasureError, match="not a number"):
        twotone.post_two_tone(tmp_path)


def test_compare_prints_both_intercepts(tmp_path, capsys):
    (tmp_path / "post.log").write_text("iip3_level_dbm = -9.5\niip3_two_tone_dbm = -10.0\ngain_lg_db = 5.7\nim3_slope = 2.99\n")
    (tmp_path / "command.log").write_text("iip3_m1_dbm = -8.0\niip3_m3_dbm = -15.0\niip3_lg_dbm = -12.5\n")
    twotone.compare(tmp_path / "post.log", tmp_path / "command.log")
    values = figures(capsys)
    assert values["iip3_two_tone_dbm"] == [-10.0]
    assert values["iip3_lg_dbm"] == [-12.5]
    assert values["iip3_model_minus_two_tone_db"] == [-2.5]
    assert values["iip3_m3_dbm"] == [-15.0]


def test_compare_fails_without_either_figure(tmp_path):
    (tmp_path / "post.log").write_text("iip3_two_tone_dbm = -10.0\ngain_lg_db = 5.7\nim3_slope = 2.99\n")
    (tmp_path / "command.log").write_text("error: the sweep of m3 failed\n")
    with pytest.raises(rfmeas.MeasureError, match="iip3_lg_dbm"):
        twotone.compare(tmp_path / "post.log", tmp_path / "command.log")
    with pytest.raises(rfmeas.MeasureError, match="missing"):
        twotone.compare(tmp_path / "absent.log", tmp_path / "command.log")
