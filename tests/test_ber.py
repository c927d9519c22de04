import numpy as np
import pytest

from conftest import assert_refused, case_figures, case_files
from yelenv import ber, waves

BIT_NS = 500.0

# Smallest edge pulse of 120 mV (into bit 0) and largest lobe of 30 mV, both sin^2 bumps (0.8 bit and 1.6 bits
# wide), lowered by the one-period carrier average to (1 + sinc(T/W))/2 of their peak.
PULSE_MV = 120 * (1 + np.sinc(50 / 400)) / 2
LOBE_MV = 30 * (1 + np.sinc(50 / 800)) / 2
# The same record with a 100 mV pulse into the scored preamble's first bit
SMALL_PREAMBLE_PULSE_MV = 100.0
# One latency step of the search
STEP_BITS = 1 / 500


def test_known_pattern_counts_zero():
    figures = case_figures("ber", "decode_half")
    assert figures["bit_errors"] == 0
    assert figures["preamble_errors"] == 0
    assert set(figures) == {"bit_errors", "preamble_errors", "eye_bits", "latency_ns", "pulse_mv", "lobe_mv"}


def test_clean_eye_is_one_bit():
    assert case_figures("ber", "decode_half")["eye_bits"] == pytest.approx(1.0, abs=STEP_BITS)


def test_early_flip_narrows_the_eye():
    # DOUT leaves the run of seven ones 0.3 bit early: no error at the chosen latency,
    # but only 0.7 bit of sampling range is clean.
    figures = case_figures("ber", "decode_early_flip")
    assert figures["bit_errors"] == 0
    assert figures["eye_bits"] == pytest.approx(0.7, abs=STEP_BITS)
    assert figures["latency_ns"] == pytest.approx(0.35 * BIT_NS, abs=2.0)


def test_missed_preamble_bit_is_counted():
    figures = case_figures("ber", "decode_preamble_miss")
    assert figures["bit_errors"] == 0
    assert figures["preamble_errors"] == 1
    assert figures["eye_bits"] == 0


def test_preamble_pulse_is_judged():
    figures = case_figures("ber", "decode_small_preamble")
    assert figures["pulse_mv"] == pytest.approx(SMALL_PREAMBLE_PULSE_MV * (1 + np.sinc(50 / 400)) / 2,
                                                rel=0.005)


def test_inverted_pattern_counts_every_bit():
    figures = case_figures("ber", "decode_inverted")
    assert figures["bit_errors"] == 32
    assert figures["preamble_errors"] == 2
    assert figures["eye_bits"] == 0


def test_slipped_pattern_counts_the_transitions():
    # DOUT 1.5 bits late: every latency in range samples the previous bit, which
    # differs at the 11 edges of the data (the first from the preamble's last '0').
    assert case_figures("ber", "decode_slipped")["bit_errors"] == 11


@pytest.mark.parametrize("name, delay_bits", [("decode_edges", 0.3), ("decode_late", 0.8),
                                               ("decode_half", 0.5)])
def test_latency_centres_the_eye(name, delay_bits):
    figures = case_figures("ber", name)
    assert figures["bit_errors"] == 0
    # DOUT edges end 0.1 ns before the delayed boundary and last 0.5 ns.
    assert figures["latency_ns"] == pytest.approx(delay_bits * BIT_NS, abs=2.0)


def test_pulse_and_lobe():
    figures = case_figures("ber", "decode_edges")
    assert figures["pulse_mv"] == pytest.approx(PULSE_MV, rel=0.005)
    assert figures["lobe_mv"] == pytest.approx(LOBE_MV, rel=0.005)


def test_lobe_of_zero_when_no_reversal():
    time = np.linspace(0, 20e-6, 4001)
    params = {"bit_s": 500e-9, "t_first_s": 2e-6, "f_carrier_hz": 20e6}
    bits = [1, 1, 0, 0]
    vdiff = np.zeros_like(time)
    for k, sign in ((-2, -1.0), (-1, 1.0), (0, -1.0), (2, 1.0)):
        start = params["t_first_s"] + (k + 0.1) * params["bit_s"]
        vdiff += sign * 0.1 * np.where((time > start) & (time < start + 350e-9), 1.0, 0.0)
    pulse, lobe = ber.edge_figures(time, vdiff, params, [1, 0], bits)
    assert pulse == pytest.approx(0.1, rel=0.01)
    assert lobe == 0.0


def test_edge_without_pulse_refused(run):
    assert_refused(run("ber", *case_files("decode_no_pulse")), "bit 13", "pulse")


def test_truncated_record_refused(run):
    assert_refused(run("ber", *case_files("decode_truncated")), "record covers")


@pytest.mark.parametrize("record, params, words", [
    ("decode_cut_row", "decode_late", ["line", "fields"]),
    ("decode_garbled", "decode_late", ["0.01.2", "not a number"]),
    ("decode_no_dout", "decode_late", ["missing column dout"]),
    ("decode_empty", "decode_late", ["empty"]),
    ("decode_late", "decode_no_bit", ["missing bit_s"]),
    ("decode_late", "decode_garbled", ["vdd", "1,8"]),
    ("decode_absent", "decode_late", ["cannot read"]),
    ("decode_late", "decode_absent", ["cannot read"]),
])
def test_damaged_input_refused(run, record, params, words):
    assert_refused(run("ber", *case_files(record, params)), *words)


def test_folder_argument(run, tmp_path):
    record, params = case_files("decode_late")
    (tmp_path / "decode.dat").write_text(record.read_text())
    (tmp_path / "decode.params").write_text(params.read_text())
    result = run("ber", tmp_path)
    assert result.status == 0, result.stderr
    assert result.figures == case_figures("ber", "decode_late")


def test_folder_without_record_refused(run, tmp_path):
    assert_refused(run("ber", tmp_path), "decode.params")


def test_fractional_bit_count_refused():
    with pytest.raises(waves.RecordError, match="n_bits"):
        ber.bit_count({"n_bits": 31.5})


def test_odd_preamble_refused():
    with pytest.raises(waves.RecordError, match="n_preamble"):
        ber.scored_preamble({"n_preamble": 47, "bit_s": 500e-9, "t_first_s": 30e-6})


def test_plot(run, tmp_path):
    record, params = case_files("decode_edges")
    (tmp_path / "decode.dat").write_text(record.read_text())
    (tmp_path / "decode.params").write_text(params.read_text())
    output = tmp_path / "decode.png"
    result = run("plot_decode", tmp_path, output, "--title", "decode_edges")
    assert result.status == 0, result.stderr
    header = output.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(header[16:20], "big"), int.from_bytes(header[20:24], "big")
    assert (width, height) == (1000, 700)


def test_plot_without_record_refused(run, tmp_path):
    assert_refused(run("plot_decode", tmp_path, tmp_path / "decode.png"), "cannot read")
