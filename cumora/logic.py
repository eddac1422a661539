import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "packet.sv", ROOT / "rtl" / "packet_tb.sv"]
TOP = "packet_tb"
SEED = 1
FIGURES = ("failures", "unknown_outputs")


class LogicError(Exception):
    pass


def read(output, returncode=0):
    """FAIL lines and figures of one testbench run, whose last two lines must be the figures."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if returncode:
        raise LogicError(f"vvp exited with {returncode}")

    for name in FIGURES:
        if not any(line.startswith(name) for line in lines):
            raise LogicError(f"no {name} line, so the testbench did not reach its end")
    figures = {}
    for name, line in zip(FIGURES, ([""] * 2 + lines)[-2:]):
        match = re.fullmatch(rf"{name} = (\d+)", line)
        if not match:
            raise LogicError(f"the {name} line is garbled or out of place ('{line}' where it should end the run)")
        figures[name] = int(match.group(1))
    return [line for line in lines if line.startswith("FAIL")], figures


def run(folder):
    program = folder / f"{TOP}.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(program), *map(str, SOURCES)],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode:
        raise LogicError(f"iverilog exited with {compiled.returncode}; see {folder / 'iverilog.log'}")

    # vvp -n ends a stray $stop instead of waiting at its prompt.
    done = subprocess.run(["vvp", "-n", program.name, f"+seed={SEED}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{TOP}.log").write_text(done.stdout + done.stderr)
    try:
        return read(done.stdout, done.returncode)
    except LogicError as problem:
        raise LogicError(f"{problem}; see {folder / f'{TOP}.log'}") from None


def main():
    parser = argparse.ArgumentParser(description="run the packet logic's testbench in Icarus")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder, $SIGNOFF_DIR by default")
    arguments = parser.parse_args()
    if not arguments.out:
        sys.exit("logic: give --out or set SIGNOFF_DIR")
    folder = Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        failed, figures = run(folder)
    except LogicError as problem:
        sys.exit(f"logic: {problem}")
    for line in failed:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
