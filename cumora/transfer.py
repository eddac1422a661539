import argparse
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cumora import model

AMPLITUDES = (3.5, 4.0, 4.5, 5.0, 6.0, 8.0)  # V at the source
LOADS = {"0": 1e12, "2m": model.LOAD}  # no load, and 2 mA at 1.8 V
STOP = 400  # us


def parameters_of(card):
    words = dict(word.split("=") for word in card.split()[3:])
    missing = set(model.PARAMETERS) - set(words)
    if missing:
        raise model.Failed(f"the model card lacks {', '.join(sorted(missing))}")
    return {name: float(words[name]) for name in model.PARAMETERS}


def point(folder, header, netlist, parameters, amplitude, load):
    """Transistor and model VDDR, the transistors' drift and input peak, at one amplitude and load."""
    name = f"{amplitude:g}V_{load}"
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    predicted = model.envelope(work, "model", parameters, amplitude, LOADS[load])
    start = min(predicted, parameters["v_th"] - 0.03)
    vddr, drift, peak = model.macro(work, "transistors", header, netlist, amplitude, LOADS[load], start, STOP)
    return {"amplitude": amplitude, "load": load, "vddr_transistors": vddr, "drift": drift, "peak": peak, "vddr_model": predicted}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cumora.transfer",
                                     description="VDDR against the carrier on the transistors and the fitted model, for the datasheet.")
    parser.add_argument("--fit", type=Path, required=True, help="run folder of the model bench")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)

    try:
        header, netlist, card = (options.fit.resolve() / name for name in ("header.spice", "cells.spice", "model.spice"))
        for path in (header, netlist, card):
            if not path.is_file():
                raise model.Failed(f"{path} does not exist; run the model bench first")
        parameters = parameters_of(card.read_text())
        with ThreadPoolExecutor(options.jobs) as pool:
            jobs = [pool.submit(point, options.out, header, netlist, parameters, amplitude, load)
                    for load in LOADS for amplitude in AMPLITUDES]
            rows = [job.result() for job in jobs]
    except model.Failed as error:
        sys.exit(f"transfer: {error}")

    with open(options.out / "transfer.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {options.out / 'transfer.csv'}")


if __name__ == "__main__":
    main()
