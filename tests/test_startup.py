import math

import pytest

from conftest import assert_refused, case_figures, case_files

# VB = 0.6 V (1 - exp(-t/8 us)) from EN, so it enters the 1 mV band 8 us * ln(600) after EN.
SETTLE_US = 8 * math.log(600)
T_EN_US = 2.005


def test_settling_last():
    figures = case_figures("startup", "startup_settle_last")
    assert figures["settle_us"] == pytest.approx(SETTLE_US, abs=0.01)
    assert figures["ready_us"] == pytest.approx(SETTLE_US, abs=0.01)


def test_ready_last():
    figures = case_figures("startup", "startup_ready_last")
    assert figures["settle_us"] == pytest.approx(SETTLE_US, abs=0.01)
    assert figures["ready_us"] == pytest.approx(70 - T_EN_US, abs=0.01)


def test_late_glitch_sets_settling():
    # A 3 mV triangle from 90 to 91 us leaves the band last at 90.833 us.
    figures = case_figures("startup", "startup_glitch")
    assert figures["settle_us"] == pytest.approx(90.5 + 0.5 * 2 / 3 - T_EN_US, abs=0.01)
    assert figures["ready_us"] == figures["settle_us"]


def test_ready_never_rising_refused(run):
    assert_refused(run("startup", *case_files("startup_no_ready")), "READY")


def test_short_record_refused(run):
    assert_refused(run("startup", *case_files("startup_short")), "t_ref")


@pytest.mark.parametrize("record, params, words", [
    ("startup_ready_last", "startup_garbled", ["t_ref_s", "2OO"]),
    ("offset_falling_first", "startup_ready_last", ["missing column vb"]),
    ("startup_absent", "startup_ready_last", ["cannot read"]),
])
def test_damaged_input_refused(run, record, params, words):
    assert_refused(run("startup", *case_files(record, params)), *words)
