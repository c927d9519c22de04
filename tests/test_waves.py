import filecmp
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from yelenv import waves


def write(path, text):
    path.write_text(text)
    return path


def test_record_columns(tmp_path):
    path = write(tmp_path / "a.dat", " time  vo  vb \n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    record = waves.read_record(path, ("vb",))
    assert list(record) == ["time", "vb"]
    assert record["vb"].tolist() == [2, 4, 6]


@pytest.mark.parametrize("text, words", [
    ("", "empty"),
    ("vo vb\n0 1\n1 2\n", "first column"),
    ("time vo\n0 1\n", "too few"),
    ("time vo\n0 1\n1 nan\n", "finite"),
    ("time vo\n0 1\n2 2\n1 3\n", "backwards"),
    ("time vo\n0 1\n1 2\n2\n", "fields"),
    ("time vo vo\n0 1 1\n1 2 2\n", "repeated"),
])
def test_bad_records(tmp_path, text, words):
    path = write(tmp_path / "a.dat", text)
    with pytest.raises(waves.RecordError, match=words):
        waves.read_record(path, ("vo",))


def test_params(tmp_path):
    path = write(tmp_path / "a.params", "# run\nbit_s = 5e-07\n\nother = 3\nvdd=1.8\n")
    assert waves.read_params(path, ("bit_s", "vdd")) == {"bit_s": 5e-7, "vdd": 1.8}


@pytest.mark.parametrize("text, words", [
    ("bit_s 5e-7\n", "expected 'name = value'"),
    ("bit_s = \n", "expected 'name = value'"),
    ("bit_s = 1\nbit_s = 2\n", "twice"),
    ("bit_s = 5e-7 s\n", "not a number"),
    ("vdd = 1.8\n", "missing bit_s"),
])
def test_bad_params(tmp_path, text, words):
    path = write(tmp_path / "a.params", text)
    with pytest.raises(waves.RecordError, match=words):
        waves.read_params(path, ("bit_s",))


def test_carrier_average_removes_the_carrier():
    # Non-uniform steps with a 10 mV offset under a 100 mV carrier
    rng = np.random.default_rng(3)
    time = np.sort(np.concatenate(([0.0, 1e-6], rng.uniform(0, 1e-6, 20000))))
    values = 0.010 + 0.1 * np.sin(2 * np.pi * 50e6 * time)
    centre, average = waves.carrier_average(time, values, 1 / 50e6)
    assert np.max(np.abs(average - 0.010)) < 2e-4
    assert centre[0] == pytest.approx(0.5 / 50e6, rel=0.05)


def test_carrier_average_keeps_a_slow_ramp_in_place():
    time = np.linspace(0, 1e-6, 1001)
    centre, average = waves.carrier_average(time, time * 1e6, 20e-9)
    assert np.max(np.abs(average - centre * 1e6)) < 1e-9


def test_crossings_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0, 2.0])
    assert waves.crossings(time, values, 1.0, rising=True).tolist() == [0.5, 3.5]
    assert waves.crossings(time, values, 1.0, rising=False).tolist() == [2.5]


def test_window_interpolates_its_ends():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 20.0])
    inside, part = waves.window(time, values, 0.5, 1.5, "a test")
    assert inside.tolist() == [0.5, 1.0, 1.5]
    assert part.tolist() == [5.0, 10.0, 15.0]
    with pytest.raises(waves.RecordError, match="a test"):
        waves.window(time, values, 0.5, 2.5, "a test")


def test_cases_match_their_generator(tmp_path):
    completed = subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)],
                               cwd=ROOT, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    made = sorted(path.name for path in tmp_path.iterdir())
    assert made
    for name in made:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name
        assert (CASES / name).stat().st_size < 100_000, name
