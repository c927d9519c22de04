import pytest

from conftest import assert_refused, case_figures, case_files

# DOUT edges take 2 ns and are sampled at their ends and middles, so a low stretch reads within
# 1 ns of its length.
TOLERANCE_NS = 3


def test_clean_handover():
    # DOUT rises 8 ns after READY, inside the gate delay, and follows the data 0.7 bit late.
    figures = case_figures("handover", "handover_clean")
    assert figures["early_edges"] == 0
    assert figures["low_ns"] == 0
    assert figures["bit_errors"] == 0
    assert figures["ready_us"] == pytest.approx(46.37, abs=0.001)


def test_dip_after_ready():
    # DOUT low for 300 ns from 49 us, 1.19 us after READY
    figures = case_figures("handover", "handover_dip")
    assert figures["early_edges"] == 2
    assert figures["low_ns"] == pytest.approx(300, abs=TOLERANCE_NS)
    assert figures["bit_errors"] == 0
    assert figures["ready_us"] == pytest.approx(47.81, abs=0.001)


@pytest.mark.parametrize("name, low_ns", [
    # low for 250 ns from the interval's start and 100 ns before the first data edge
    ("handover_low_start_longer", 350),
    # low for 80 ns from the start and 300 ns before the first data edge
    ("handover_low_end_longer", 380),
])
def test_low_at_both_ends_of_the_interval(name, low_ns):
    figures = case_figures("handover", name)
    assert figures["early_edges"] == 2
    assert figures["low_ns"] == pytest.approx(low_ns, abs=TOLERANCE_NS)
    assert figures["bit_errors"] == 0
    assert figures["ready_us"] == pytest.approx(45.23, abs=0.001)


def test_missed_first_falling_edge():
    # DOUT stays high through the first bit (0), then follows the data.
    figures = case_figures("handover", "handover_missed_edge")
    assert figures["bit_errors"] == 1
    assert figures["early_edges"] == 0


def test_bits_read_at_nine_tenths():
    # 0.95 bit late, every bit read at 0.9 still holds the one before it: six of the eight
    # differ from theirs (the carrier before the data reads 1). At 0.7 bit late none do
    # (test_clean_handover), which a read at mid-bit would miss six times.
    assert case_figures("handover", "handover_late")["bit_errors"] == 6


def test_truncated_record_refused(run):
    # The record ends 5.5 bits into the data.
    assert_refused(run("handover", *case_files("handover_truncated")), "the data bits", "short of")


def test_ready_never_rising_refused(run):
    assert_refused(run("handover", *case_files("handover_ready_never")), "READY", "0 times up")


def test_ready_after_first_data_edge_refused(run):
    assert_refused(run("handover", *case_files("handover_ready_late")), "READY rises at 52.250 us",
                   "before the first data edge")


@pytest.mark.parametrize("name, words", [
    # READY low from 48 to 49 us
    ("handover_ready_drops", "2 times up and 1 times down"),
    # READY low from 48 us on
    ("handover_ready_falls", "1 times up and 1 times down"),
])
def test_ready_falling_refused(run, name, words):
    assert_refused(run("handover", *case_files(name)), "READY", words)


@pytest.mark.parametrize("record, params, words", [
    ("handover_no_ready", "handover_clean", ["missing column ready"]),
    ("handover_clean", "handover_no_t_data", ["missing t_data_s"]),
    ("handover_clean", "handover_16_bits", ["n_bits = 16", "8 bits"]),
    ("decode_late", "handover_clean", ["missing column ready"]),
    ("handover_absent", "handover_clean", ["cannot read"]),
])
def test_damaged_input_refused(run, record, params, words):
    assert_refused(run("handover", *case_files(record, params)), *words)
