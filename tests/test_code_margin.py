import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import code_margin  # noqa: E402


def test_bench_current_puts_the_trial_two_percent_under():
    iref = code_margin.reference_for_trial(0.343, 0.35)
    assert iref == pytest.approx(20 * 0.343 / 0.35 / 0.98)
    assert code_margin.shortfall_pct(0.343, 0.35 * iref / 20) == pytest.approx(2.0)


def test_the_current_scales_with_the_trial_and_not_its_inverse():
    single = code_margin.reference_for_trial(0.3, 0.35)
    assert code_margin.reference_for_trial(0.6, 0.35) == pytest.approx(2 * single)
    assert code_margin.reference_for_trial(0.3, 0.7) == pytest.approx(single / 2)


@pytest.mark.parametrize("trial, reference", [(0.0, 0.35), (0.3, 0.0), (-0.3, 0.35), (float("nan"), 0.35)])
def test_a_void_drop_fails(trial, reference):
    with pytest.raises(code_margin.MarginError):
        code_margin.reference_for_trial(trial, reference)


def test_log_values_are_read_by_name():
    values = code_margin.rfmeas.values_of("trial_drop = 3.430000e-01\ncode = 1.600000e+01\nnote: done\n")
    assert code_margin.figure(values, "trial_drop") == pytest.approx(0.343)
    assert code_margin.figure(values, "code") == 16


@pytest.mark.parametrize("text", ["trial_drop = nan\n", "trial_drop = garbled\n", "reference_drop = 0.35\n", ""])
def test_a_missing_or_garbled_value_fails(text):
    with pytest.raises(code_margin.MarginError):
        code_margin.figure(code_margin.rfmeas.values_of(text), "trial_drop")


def test_the_bench_current_overrides_the_deck_before_its_end():
    deck = code_margin.with_parameter("title\n.param iref_ua=20\n.end\n", "iref_ua", 19.65)
    assert deck.splitlines()[-2:] == [".param iref_ua=19.65", ".end"]
    with pytest.raises(code_margin.MarginError):
        code_margin.with_parameter("title\n.param iref_ua=20\n", "iref_ua", 19.65)
