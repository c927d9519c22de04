"""Shared helpers for the post-script tests."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(\.\d+)?([eE][-+]?\d+)?)$")


class Result:
    def __init__(self, completed):
        self.status = completed.returncode
        self.stdout = completed.stdout
        self.stderr = completed.stderr

    @property
    def figures(self):
        """Figures printed on stdout; every line must be `name = number`."""
        figures = {}
        for line in self.stdout.splitlines():
            match = FIGURE_LINE.match(line)
            assert match, "not a figure line: %r" % line
            figures[match.group(1)] = float(match.group(2))
        return figures


def run_script(module, *arguments):
    completed = subprocess.run([sys.executable, "-m", "yelenv." + module, *map(str, arguments)],
                               cwd=ROOT, capture_output=True, text=True, timeout=120)
    return Result(completed)


def case_files(name, params=None):
    return CASES / (name + ".dat"), CASES / ((params or name) + ".params")


@pytest.fixture
def run():
    return run_script


def case_figures(module, name, params=None):
    """Figures of a post script on a committed case, which it must accept."""
    result = run_script(module, *case_files(name, params))
    assert result.status == 0, result.stderr
    return result.figures


def assert_refused(result, *words):
    """Status 1, nothing on stdout, and a message naming what went wrong."""
    assert result.status == 1, result.stdout + result.stderr
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message and "Traceback" not in message, message
    for word in words:
        assert word in message, message
