# ==================================================================================================
# rawfile.py    ngspice raw files read through spicelib
# ==================================================================================================
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


def declared_points(path):
    """Number of points that the raw file's header promises."""
    with open(path, "rb") as stream:
        head = stream.read(4096)
    match = re.search(rb"No\. Points:\s*(\d+)", head)
    if not match:
        raise RawFileError(f"{path}: no 'No. Points' line in the header; not an ngspice raw file")
    return int(match.group(1))


def wave_of(raw, name, path, expected):
    # spicelib reads a trace's data only when asked, so a cut data section shows up here
    try:
        wave = np.asarray(raw.get_trace(name).get_wave())
    except Exception as error:
        raise RawFileError(f"{path}: truncated raw file, trace {name} cannot be read ({error})") from None
    if len(wave) != expected or not np.all(np.isfinite(wave)):
        raise RawFileError(f"{path}: trace {name} has {len(wave)} of {expected} points or is not finite")
    return wave


def read_raw(path, traces):
    """The named traces of an ngspice raw file as numpy arrays, the sweep axis under 'axis'."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file missing; the simulation that writes it did not run or failed")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: raw file is empty")

    expected = declared_points(path)
    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({type(error).__name__}: {error})") from None

    length = raw.get_len()
    if expected == 0 or length != expected:
        raise RawFileError(f"{path}: truncated raw file, {length} of {expected} points")

    names = raw.get_trace_names()
    lowered = {name.lower(): name for name in names}
    data = {"axis": wave_of(raw, names[0], path, expected)}
    for trace in traces:
        name = lowered.get(trace.lower())
        if name is None:
            raise RawFileError(f"{path}: no trace {trace} (has {', '.join(names)})")
        data[trace] = wave_of(raw, name, path, expected)
    if np.iscomplexobj(data["axis"]):
        data["axis"] = data["axis"].real
    return data
