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
