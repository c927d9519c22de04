import subprocess
import sys

import pytest

from conftest import ROOT
from yelenv import prbs

FIRST_32 = "11111110000001000001100001010001"


def longest_run(bits, value):
    best = length = 0
    for bit in bits:
        length = length + 1 if bit == value else 0
        best = max(best, length)
    return best


def test_first_bits():
    assert "".join(map(str, prbs.prbs7(32))) == FIRST_32


def test_runs_of_seven_ones_and_six_zeros():
    bits = prbs.prbs7(32)
    assert longest_run(bits, 1) == 7
    assert longest_run(bits, 0) == 6


def test_period_is_127():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    for shift in range(1, 127):
        assert bits[shift:shift + 127] != bits[:127]


def test_preamble_alternates_and_ends_low():
    assert prbs.preamble(6) == [1, 0, 1, 0, 1, 0]


def test_envelope_points():
    points = prbs.envelope_points(2, 8)
    assert points[:3] == [("0", "{amp*(1-h)}"), ("{tpre}", "{amp*(1-h)}"), ("{tpre+0.1*tbit}", "{amp}")]
    # Preamble 1 0, then data 1111111 0: edges at bits 1, 2 and 9.
    assert points[3:5] == [("{tpre+1*tbit}", "{amp}"), ("{tpre+1.1*tbit}", "{amp*(1-h)}")]
    assert points[5:7] == [("{tpre+2*tbit}", "{amp*(1-h)}"), ("{tpre+2.1*tbit}", "{amp}")]
    assert points[7:9] == [("{tpre+9*tbit}", "{amp}"), ("{tpre+9.1*tbit}", "{amp*(1-h)}")]
    assert points[9:] == [("{tpre+14*tbit}", "{amp*(1-h)}")]


def test_source_file(tmp_path):
    output = tmp_path / "decode_source.inc"
    completed = subprocess.run([sys.executable, "-m", "yelenv.prbs", "--preamble", "4", "--bits", "32",
                                "--output", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout == ""
    lines = output.read_text().splitlines()
    assert "python3 -m yelenv.prbs --preamble 4 --bits 32" in lines[0]
    assert lines[0].startswith("*")
    assert lines[1] == "Vdata data 0 PWL("
    assert lines[-1] == "+ )"
    # First PRBS edge at the end of the preamble, last point four bits after the data.
    assert "+ {tpre+4.1*tbit} {amp}" in lines
    assert lines[-2] == "+ {tpre+40*tbit} {amp}"


def test_committed_source_is_current():
    committed = ROOT / "benches" / "decode_source.inc"
    assert committed.read_text() == prbs.source_text(4, 32)


@pytest.mark.parametrize("arguments", [["--preamble", "47", "--bits", "32"], ["--preamble", "48", "--bits", "0"]])
def test_bad_lengths_refused(tmp_path, arguments):
    completed = subprocess.run([sys.executable, "-m", "yelenv.prbs", *arguments,
                                "--output", str(tmp_path / "x.inc")], cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 1
    assert "preamble" in completed.stderr
    assert not (tmp_path / "x.inc").exists()
