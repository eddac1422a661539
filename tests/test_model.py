import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cumora import model

ROOT = Path(__file__).resolve().parents[1]

RECTIFIER = {"r_ac": 80.0, "k_link": 1.1, "v_drop": 0.12, "k_drop": 19.0}
SHUNT = {"v_th": 3.672, "v_slope": 0.0022}
QUIESCENT = {"i_q0": 7e-6, "g_q": 1.4e-6}


def rectifier_grid(parameters):
    amplitude, vddr = np.meshgrid(model.RECTIFIER_AMPLITUDES, model.VDDR_LEVELS)
    amplitude, vddr = amplitude.ravel(), vddr.ravel()
    return np.column_stack([amplitude, vddr, model.rectifier_current(amplitude, vddr, **parameters)])


def close(fitted, truth, tolerance=0.01):
    return all(abs(fitted[name] / truth[name] - 1) < tolerance for name in truth)


# RECTIFIER
def test_rectifier_recovered():
    fitted, rms = model.fit_rectifier(rectifier_grid(RECTIFIER))
    assert close(fitted, RECTIFIER) and rms < 1e-3


@pytest.mark.parametrize("name", sorted(RECTIFIER))
def test_rectifier_factor_of_two_breaks(name):
    changed = dict(RECTIFIER, **{name: 2 * RECTIFIER[name]})
    fitted, _ = model.fit_rectifier(rectifier_grid(changed))
    assert close(fitted, changed) and not close(fitted, RECTIFIER)


def test_rectifier_too_few_points():
    with pytest.raises(model.Failed, match="too few"):
        model.fit_rectifier(rectifier_grid(RECTIFIER)[:4])


# LIMITER AND QUIESCENT DRAW
def supply_curve(shunt, quiescent):
    current = np.geomspace(0.1e-3, 20e-3, 12)
    vddr = shunt["v_th"] + shunt["v_slope"] * np.log(current / model.SHUNT_THRESHOLD)
    return vddr, current + model.quiescent_current(vddr, **quiescent)


def test_shunt_recovered():
    fitted, rms = model.fit_shunt(*supply_curve(SHUNT, QUIESCENT), QUIESCENT)
    assert close(fitted, SHUNT, 1e-4) and rms < 1e-6


def test_shunt_factor_of_two_breaks():
    changed = dict(SHUNT, v_slope=2 * SHUNT["v_slope"])
    fitted, _ = model.fit_shunt(*supply_curve(changed, QUIESCENT), QUIESCENT)
    assert not close(fitted, SHUNT)


def test_shunt_short_of_current():
    vddr, draw = supply_curve(SHUNT, QUIESCENT)
    with pytest.raises(model.Failed, match="10 mA"):
        model.fit_shunt(vddr[:6], draw[:6], QUIESCENT)


def test_quiescent_recovered():
    vddr = np.linspace(1.5, 3.6, 50)
    fitted = model.fit_quiescent(vddr, model.quiescent_current(vddr, **QUIESCENT))
    assert close(fitted, QUIESCENT)


# POWER-GOOD
def powergood_ramp(rise, fall):
    time = np.linspace(0, 2 * model.TURN, 2001)
    vout = 1.55 + 0.3 * (1 - np.abs(time / model.TURN - 1))
    high, pgood = False, np.zeros_like(time)
    for index, level in enumerate(vout):
        high = level >= fall if high else level >= rise
        pgood[index] = level if high else 0
    return time, vout, pgood


@pytest.mark.parametrize("rise, fall", [(1.72, 1.68), (1.70, 1.66)])
def test_powergood_trips(rise, fall):
    trips = model.fit_powergood(*powergood_ramp(rise, fall))
    assert trips["v_rise"] == pytest.approx(rise, abs=1e-3) and trips["v_fall"] == pytest.approx(fall, abs=1e-3)


def test_powergood_stuck_low():
    time, vout, _ = powergood_ramp(1.72, 1.68)
    with pytest.raises(model.Failed, match="rising"):
        model.fit_powergood(time, vout, np.zeros_like(time))


# SIMULATION OUTPUT
def test_garbled_point():
    with pytest.raises(model.Failed, match="can't read"):
        model.numbers("rectpoint 4.9 3.0 nan 4.0\n", "rectpoint", 4, "rectifier")
    with pytest.raises(model.Failed, match="can't read"):
        model.numbers("rectpoint 4.9 3.0 0.002\n", "rectpoint", 4, "rectifier")
    with pytest.raises(model.Failed, match="no 'settled' line"):
        model.numbers("ngspice stopped\n", "settled", 3, "transistor_clamp")


def test_missing_netlist(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    (tmp_path / "header.spice").write_text("* header\n")
    done = subprocess.run([sys.executable, "-m", "cumora.model"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0 and "absent.spice" in done.stderr
    assert "err_" not in done.stdout


def test_missing_raw(tmp_path):
    with pytest.raises(model.Failed, match="supply_noload.raw"):
        model.read_runs(tmp_path)


# COMPILED MODEL
@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    """The model compiled from source here, so that the test never depends on an earlier build."""
    osdi = tmp_path_factory.mktemp("model") / "cumora.osdi"
    try:
        done = subprocess.run(["openvaf", str(ROOT / "model" / "cumora.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("openvaf is not on PATH, so the compiled model can't be tested")
    assert done.returncode == 0 and osdi.is_file(), f"openvaf failed:\n{done.stdout}{done.stderr}"
    return osdi


def test_compiled_model_draws_what_the_fit_computes(tmp_path, compiled):
    # VOUT held above v_reg, so the LDO passes nothing
    parameters = {**RECTIFIER, **SHUNT, **QUIESCENT, "v_reg": 1.8, "r_out": 20, "r_on": 25, "k_adapt": 0.0,
                  "v_rise": 1.72, "v_fall": 1.68}
    lines = []
    points = [(4.9, 3.0), (8.0, 3.67), (5.4, 2.6)]
    for number, (amplitude, vddr) in enumerate(points):
        lines += [f"alter vamp dc = {amplitude}", f"alter vforce dc = {vddr}", "op",
                  f"echo \"point {number} $&i(vforce)\""]
    deck = tmp_path / "check.sp"
    deck.write_text(f"""* compiled model against the fit's equations
vamp amp 0 0
vforce vddr 0 3
vout vout 0 1.85
nenv amp vddr vout pgood 0 envelope
.model envelope cumora_envelope {model.card(parameters)}
.control
pre_osdi {compiled}
{chr(10).join(lines)}
.endc
.end
""")
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    drawn = {int(row[0]): row[1] for row in model.numbers(log, "point", 2, "check")}
    for number, (amplitude, vddr) in enumerate(points):
        expected = (model.rectifier_current(amplitude, vddr, **RECTIFIER) - model.shunt_current(vddr, **SHUNT)
                    - model.quiescent_current(vddr, **QUIESCENT))
        assert drawn[number] == pytest.approx(expected, rel=1e-3, abs=1e-8)
