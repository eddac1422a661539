import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SEGMENTS = [10e3, 20e3, 40e3, 80e3, 160e3]  # TRIM0 to TRIM4, as in the fixtures


def run_trim(folder, netlist):
    header = folder / "header.spice"
    header.write_text(".param vdd=3.3 vref=1.2\n.temp 27\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27", SIGNOFF_SEED="")
    done = subprocess.run([sys.executable, "-m", "cumora.trim"], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def threshold(top, bottom):
    """VDDR at 100 uA of shunt current for the fixtures' tanh shunt, 5 mV scale, 1 mA full scale."""
    volts = 3.7
    for _ in range(10):
        shunt = 100e-6 - (volts - 3.0) / (top + bottom)  # the own draw was taken at 3.0 V
        offset = 5e-3 * math.atanh(2 * shunt / 1e-3 - 1)
        volts = (1.2 + offset) * (top + bottom) / bottom
    return volts


def open_segments(code):
    return sum(value for bit, value in enumerate(SEGMENTS) if not code >> bit & 1)


def check(folder, netlist, thresholds):
    done, figures = run_trim(folder, netlist)
    assert done.returncode == 0, done.stderr
    best = min(range(32), key=lambda code: abs(thresholds[code] - 3.7))
    assert int((folder / "trim_code").read_text()) == best
    assert figures["trimmed_v"] == pytest.approx(thresholds[best], abs=1e-3)
    assert figures["low_v"] == pytest.approx(thresholds[best], abs=1e-3)
    assert figures["high_v"] == pytest.approx(thresholds[best], abs=1e-3)
    assert figures["untrimmed_v"] == pytest.approx(thresholds[16], abs=1e-3)
    return best


def test_known_divider(tmp_path):
    thresholds = [threshold(2.4e6, 1.055e6 + open_segments(code)) for code in range(32)]
    assert thresholds == sorted(thresholds)
    assert check(tmp_path, CASES / "trim_known.spice", thresholds) == 22


def test_reversed_code_order(tmp_path):
    thresholds = [threshold(1.87e6 + open_segments(code), 1e6) for code in range(32)]
    assert thresholds == sorted(thresholds, reverse=True)
    assert check(tmp_path, CASES / "trim_reversed.spice", thresholds) == 8


def test_missing_netlist(tmp_path):
    (tmp_path / "trim_code").write_text("16\n")
    done, figures = run_trim(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "netlist" in done.stderr and "absent.spice" in done.stderr
    assert not figures
    assert not (tmp_path / "trim_code").exists()


def test_failed_simulation(tmp_path):
    done, figures = run_trim(tmp_path, CASES / "trim_broken.spice")
    assert done.returncode != 0
    assert "ngspice failed" in done.stderr
    assert not figures
    assert not (tmp_path / "trim_code").exists()
