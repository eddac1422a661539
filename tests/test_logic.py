import re
import subprocess
import sys
from pathlib import Path

import pytest

from cumora import logic

ROOT = Path(__file__).resolve().parents[1]

FAILED = "FAIL bad_stop: 0 WAKE pulses, expected 1 at 2463082 ns"


def test_known_output():
    failed, figures = logic.read(f"{FAILED}\nfailures = 1\nunknown_outputs = 0\n")
    assert failed == [FAILED]
    assert figures == {"failures": 1, "unknown_outputs": 0}


@pytest.mark.parametrize("output", [
    "failures = 0\n",
    "unknown_outputs = 0\n",
    "",
    f"{FAILED}\nFAIL reset: testbench still running at 200000000 ns\n",
])
def test_missing_figure(output):
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.read(output)


@pytest.mark.parametrize("output", [
    "failures = 0x\nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = -1\n",
    "failures = \nunknown_outputs = 0\n",
    "failures = 0\nunknown_outputs = 0\nFAIL late: line after the figures\n",
    "unknown_outputs = 0\nfailures = 0\n",
])
def test_garbled_figure(output):
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.read(output)


@pytest.mark.parametrize("returncode", [1, -11])
def test_crashed_run(returncode):
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.read(f"{FAILED}\nfailures = 1\nunknown_outputs = 0\n", returncode)
    with pytest.raises(logic.LogicError, match="vvp exited"):
        logic.read(f"{FAILED}\n", returncode)


def test_testbench(tmp_path):
    done = subprocess.run([sys.executable, "-m", "cumora.logic", "--out", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\d+)$", done.stdout))
    assert figures == {"failures": "0", "unknown_outputs": "0"}
