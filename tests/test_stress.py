import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cumora import stress

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def simulate(folder, case):
    shutil.copy(CASES / case, folder / case)
    subprocess.run(["ngspice", "-b", case], cwd=folder, check=True, capture_output=True)
    return folder


def run_stress(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "cumora.stress", "--raw", "stress.raw", "--listing", "stress.listing", *options],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


@pytest.fixture(params=["stress_worst_first.sp", "stress_worst_last.sp"])
def case(request, tmp_path):
    return simulate(tmp_path, request.param), request.param


def test_known_answer_in_both_orders(case):
    folder, name = case
    inside = [device for device, _ in stress.read_listing(folder / "stress.listing") if device.startswith("r.xdut.")]
    assert inside[0 if "first" in name else -1] == "r.xdut.r1"

    done = run_stress(folder, "--under", "xdut")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("vterm_max = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(5.0, abs=1e-3)
    assert "r.xdut.r1, from a to b" in lines[1] and "=" not in lines[1]


def test_whole_circuit(case):
    done = run_stress(case[0])
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split()[2]) == pytest.approx(8.0, abs=1e-3)


def test_missing_raw(tmp_path):
    simulate(tmp_path, "stress_worst_first.sp")
    (tmp_path / "stress.raw").unlink()
    done = run_stress(tmp_path)
    assert done.returncode != 0 and "stress.raw" in done.stderr
    assert "vterm_max" not in done.stdout


def test_truncated_raw(tmp_path):
    simulate(tmp_path, "stress_worst_first.sp")
    raw = tmp_path / "stress.raw"
    raw.write_bytes(raw.read_bytes()[:-100])
    done = run_stress(tmp_path)
    assert done.returncode != 0 and "bytes of data" in done.stderr


def test_text_as_raw(tmp_path):
    simulate(tmp_path, "stress_worst_first.sp")
    (tmp_path / "stress.raw").write_text("not a raw file\n")
    done = run_stress(tmp_path)
    assert done.returncode != 0 and "not a binary ngspice raw file" in done.stderr


def test_garbled_listing(tmp_path):
    simulate(tmp_path, "stress_worst_first.sp")
    (tmp_path / "stress.listing").write_text("Circuit: nothing here\n")
    done = run_stress(tmp_path)
    assert done.returncode != 0 and "lists no devices" in done.stderr


def test_node_absent_from_waveforms(tmp_path):
    simulate(tmp_path, "stress_worst_first.sp")
    listing = tmp_path / "stress.listing"
    listing.write_text(listing.read_text().replace("r.xdut.r1 a b", "r.xdut.r1 a nowhere"))
    done = run_stress(tmp_path, "--under", "xdut")
    assert done.returncode != 0 and "no node nowhere" in done.stderr


def test_empty_instance(tmp_path):
    simulate(tmp_path, "stress_worst_first.sp")
    done = run_stress(tmp_path, "--under", "xabsent")
    assert done.returncode != 0 and "xabsent" in done.stderr


def test_kind_keeps_matching_devices(case):
    # r3 sees 1 V, r1 5 V and r2 3 V
    done = run_stress(case[0], "--under", "xdut", "--kind", "^r[23]$", "--name", "vterm18_max")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("vterm18_max = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(3.0, abs=1e-3)
    assert "r.xdut.r2" in lines[1]


def test_kind_matching_nothing(tmp_path):
    simulate(tmp_path, "stress_worst_first.sp")
    done = run_stress(tmp_path, "--kind", "fet_01v8")
    assert done.returncode != 0 and "no device matches fet_01v8" in done.stderr
