import pytest

from conftest import assert_refused, case_figures, case_files

# DOUT edges take 10 ns, so the vdd/2 point lies 5 ns past each trip, 1 uV up the sweep.
# The comp edges of the CAL window are centred on their trips.
TOLERANCE_MV = 0.005


def test_falling_sweep_first():
    # Raw trips -12 and +4 mV, trimmed -5.5 and +6.5 mV.
    figures = case_figures("offset", "offset_falling_first")
    assert figures["raw_offset_mv"] == pytest.approx(-4.0, abs=TOLERANCE_MV)
    assert figures["raw_hyst_mv"] == pytest.approx(16.0, abs=TOLERANCE_MV)
    assert figures["offset_mv"] == pytest.approx(0.5, abs=TOLERANCE_MV)
    assert figures["hyst_mv"] == pytest.approx(12.0, abs=TOLERANCE_MV)


def test_rising_sweep_first():
    # Raw trips -3 and +11 mV, trimmed -6.9 and +5.5 mV.
    figures = case_figures("offset", "offset_rising_first")
    assert figures["raw_offset_mv"] == pytest.approx(4.0, abs=TOLERANCE_MV)
    assert figures["raw_hyst_mv"] == pytest.approx(14.0, abs=TOLERANCE_MV)
    assert figures["offset_mv"] == pytest.approx(0.7, abs=TOLERANCE_MV)
    assert figures["hyst_mv"] == pytest.approx(12.4, abs=TOLERANCE_MV)


def test_cal_window_rising_sweep_first():
    # comp trips at -1.5 and +4.5 mV while CAL is high, the sweep rising first and DOUT held low;
    # against the raw centre of -4 mV the reception threshold lies 5.5 mV below the CAL-mode one.
    figures = case_figures("offset", "offset_falling_first")
    assert figures["cal_offset_mv"] == pytest.approx(1.5, abs=TOLERANCE_MV)
    assert figures["cal_gap_mv"] == pytest.approx(6.0, abs=TOLERANCE_MV)
    assert figures["mode_shift_mv"] == pytest.approx(-5.5, abs=TOLERANCE_MV)


def test_cal_window_falling_sweep_first():
    # comp trips at -3.2 and +1.8 mV, the sweep falling first: a negative centre keeps its sign,
    # and against the raw centre of +4 mV the shift is +4.7 mV.
    figures = case_figures("offset", "offset_rising_first")
    assert figures["cal_offset_mv"] == pytest.approx(-0.7, abs=TOLERANCE_MV)
    assert figures["cal_gap_mv"] == pytest.approx(5.0, abs=TOLERANCE_MV)
    assert figures["mode_shift_mv"] == pytest.approx(4.7, abs=TOLERANCE_MV)


@pytest.mark.parametrize("name, code", [
    # 10011: 25 with the bits taken in the wrong order, 16 at the start of the run
    ("offset_falling_first", 19),
    # 00110: 12 with the bits reversed; trim4 is high until the search clears it
    ("offset_rising_first", 6),
])
def test_final_code(name, code):
    assert case_figures("offset", name)["final_code"] == code


def test_chatter_refused(run):
    assert_refused(run("offset", *case_files("offset_chatter")), "raw window", "2 rising")


def test_cal_window_without_crossing_refused(run):
    assert_refused(run("offset", *case_files("offset_cal_flat")), "CAL window", "0 rising", "comp")


def test_trim_bit_between_the_rails_refused(run):
    # trim2 is half way through an edge when the run ends.
    assert_refused(run("offset", *case_files("offset_trim_between")), "trim2", "0.900 V",
                   "between the rails")


@pytest.mark.parametrize("record, params, words", [
    ("offset_no_vdiff", "offset_falling_first", ["missing column vdiff"]),
    ("offset_no_comp", "offset_falling_first", ["missing column comp"]),
    ("offset_no_trim3", "offset_falling_first", ["missing column trim3"]),
    ("offset_falling_first", "offset_no_cal_from", ["missing cal_from_s"]),
    ("offset_falling_first", "decode_late", ["missing", "cal_from_s", "raw_from_s", "trim_to_s"]),
    ("offset_absent", "offset_falling_first", ["cannot read"]),
])
def test_damaged_input_refused(run, record, params, words):
    assert_refused(run("offset", *case_files(record, params)), *words)


def test_inverted_comparator_output_refused(run, tmp_path):
    # comp inverted: it rises at the CAL window's upper trip point and falls at its lower one
    record, params = case_files("offset_rising_first")
    lines = record.read_text().splitlines()
    column = lines[0].split().index("comp")
    rows = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "%.6g" % (1.8 - float(fields[column]))
        rows.append(" ".join(fields))
    inverted = tmp_path / "offset.dat"
    inverted.write_text("\n".join(rows) + "\n")
    assert_refused(run("offset", inverted, params), "CAL window", "wrong polarity")
