from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class Garbled(Exception):
    pass


def read(path, axis="time"):
    """Sweep axis and real waveforms of the first plot of a binary ngspice raw file.

    Waveforms are keyed by lower-case name, node voltages without their v( ).
    """
    path = Path(path)
    data = path.read_bytes()
    if b"\nBinary:\n" not in data[:1 << 20]:
        raise Garbled(f"{path} is not a binary ngspice raw file (no 'Binary:' line)")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        flags = raw.get_raw_property("Flags")
        names = raw.get_trace_names()
        waves = {name.lower(): np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
    except SpiceReadException as error:
        raise Garbled(f"{path} can't be read ({error}); it holds {len(data)} bytes of data") from None

    if "complex" in flags:
        raise Garbled(f"{path} holds complex data, not a {axis} sweep")
    waves = {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: values for name, values in waves.items()}
    if not waves or next(iter(waves)) != axis.lower():
        raise Garbled(f"{path} holds a {raw.get_raw_property('Plotname')} with no {axis} axis")
    points = len(waves[axis.lower()])
    if points < 1 or any(len(values) != points for values in waves.values()):
        raise Garbled(f"{path} holds waveforms of unequal length")
    if not all(np.isfinite(values).all() for values in waves.values()):
        raise Garbled(f"{path} holds values that are not finite")
    return waves.pop(axis.lower()), waves
