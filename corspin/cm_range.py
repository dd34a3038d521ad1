"""DDA common-mode range figures: python3 -m corspin.cm_range RAWFILE

RAWFILE is read from the run folder ($SIGNOFF_DIR) when signoff runs it.

The bench holds PAIRS bias blocks with two channel amplifiers each, in
auto-zero, and pulls an equal current (v(inj), in uA) from both fold nodes
of every DDA: zero, a ramp up to its maximum, a hold, a ramp back to zero.

- cm_error_mv: the worst output CM against VCM before any current is pulled
- range_ua: the smallest pulled current, over the DDAs, at which the output
  CM leaves VCM by more than LOST_MV on the ramp up (the ramp's maximum if
  no DDA gets there)
- return_mv: the worst change of output CM between the start and the end,
  after the current is gone; a DDA held at a rail shows here
- vbcm_min_v, vbcm_max_v: the CMFB's gate line at the start
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import raw
from .measure import MeasureError

PAIRS = 6
CHANNELS = ("a", "b")
# Output CM this far from VCM means that the CMFB has lost the outputs: the
# outputs then sit within about 0.4 V of VDD even at slow_cold (VCM 0.81 V).
LOST_MV = 400
# instants of the bench's current waveform (us)
START = 0.2e-6
RAMP_END = 1.0e-6
END = 2.5e-6


def names():
    out = ["v(inj)"]
    for g in range(1, PAIRS + 1):
        out += [f"v(outp{ch}{g})" for ch in CHANNELS] + [f"v(outn{ch}{g})" for ch in CHANNELS]
        out.append(f"v(vcm{g})")
        out += [f"v(x{g}.x{ch}.xdda.vbcm)" for ch in CHANNELS]
    return out


def figures(t, traces):
    inj = traces["v(inj)"]
    if inj.max() <= 0:
        raise MeasureError("the pulled fold current never rises")
    start = t <= START
    ramp = (t >= START) & (t <= RAMP_END)
    end = t >= END - 0.1e-6
    if not start.any() or not ramp.any() or not end.any():
        raise MeasureError("the run does not cover the current waveform")
    errors, ranges, returns, gates = [], [], [], []
    for g in range(1, PAIRS + 1):
        vcm = traces[f"v(vcm{g})"]
        for ch in CHANNELS:
            cm = 1000 * ((traces[f"v(outp{ch}{g})"] + traces[f"v(outn{ch}{g})"]) / 2 - vcm)
            first = float(np.mean(cm[start]))
            errors.append(first)
            lost = np.nonzero(ramp & (np.abs(cm) > LOST_MV))[0]
            ranges.append(float(inj[lost[0]]) if len(lost) else float(inj[ramp].max()))
            returns.append(float(np.mean(cm[end])) - first)
            gates.append(float(np.mean(traces[f"v(x{g}.x{ch}.xdda.vbcm)"][start])))
    return {
        "cm_error_mv": max(abs(e) for e in errors),
        "range_ua": min(ranges),
        "return_mv": max(abs(r) for r in returns),
        "vbcm_min_v": min(gates),
        "vbcm_max_v": max(gates),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m corspin.cm_range RAWFILE", file=sys.stderr)
        return 2
    try:
        t, traces = raw.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[1], names())
        values = figures(t, traces)
    except MeasureError as error:
        print(f"cm_range: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
