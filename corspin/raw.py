"""ngspice raw files through spicelib."""

from pathlib import Path

import numpy as np

from .measure import MeasureError


def read(path, names):
    """Time and the named traces of a transient raw file, as numpy arrays."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"raw file {path} is missing")
    if path.stat().st_size == 0:
        raise MeasureError(f"raw file {path} is empty")
    try:
        raw = RawRead(str(path), verbose=False)
        axis = raw.get_trace("time")
        if axis is None:
            raise MeasureError(f"raw file {path} has no time axis")
        t = np.abs(np.real(np.asarray(axis.get_wave(), dtype=complex)))
        traces = {}
        for name in names:
            trace = raw.get_trace(name)
            if trace is None:
                raise MeasureError(f"raw file {path} has no trace {name}")
            traces[name] = np.real(np.asarray(trace.get_wave(), dtype=complex)).astype(float)
    except MeasureError:
        raise
    except Exception as error:
        raise MeasureError(f"raw file {path} can't be read: {error}") from error
    if len(t) < 2 or not np.all(np.diff(t) >= 0):
        raise MeasureError(f"raw file {path} has no usable time axis")
    return t, traces


def read_real(path):
    """Every vector of a real, binary ngspice raw file with one plot, by name."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"raw file {path} is missing or empty")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"raw file {path} is not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise MeasureError(f"raw file {path} has an unreadable variable line: {line.strip()[:60]}")
            names.append(words[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"raw file {path} gives no variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"] or len(names) != count:
        raise MeasureError(f"raw file {path} is not one real plot of {count} variables")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"raw file {path} holds {len(body)} bytes of data, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}
