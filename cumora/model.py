import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from cumora.raw import Garbled, read as read_raw
from cumora.trim import ERROR

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "cumora.osdi"

CARRIER_PEAK = 4.0  # V, differential, at the rectifier input
LOAD = 900  # Ohm, 2 mA at 1.8 V
CLAMP_AMPLITUDE = 8.0  # V at the source
RESERVOIR = 220e-9
SHUNT_THRESHOLD = 100e-6  # A, where the limiter threshold is taken
SHUNT_STEPS = (22e-3, 20e-3, 15e-3, 10e-3, 6e-3, 4e-3, 2.5e-3, 1.5e-3, 1e-3, 0.6e-3, 0.35e-3, 0.2e-3, 0.1e-3)
SUPPLY_FIRST, SUPPLY_STEP, SUPPLY_RAMP = 500e-6, 250e-6, 400e-6  # s, start-up step, settled steps, ramp to 1.5 V
FEED = 100  # Ohm
SOFT_RECTIFIER = 0.01  # V, as in the Verilog-A
VDDR_LEVELS = np.round(np.arange(2.6, 4.01, 0.2), 2)
RECTIFIER_AMPLITUDES = (4.4, 4.9, 5.4, 6.5, 8.0)  # V at the source, about both operating points
START_AMPLITUDE = 4.93  # V, 4.0 V input peak at tt
TAP = 1.2 / 3.7  # limiter tap over VDDR at code 16
NOMINAL_RUNS, NOMINAL_STOP, CLAMP_STOP, SETTLE_WINDOW = 5, 150, 600, 50  # runs, us
TURN = 375e-6  # s, top of the supply run's power-good ramp
PARAMETERS = ("r_ac", "k_link", "v_drop", "k_drop", "v_th", "v_slope", "i_q0", "g_q",
              "v_reg", "r_out", "r_on", "k_adapt", "v_rise", "v_fall")


class Failed(Exception):
    pass


# EQUATIONS
# The same forms as model/cumora.va, so that what is fitted here is what the model computes.
def softplus(x, scale):
    x = np.asarray(x, dtype=float)
    return np.where(x / scale > 40, x, scale * np.log1p(np.exp(np.minimum(x / scale, 40))))


def rectifier_current(amplitude, vddr, r_ac, k_link, v_drop, k_drop):
    drive = softplus(k_link * amplitude - 4 / np.pi * (vddr + v_drop), SOFT_RECTIFIER)
    resistive, square = np.pi * r_ac / 2, 4 / np.pi * k_drop
    return ((np.sqrt(square ** 2 + 4 * resistive * drive) - square) / (2 * resistive)) ** 2


def shunt_current(vddr, v_th, v_slope):
    return SHUNT_THRESHOLD * np.exp((vddr - v_th) / v_slope)


def quiescent_current(vddr, i_q0, g_q):
    return i_q0 * np.tanh(vddr / 0.5) + g_q * vddr


def softmin(a, b, scale):
    return 0.5 * (a + b - np.sqrt((a - b) ** 2 + scale ** 2))


def pass_current(vddr, vout, v_reg, r_out, r_on):
    return softplus(softmin((v_reg - vout) / r_out, (vddr - vout) / r_on, 10e-6), 1e-6)


def regulated(vddr, load, v_reg, r_out, r_on):
    """Static VOUT into a load resistor, by bisection of the pass current against the load's."""
    low, high = np.zeros_like(vddr), np.asarray(vddr, dtype=float) + 0.1
    for _ in range(60):
        middle = (low + high) / 2
        short = pass_current(vddr, middle, v_reg, r_out, r_on) > middle / load
        low, high = np.where(short, middle, low), np.where(short, high, middle)
    return (low + high) / 2


# FITTING
def least_squares(residual, start, iterations=100):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    parameters = np.array(start, dtype=float)
    error = residual(parameters)
    damping = 1e-3
    for _ in range(iterations):
        steps = 1e-6 * np.maximum(np.abs(parameters), 1e-9)
        jacobian = np.column_stack([(residual(parameters + step * unit) - error) / step
                                    for step, unit in zip(steps, np.eye(len(parameters)))])
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial = parameters + change
            trial_error = residual(trial)
            if np.all(np.isfinite(trial_error)) and trial_error @ trial_error < error @ error:
                parameters, error, damping = trial, trial_error, damping / 3
                break
            damping *= 4
            if damping > 1e12:
                return parameters, error
        if np.all(np.abs(change) <= 1e-9 * np.maximum(np.abs(parameters), 1e-12)):
            break
    return parameters, error


def fit_rectifier(points):
    """r_ac, k_link, v_drop and k_drop from (amplitude, VDDR, average charging current) of the link and rectifier."""
    points = np.asarray(points, dtype=float)
    used = points[points[:, 2] > 0.2e-3]
    if len(used) < 6:
        raise Failed(f"only {len(used)} rectifier points carry more than 0.2 mA, too few to fit")

    # Straight-line start, I = p1*A - p2*V - p3, with half of its drop moved into the square-law term
    design = np.column_stack([used[:, 0], -used[:, 1], -np.ones(len(used))])
    (p1, p2, p3), *_ = np.linalg.lstsq(design, used[:, 2], rcond=None)
    if p2 <= 0:
        raise Failed("the rectifier current does not fall as VDDR rises")
    r_ac = 8 / (np.pi ** 2 * p2)
    middle = float(np.median(used[:, 2]))
    start = (r_ac / 2, p1 * np.pi * r_ac / 2, p3 / p2 / 2, p3 / p2 / 2 / np.sqrt(middle))
    fitted, error = least_squares(lambda p: (rectifier_current(used[:, 0], used[:, 1], *p) - used[:, 2]) * 1e3, start)
    return dict(zip(("r_ac", "k_link", "v_drop", "k_drop"), fitted)), float(np.sqrt(np.mean(error ** 2)))


def fit_quiescent(vddr, draw):
    """i_q0 and g_q from the no-load draw between 2.4 and 3.4 V, where the shunt is off."""
    window = (vddr >= 2.4) & (vddr <= 3.4)
    if window.sum() < 5:
        raise Failed("the supply sweep has too few points between 2.4 and 3.4 V")
    design = np.column_stack([np.tanh(vddr[window] / 0.5), vddr[window]])
    (i_q0, g_q), *_ = np.linalg.lstsq(design, draw[window], rcond=None)
    return {"i_q0": max(float(i_q0), 0.0), "g_q": max(float(g_q), 0.0)}


def fit_shunt(vddr, draw, quiescent):
    """v_th and v_slope from settled points of the no-load draw above the quiescent, fitted in VDDR."""
    shunt = draw - quiescent_current(vddr, quiescent["i_q0"], quiescent["g_q"])
    used = shunt >= SHUNT_THRESHOLD * 0.99
    if used.sum() < 4 or shunt.max() < 10e-3:
        raise Failed(f"the supply run has {used.sum()} settled points above 100 uA and reaches {shunt.max() * 1e3:.3g} mA "
                     "of shunt current, not the 4 points and 10 mA that the fit needs")
    v_slope, v_th = np.polyfit(np.log(shunt[used] / SHUNT_THRESHOLD), vddr[used], 1)
    if v_slope <= 0:
        raise Failed("VDDR does not rise with the shunt current")
    error = v_th + v_slope * np.log(shunt[used] / SHUNT_THRESHOLD) - vddr[used]
    return {"v_th": float(v_th), "v_slope": float(v_slope)}, float(np.sqrt(np.mean(error ** 2)))


def fit_regulator(noload, loaded):
    """v_reg, r_out, r_on and k_adapt from the VDDR sweeps with no load and with the load resistor."""
    vddr, vout, draw = noload
    vddr_l, vout_l, draw_l = loaded
    window = (vddr >= 2.4) & (vddr <= 3.4)
    if window.sum() < 5 or vddr_l.min() > 2.4 or vddr_l.max() < 3.4:
        raise Failed("the supply sweeps do not both cover 2.4 to 3.4 V")
    v_reg = float(np.mean(vout[window]))
    order = np.argsort(vddr_l)
    load_vout = np.interp(vddr[window], vddr_l[order], vout_l[order])
    load_draw = np.interp(vddr[window], vddr_l[order], draw_l[order])
    load = load_vout / LOAD
    r_out = float(np.mean((vout[window] - load_vout) / load))
    k_adapt = float(np.mean((load_draw - draw[window] - load) / load))

    current = vout_l / LOAD

    # Dropout: the pass device fully on, VOUT well below regulation and still conducting
    drop = (vout_l < v_reg - current * max(r_out, 0) - 0.03) & (vout_l > 0.8 * v_reg) & (vddr_l > vout_l)
    if drop.sum() < 2:
        raise Failed("the loaded supply sweep shows no dropout points between 80 % of VOUT and regulation")
    r_on = float(np.median((vddr_l[drop] - vout_l[drop]) / current[drop]))
    return {"v_reg": v_reg, "r_out": max(r_out, 0.05), "r_on": r_on, "k_adapt": max(k_adapt, 0.0)}


def fit_powergood(time, vout, pgood, turn=TURN):
    """v_rise and v_fall, VOUT where PGOOD first passes half of VOUT on the way up and on the way down."""
    trips = []
    for name, part in (("rising", time < turn), ("falling", time >= turn)):
        high = pgood[part] > vout[part] / 2
        if high.all() or not high.any():
            raise Failed(f"PGOOD does not change on the {name} VOUT ramp")
        edge = int(np.flatnonzero(high != high[0])[0])
        trips.append(float(vout[part][edge]))
    return {"v_rise": trips[0], "v_fall": trips[1]}


# SIMULATION
PRELUDE = """* {title}
.include "{header}"
.include "{netlist}"
.include "{root}/cells/cumora.spice"
.include "{root}/benches/link.spice"
"""

RECTIFIER = """
* LINK AND RECTIFIER, VDDR HELD
.subckt rectifier_block RFP RFN VDDR VSS
xrect RFP RFN VDDR wellp welln VSS rectifier
{parasitics}
.ends rectifier_block

.param amp=5
xlink rfp rfn link amp={{amp}}
xblock rfp rfn vddr 0 rectifier_block
vforce vddr 0 3

.save v(rfp) v(rfn) i(vforce)
.control
set num_threads=1
foreach amplitude {amplitudes}
  alterparam amp = $amplitude
  reset
  foreach level {levels}
    alter vforce dc = $level
    tran 10n 14u 0 10n
    let vin = v(rfp) - v(rfn)
    meas tran peak_in max vin from=10u to=14u
    meas tran charge avg i(vforce) from=10u to=14u
    echo "rectpoint $amplitude $level $&charge $&peak_in"
    destroy all
  end
end
.endc
.end
"""

SUPPLY = """
* MACRO WITH THE CARRIER OFF, VDDR FED THROUGH 100 OHM
* The feed steps down through the shunt currents, each step long enough for the limiter to settle, and
* then ramps to 1.5 V. A transient is used, because DC sweeps of the macro land on false operating
* points of the xhigh_po divider.
vfeed feed 0 pwl({feed})
rfeed feed vddr {resistor}
rrfp rfp 0 10meg
rrfn rfn 0 10meg
cres vddr 0 {reservoir}
cout vout 0 100n
rload vout 0 1e12
vpgsup pgsup 0 3.3
rpgsup pgsup vddr 1e12
vhold hold 0 pwl(0 1.55 50u 1.55 350u 1.85 400u 1.85 700u 1.55)
rhold hold vout 1e12
.include "{root}/benches/macro.spice"
.ic v(xdut.limfb)=0

.save v(vddr) v(vout) v(pgood) i(vfeed)
.control
set num_threads=1
set filetype=binary
tran 0.5u {stop}u 0 0.5u uic
write supply_noload.raw v(vddr) v(vout) v(pgood) i(vfeed)
alter rload = {load}
tran 0.5u {stop}u 0 0.5u uic
write supply_load.raw v(vddr) v(vout) v(pgood) i(vfeed)

* POWER-GOOD TRIPS
* VOUT is ramped 1 mV/us up and down with VDDR held at 3.3 V.
alter rload = 1e12
alter rfeed = 1e12
alter rpgsup = 0.01
alter rhold = 0.01
tran 0.2u 700u 0 0.2u
write powergood.raw v(vout) v(pgood)
.endc
.end
"""

MACRO = """
* MACRO ON THE LINK
xlink rfp rfn link amp={amplitude} toff=1
cres vddr 0 220n
cout vout 0 100n
rload vout 0 {load}
.include "{root}/benches/macro.spice"

* Started near the steady state. The limiter tap is set too, because the xhigh_po divider can
* overflow in Newton steps that start far from it.
.ic v(vddr)={start_vddr} v(vout)=1.8 v(xdut.limfb)={start_tap}

.save v(vddr) v(vout) v(pgood) v(rfp) v(rfn)
.control
set num_threads=1
set filetype=binary
tran 20n {stop}u 0 20n
let vin = v(rfp) - v(rfn)
meas tran peak_in max vin from={start}u to={stop}u
meas tran vddr_settled avg v(vddr) from={start}u to={stop}u
meas tran vddr_before avg v(vddr) from={before}u to={start}u
echo "settled $&vddr_settled $&vddr_before $&peak_in"
write {raw} v(vddr) v(vout) v(pgood)
.endc
.end
"""

ENVELOPE = """* {title}
vamp amp 0 {amplitude}
nenv amp vddr vout pgood 0 envelope
.model envelope cumora_envelope {card}
cres vddr 0 220n
cout vout 0 100n
rload vout 0 {load}

.control
pre_osdi {osdi}
set filetype=binary
tran 0.1u {stop}u 0 0.1u
meas tran vddr_settled avg v(vddr) from={start}u to={stop}u
echo "settled $&vddr_settled"
write {raw} v(vddr) v(vout) v(pgood)
.endc
.end
"""

MODEL_WINDOW = (1800, 2000)


def simulate(folder, name, text):
    # The kit's wide multi-finger devices bin only under ngspice's HSPICE behaviour, as signoff runs its decks.
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode or errors:
        raise Failed(f"ngspice failed on {name} ({errors[0].strip() if errors else f'exit {done.returncode}'}); see {folder / name}.log")
    return log


def numbers(log, tag, count, name):
    """Rows of floats after a tag word at the start of a log line; a row that does not parse fails."""
    rows = []
    for line in log.splitlines():
        if line.startswith(tag + " "):
            words = line.split()[1:]
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise Failed(f"{name}: can't read '{line.strip()}'") from None
            if len(row) != count or not np.all(np.isfinite(row)):
                raise Failed(f"{name}: can't read '{line.strip()}'")
            rows.append(row)
    if not rows:
        raise Failed(f"{name} printed no '{tag}' line")
    return rows


def prelude(title, header, netlist):
    return PRELUDE.format(title=title, header=header, netlist=netlist, root=ROOT)


def macro(folder, name, header, netlist, amplitude, load, start_vddr, stop):
    """Settled VDDR, its drift over the last window and the input peak of the macro on the link."""
    text = prelude(f"Macro at a {amplitude:.4g} V source amplitude", header, netlist) + MACRO.format(
        amplitude=f"{amplitude:.5g}", load=load, root=ROOT, start_vddr=f"{start_vddr:.4g}", start_tap=f"{start_vddr * TAP:.4g}",
        before=stop - 2 * SETTLE_WINDOW, start=stop - SETTLE_WINDOW, stop=stop, raw=f"{name}.raw")
    settled, before, peak = numbers(simulate(folder, name, text), "settled", 3, name)[-1]
    return settled, settled - before, peak


def transistor_nominal(folder, header, netlist, parameters):
    """Source amplitude and settled VDDR of the macro at a 4.0 V input peak and 2 mA.

    Each run starts VDDR where the fitted model puts it, shifted by the last run's difference, and the
    amplitude is scaled by the peak error, until the peak is within 1 % and VDDR drifts under 2 mV.
    """
    amplitude, offset = START_AMPLITUDE, 0.0
    for run in range(NOMINAL_RUNS):
        predicted = envelope(folder, "start_nominal", parameters, amplitude, LOAD, stop=1000, start=900)
        vddr, drift, peak = macro(folder, f"transistor_nominal_{run}", header, netlist, amplitude, LOAD, predicted + offset, NOMINAL_STOP)
        if abs(peak - CARRIER_PEAK) <= 0.01 * CARRIER_PEAK and abs(drift) < 2e-3:
            return amplitude, vddr, peak
        offset = vddr - predicted
        amplitude *= CARRIER_PEAK / peak
    raise Failed(f"after {NOMINAL_RUNS} runs the input peak is {peak:.4g} V and VDDR drifts {drift * 1e3:.3g} mV over {SETTLE_WINDOW} us")


def transistor_clamp(folder, header, netlist, parameters):
    """Settled VDDR of the macro at the 8 V source amplitude with no load.

    The run starts below the limiter threshold, because the operating point with VDDR above it turns the
    shunt fully on, and lasts long enough for the limiter to settle from its start.
    """
    vddr, drift, peak = macro(folder, "transistor_clamp", header, netlist, CLAMP_AMPLITUDE, 1e12, parameters["v_th"] - 0.03, CLAMP_STOP)
    if abs(drift) >= 2e-3:
        raise Failed(f"VDDR at the clamp drifts {drift * 1e3:.3g} mV over the last {SETTLE_WINDOW} us")
    return vddr


def rectifier_points(folder, header, netlist):
    """(amplitude, VDDR, average charging current, input peak) over a grid about both operating points."""
    # Substrate PNP and RF wire estimates, as the macro has them
    lines = (ROOT / "cells" / "cumora.spice").read_text().splitlines()
    pnp = [line for line in lines if re.match(r"(?i)^xq\S*\s.*pnp", line)]
    wires = [line for line in lines if re.match(r"(?i)^cw\S*\s+rf[pn]\s", line)]
    if len(pnp) != 2 or len(wires) != 2:
        raise Failed("cells/cumora.spice does not have one substrate PNP estimate and one wire estimate on each RF pin")
    amplitudes = RECTIFIER_AMPLITUDES
    text = prelude("Link and rectifier with VDDR held", header, netlist) + RECTIFIER.format(
        parasitics="\n".join(pnp + wires), amplitudes=" ".join(f"{value:g}" for value in amplitudes), levels=" ".join(f"{value:g}" for value in VDDR_LEVELS))
    rows = numbers(simulate(folder, "rectifier", text), "rectpoint", 4, "rectifier")
    if len(rows) != len(amplitudes) * len(VDDR_LEVELS):
        raise Failed(f"the rectifier run printed {len(rows)} points, not {len(amplitudes) * len(VDDR_LEVELS)}")
    return np.array(rows)


def feed_steps():
    """PWL points of the feed, the end time of each shunt step, and the start of the ramp."""
    points, ends, time = ["0 0"], [], 10e-6
    for number, current in enumerate(SHUNT_STEPS):
        level = 3.68 + FEED * current
        points.append(f"{time:.6g} {level:.4g}")
        time += SUPPLY_FIRST if number == 0 else SUPPLY_STEP
        points.append(f"{time:.6g} {level:.4g}")
        ends.append(time)
        time += 5e-6
    points.append(f"{time + SUPPLY_RAMP:.6g} 1.5")
    return " ".join(points), ends, ends[-1], time + SUPPLY_RAMP


def supply_sweeps(folder, header, netlist):
    feed, _, _, stop = feed_steps()
    simulate(folder, "supply", prelude("Macro with the carrier off and VDDR fed through 100 Ohm", header, netlist)
             + SUPPLY.format(root=ROOT, load=LOAD, feed=feed, resistor=FEED, stop=round(stop * 1e6), reservoir=RESERVOIR))
    return read_runs(folder)


def read_runs(folder):
    """Settled shunt steps, the no-load and loaded ramps of VDDR, and the power-good ramp of VOUT."""
    _, ends, ramp_start, stop = feed_steps()
    runs = {}
    for name in ("supply_noload", "supply_load", "powergood"):
        try:
            time, waves = read_raw(folder / f"{name}.raw")
        except (OSError, Garbled) as error:
            raise Failed(str(error)) from None
        needed = {"vout", "pgood"} | (set() if name == "powergood" else {"vddr", "i(vfeed)"})
        if not needed <= set(waves):
            raise Failed(f"{name}.raw lacks a waveform that the fit needs")
        runs[name] = {"time": time, **waves}

    sweeps = {"powergood": (runs["powergood"]["time"], runs["powergood"]["vout"], runs["powergood"]["pgood"])}
    for name in ("supply_noload", "supply_load"):
        run = runs[name]
        if run["time"][-1] < stop * 0.999:
            raise Failed(f"{name}.raw ends at {run['time'][-1] * 1e6:.4g} us, not at {stop * 1e6:.4g} us")

        # Macro draw, without the reservoir's charging current
        draw = -run["i(vfeed)"] - RESERVOIR * np.gradient(run["vddr"], run["time"])
        if name == "supply_noload":
            sampled = np.array(ends[1:]) - 2e-6
            sweeps["steps"] = (np.interp(sampled, run["time"], run["vddr"]), np.interp(sampled, run["time"], draw))
        ramp = run["time"] > ramp_start
        sweeps[name] = (run["vddr"][ramp], run["vout"][ramp], draw[ramp])
    return sweeps


def fit(folder, header, netlist):
    """Every parameter of the model, and the rms misfit of the two curve fits."""
    rectifier, rectifier_rms = fit_rectifier(rectifier_points(folder, header, netlist)[:, :3])
    sweeps = supply_sweeps(folder, header, netlist)
    quiescent = fit_quiescent(*sweeps["supply_noload"][::2])
    shunt, shunt_rms = fit_shunt(*sweeps["steps"], quiescent)
    regulator = fit_regulator(sweeps["supply_noload"], sweeps["supply_load"])
    powergood = fit_powergood(*sweeps["powergood"])
    parameters = {**rectifier, **shunt, **quiescent, **regulator, **powergood}
    return parameters, {"rectifier_rms_ma": rectifier_rms, "shunt_rms_mv": shunt_rms * 1e3}


def card(parameters):
    return " ".join(f"{name}={parameters[name]:.6g}" for name in PARAMETERS)


def envelope(folder, name, parameters, amplitude, load, stop=MODEL_WINDOW[1], start=MODEL_WINDOW[0]):
    """Settled VDDR of the fitted model from a cold start."""
    if not OSDI.is_file():
        raise Failed(f"{OSDI} does not exist; run make model")
    text = ENVELOPE.format(title=f"Envelope model, {name}", amplitude=amplitude, card=card(parameters), load=load,
                           osdi=OSDI, stop=stop, start=start, raw=f"{name}.raw")
    return numbers(simulate(folder, name, text), "settled", 1, name)[-1][0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    try:
        for name, path in (("netlist", netlist), ("header", header)):
            if not path or not Path(path).is_file():
                raise Failed(f"the {name} '{path}' does not exist; set SIGNOFF_{name.upper()}")

        parameters, misfit = fit(folder, header, netlist)
        (folder / "model.spice").write_text(f".model envelope cumora_envelope {card(parameters)}\n")
        amplitude, vddr_nominal, peak = transistor_nominal(folder, header, netlist, parameters)
        vddr_clamp = transistor_clamp(folder, header, netlist, parameters)
        model_nominal = envelope(folder, "model_nominal", parameters, amplitude, LOAD)
        model_clamp = envelope(folder, "model_clamp", parameters, CLAMP_AMPLITUDE, 1e12)
    except Failed as error:
        sys.exit(f"model: {error}")

    for name in PARAMETERS:
        print(f"parameter {name} {parameters[name]:.6g}")
    for name, value in misfit.items():
        print(f"misfit {name} {value:.4g}")
    print(f"amplitude_nominal = {amplitude:.5g}")
    print(f"peak_nominal = {peak:.5g}")
    print(f"vddr_nominal_transistors = {vddr_nominal:.5g}")
    print(f"vddr_nominal_model = {model_nominal:.5g}")
    print(f"vddr_clamp_transistors = {vddr_clamp:.5g}")
    print(f"vddr_clamp_model = {model_clamp:.5g}")
    print(f"err_nominal_pct = {abs(model_nominal / vddr_nominal - 1) * 100:.4g}")
    print(f"err_clamp_pct = {abs(model_clamp / vddr_clamp - 1) * 100:.4g}")


if __name__ == "__main__":
    main()
