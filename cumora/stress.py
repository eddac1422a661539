import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from cumora.raw import Garbled, read as read_raw

# Terminals of each element letter, as ngspice lists them once flattened
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "w": 2,
             "j": 3, "z": 3, "m": 4, "e": 4, "g": 4, "s": 4, "t": 4, "o": 4}
GROUND = ("0", "gnd")


def read_listing(path):
    """(name, terminal nodes) of every element in the output of ngspice's 'listing e'."""
    cards = re.findall(r"(?m)^\s*\d+\s*:\s*(\S.*?)\s*$", Path(path).read_text(errors="replace"))
    models = set()
    for card in cards:
        if card.lower().startswith(".model "):
            name = card.split()[1].lower()
            models |= {name, re.sub(r"\.\d+$", "", name)}

    devices = []
    for card in cards:
        words = card.lower().split()
        letter = words[0][0]
        if letter in ".*k":
            continue
        if letter == "q":
            count = 3 if len(words) > 4 and words[4] in models else 4
        elif letter == "n":
            count = next((n for n, word in enumerate(words[1:]) if word in models), 0)
        else:
            count = TERMINALS.get(letter, 0)
        if count < 2 or len(words) <= count:
            raise Garbled(f"{path}: can't tell the terminals of '{card[:80]}'")
        devices.append((words[0], words[1:count + 1]))
    if not devices:
        raise Garbled(f"{path} lists no devices")
    return devices


def stress(devices, nodes, under=None, kind=None):
    """(largest voltage between two terminals of one device, that device, its two nodes, the time index).

    under keeps the devices inside one top-level instance, and kind those whose element name (which
    ends with the kit device's name once flattened) matches a regular expression.
    """
    if under:
        devices = [(name, pins) for name, pins in devices if name.split(".")[1:2] == [under.lower()]]
        if not devices:
            raise Garbled(f"no device lies inside the instance {under}")
    if kind:
        devices = [(name, pins) for name, pins in devices if re.search(kind, name.split(".")[-1], re.I)]
        if not devices:
            raise Garbled(f"no device matches {kind}")
    length = len(next(iter(nodes.values())))
    worst = (-1.0, None, None, None, 0)
    for name, pins in devices:
        missing = [pin for pin in pins if pin not in nodes and pin not in GROUND]
        if missing:
            raise Garbled(f"the waveforms have no node {missing[0]} of device {name}")
        waves = np.array([np.zeros(length) if pin in GROUND else nodes[pin] for pin in pins])
        spread = waves.max(axis=0) - waves.min(axis=0)
        step = int(spread.argmax())
        if spread[step] > worst[0]:
            high, low = int(waves[:, step].argmax()), int(waves[:, step].argmin())
            worst = (float(spread[step]), name, pins[high], pins[low], step)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cumora.stress",
                                     description="Largest voltage between two terminals of any one device over a transient.")
    parser.add_argument("--raw", required=True, help="binary raw file of the run")
    parser.add_argument("--listing", required=True, help="output of 'listing e'")
    parser.add_argument("--under", help="only devices inside this top-level instance, e.g. xdut")
    parser.add_argument("--kind", help="only devices whose name matches this expression, e.g. fet_01v8")
    parser.add_argument("--name", default="vterm_max", help="name of the printed figure")
    options = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        time, nodes = read_raw(folder / options.raw)
        devices = read_listing(folder / options.listing)
        volts, name, high, low, step = stress(devices, nodes, options.under, options.kind)
    except (OSError, Garbled) as error:
        sys.exit(f"stress: {error}")

    print(f"{options.name} = {volts:.6g}")
    print(f"worst device {name}, from {high} to {low}, {volts:.4g} V at {time[step] * 1e6:.4g} us")


if __name__ == "__main__":
    main()
