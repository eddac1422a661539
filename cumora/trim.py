import os
import re
import subprocess
import sys
from pathlib import Path

TARGET = 3.7  # V at 100 uA of shunt current, 27 C
VREF = 1.2
HOLD = 3.0  # V, below every threshold, where the blocks' own draw is taken
SHUNT = 100e-6
BITS = 5
NOMINAL = 16
TEMPERATURES = (-20, 27, 85)

# The xhigh_po model overflows in some Newton steps ('out of range for ^'), and ngspice recovers by gmin
# stepping, so only these count. A false state that it may still reach is caught by the checks in run().
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b(?!.*out of range for \^)|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"too (few|many) parameters for subcircuit|undefined parameter|no such command|is not a valid")

CIRCUIT = """* Limiter trim at 100 uA of shunt current
.include "{header}"
.include "{netlist}"

* FORCED SUPPLY
* VDDR is held while the forced current is set, then released in small steps, each started from the last.
* The hold conductance falls from 1 kS to 1 fS as release goes from 1 to 0. An operating point taken with
* VDDR fed only by the current, or a step as large as an ngspice switch makes, finds false states in the
* xhigh_po resistors.
vhold hold 0 {hold}
bhold hold vddr i = v(hold, vddr)*1k*exp(-41.45*(1 - v(release)))
vrelease release 0 1
ifeed 0 vddr 0

* REFERENCE AND CODE
vref vref 0 {vref}
{trims}

* BLOCKS
xtrim vddr fb trim4 trim3 trim2 trim1 trim0 0 trimdiv
xlim vddr fb vref ilim 0 limiter
xbias vddr ilim ildo ifol ipg 0 bias

* The xhigh_po model has a false operating point with FB near -2 kV in some samples at -20 C,
* so every operating point starts from FB near its real level.
.nodeset v(fb)={hold_tap}

* BIAS OUTPUTS OF OTHER BLOCKS
vildo ildo 0 0.7
vifol ifol 0 0.7
vipg ipg 0 0.7

.control
set num_threads=1
{search}
.endc
.end
"""


def measure(tag, temperature):
    """Control lines that take the threshold of code $code at one temperature and echo it."""
    lines = [f"option temp = {temperature}"]
    for bit in range(BITS):
        lines += [f"let level = 1.8*(floor($code/{2**bit}) - 2*floor($code/{2**(bit + 1)}))", f"alter vtrim{bit} dc = $&level"]
    lines += [
        "alter ifeed dc = 0", "op",
        "let own = -i(vhold)", 'set own = "$&own"',
        f"let force = $own + {SHUNT:g}", "alter ifeed dc = $&force",
        "dc vrelease 1 0 -0.025",
        "let threshold = v(vddr)[length(v(vddr)) - 1]",
        f"if threshold < {HOLD}", "dc vrelease 1 0 -0.002", "let threshold = v(vddr)[length(v(vddr)) - 1]", "end",
        'set threshold = "$&threshold"',
        f'echo "trimpoint {tag} $code {temperature} $own $threshold"',
    ]
    return "\n".join(lines)


def search():
    """Control lines of the whole procedure: direction, binary search, nearest code, temperatures, nominal code."""
    return "\n".join([
        "set code = 0", measure("end", 27), "set lowest = $threshold",
        f"set code = {2**BITS - 1}", measure("end", 27),
        "set sign = 1", "if $threshold < $lowest", "set sign = -1", "end",

        "* BINARY SEARCH",
        "* The kept code is the highest whose threshold lies on the low side of the target.",
        "set best = 0",
        "foreach bit " + " ".join(str(2**bit) for bit in reversed(range(BITS))),
        "let trial = $best + $bit", "set code = $&trial", measure("search", 27),
        f"if ($threshold - {TARGET}) * $sign < 0", "set best = $code", "end",
        "end",

        "* NEAREST OF THE TWO CODES AROUND THE TARGET",
        "set code = $best", measure("search", 27), "set near = $threshold",
        f"if $best < {2**BITS - 1}",
        "let trial = $best + 1", "set code = $&trial", measure("search", 27),
        f"if abs($threshold - {TARGET}) < abs($near - {TARGET})", "set best = $code", "end",
        "end",

        "* TRIMMED CODE OVER TEMPERATURE AND NOMINAL CODE",
        "set code = $best", *(measure("trimmed", temperature) for temperature in TEMPERATURES),
        f"set code = {NOMINAL}", measure("nominal", 27),
    ])


def fail(message):
    sys.exit(f"trim: {message}")


def run(folder, header, netlist):
    for name, path in (("netlist", netlist), ("header", header)):
        if not path or not Path(path).is_file():
            fail(f"the {name} '{path}' does not exist; set SIGNOFF_{name.upper()}")
    trims = "\n".join(f"vtrim{bit} trim{bit} 0 0" for bit in reversed(range(BITS)))
    deck = folder / "trim.sp"
    deck.write_text(CIRCUIT.format(header=header, netlist=netlist, hold=HOLD, vref=VREF, hold_tap=HOLD * VREF / TARGET, trims=trims, search=search()))

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "trim.log").write_text(log)
    errors = [line for line in log.split("\n") if ERROR.search(line)]
    if done.returncode or errors:
        fail(f"ngspice failed ({errors[0].strip() if errors else f'exit {done.returncode}'}); see {folder / 'trim.log'}")
    used = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not used >= set(TEMPERATURES):
        fail(f"ngspice ran at {sorted(used)} C, not at every one of {TEMPERATURES} C")

    points = [(tag, int(code), float(temperature), float(own), float(threshold))
              for tag, code, temperature, own, threshold in re.findall(r"(?m)^trimpoint (\w+) (\d+) (\S+) (\S+) (\S+)$", log)]
    if [point[0] for point in points[-4:]] != ["trimmed"] * 3 + ["nominal"]:
        fail(f"the procedure did not finish; see {folder / 'trim.log'}")
    for tag, code, temperature, own, threshold in points:
        if not HOLD < threshold < 10 or not 0 <= own < SHUNT / 2:
            fail(f"code {code} at {temperature:g} C gives {threshold:.4g} V with {own * 1e6:.3g} uA of own draw at {HOLD} V, "
                 "so the shunt is not off at the hold voltage or the operating point is false")
    return points


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "trim_code").unlink(missing_ok=True)
    points = run(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"))

    trimmed = [point for point in points if point[0] == "trimmed"]
    code = trimmed[0][1]
    at_27 = next(point[4] for point in trimmed if point[2] == 27)
    (folder / "trim_code").write_text(f"{code}\n")
    print(f"trim code {code} ({code:05b})")
    print(f"trimmed_v = {at_27:.6g}")
    print(f"low_v = {min(point[4] for point in trimmed):.6g}")
    print(f"high_v = {max(point[4] for point in trimmed):.6g}")
    print(f"untrimmed_v = {points[-1][4]:.6g}")


if __name__ == "__main__":
    main()
