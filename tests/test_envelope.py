import math

import pytest

from conftest import assert_refused, case_figures, case_files

# Swings of 2, 7 and 12.5 mV against h*A/2 of 2.5, 10 and 25 mV.
GAIN_50 = 20 * math.log10(2.0 / 2.5)
GAIN_200 = 20 * math.log10(7.0 / 10.0)
GAIN_500 = 20 * math.log10(12.5 / 25.0)


def test_gain():
    figures = case_figures("envelope", "envelope_low_worse")
    assert figures["gain_db"] == pytest.approx(GAIN_200, abs=0.01)
    assert figures["gain_50mv_db"] == pytest.approx(GAIN_50, abs=0.01)
    assert figures["gain_500mv_db"] == pytest.approx(GAIN_500, abs=0.01)


def test_pair_current_time_weighted():
    figures = case_figures("envelope", "envelope_low_worse")
    assert figures["iav_50mv_ua"] == pytest.approx(1.40, rel=1e-3)
    assert figures["iav_200mv_ua"] == pytest.approx(1.50, rel=1e-3)
    assert figures["iav_500mv_ua"] == pytest.approx(1.55, rel=1e-3)


def test_deviation_low_level_worse():
    assert case_figures("envelope", "envelope_low_worse")["iav_dev_pct"] == pytest.approx(100 * (1 - 1.40 / 1.50), rel=1e-3)


def test_deviation_high_level_worse():
    assert case_figures("envelope", "envelope_high_worse")["iav_dev_pct"] == pytest.approx(100 * (1.62 / 1.50 - 1), rel=1e-3)


def test_levels_matched_by_amplitude():
    assert case_figures("envelope", "envelope_reordered") == case_figures("envelope", "envelope_low_worse")


def test_drift_largest_window():
    assert case_figures("envelope", "envelope_low_worse")["vb_drift_mv"] == pytest.approx(0.3, rel=0.01)
    assert case_figures("envelope", "envelope_high_worse")["vb_drift_mv"] == pytest.approx(0.4, rel=0.01)


def test_ripple_at_the_modulation_rate_is_not_drift():
    # 0.8 mV of ripple in every period, over the drift of envelope_low_worse
    assert case_figures("envelope", "envelope_rippled")["vb_drift_mv"] == pytest.approx(0.3, rel=0.01)


def test_drifting_record_refused(run):
    assert_refused(run("envelope", *case_files("envelope_drifting")), "500 mV", "drifts")


@pytest.mark.parametrize("record, params, words", [
    ("envelope_garbled", "envelope_low_worse", ["1.2.3"]),
    ("envelope_low_worse", "envelope_no_ref", ["0.2 V"]),
    ("decode_late", "envelope_low_worse", ["missing column"]),
    ("envelope_low_worse", "decode_late", ["missing"]),
    ("envelope_absent", "envelope_low_worse", ["cannot read"]),
])
def test_damaged_input_refused(run, record, params, words):
    assert_refused(run("envelope", *case_files(record, params)), *words)
