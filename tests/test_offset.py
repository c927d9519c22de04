import pytest

from conftest import assert_refused, case_files

# DOUT edges take 10 ns, so the vdd/2 point lies 5 ns past each trip, 1 uV up the sweep.
TOLERANCE_MV = 0.005


def figures_of(run, name):
    result = run("offset", *case_files(name))
    assert result.status == 0, result.stderr
    return result.figures


def test_falling_sweep_first(run):
    # Raw trips -12 and +4 mV, trimmed -5.5 and +6.5 mV.
    figures = figures_of(run, "offset_falling_first")
    assert figures["raw_offset_mv"] == pytest.approx(-4.0, abs=TOLERANCE_MV)
    assert figures["raw_hyst_mv"] == pytest.approx(16.0, abs=TOLERANCE_MV)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=TOLERANCE_MV)
    assert figures["hyst_mv"] == pytest.approx(12.0, abs=TOLERANCE_MV)


def test_rising_sweep_first(run):
    # Raw trips -3 and +11 mV, trimmed -6.9 and +5.5 mV.
    figures = figures_of(run, "offset_rising_first")
    assert figures["raw_offset_mv"] == pytest.approx(4.0, abs=TOLERANCE_MV)
    assert figures["raw_hyst_mv"] == pytest.approx(14.0, abs=TOLERANCE_MV)
    assert figures["offset_mv"] == pytest.approx(0.7, abs=TOLERANCE_MV)
    assert figures["hyst_mv"] == pytest.approx(12.4, abs=TOLERANCE_MV)


def test_chatter_refused(run):
    assert_refused(run("offset", *case_files("offset_chatter")), "raw window", "2 rising")


@pytest.mark.parametrize("record, params, words", [
    ("offset_no_vdiff", "offset_falling_first", ["missing column vdiff"]),
    ("offset_falling_first", "decode_late", ["missing raw_from_s"]),
    ("offset_absent", "offset_falling_first", ["cannot read"]),
])
def test_damaged_input_refused(run, record, params, words):
    assert_refused(run("offset", *case_files(record, params)), *words)
