import numpy as np

from .. import raw, record, spectrum
from . import fail, figure, folder, run

# levels held 4 LO periods, the first from the operating point; as in benches/array.sp
T_LO = record.T_LO
SETTLE = 4 * T_LO
LEVEL = 4 * T_LO
LEVELS = 16
STOP = SETTLE + (LEVELS - 1) * LEVEL
WEIGHT = 16


def windows():
    # three whole LO periods, from 3/4 period after the data edge
    return [(SETTLE + (n - 1) * LEVEL + T_LO, SETTLE + n * LEVEL) for n in range(LEVELS)]


def demodulate(t, differential, lo, start, stop, points=3000):
    """Mean of the differential output times the LO's sign over [start, stop)."""
    wave = spectrum.uniform(t, differential, start, stop, points)
    sign = np.sign(spectrum.uniform(t, lo, start, stop, points))
    return float(np.mean(wave * sign))


def inl_lsb(levels, weight=WEIGHT):
    """Largest |INL| of thermometer levels, endpoint fit, in LSB (a step of the levels is weight LSB)."""
    levels = np.asarray(levels, dtype=float)
    steps = len(levels) - 1
    span = levels[-1] - levels[0]
    if steps < 1 or span == 0:
        raise ValueError("the levels have no span")
    lsb = abs(span) / (steps * weight)
    line = levels[0] + np.arange(len(levels)) * span / steps
    return float(np.max(np.abs(levels - line)) / lsb)


def main():
    plot = raw.plot(folder() / "array.raw", "transient")
    raw.require_stop(plot, STOP, "the array run")
    t = plot.scale
    differential = plot["v(outp)"] - plot["v(outn)"]
    lo = plot["v(lop)"] - plot["v(lon)"]
    levels = [demodulate(t, differential, lo, start, stop) for start, stop in windows()]
    if abs(levels[-1] - levels[0]) < 0.1:
        fail(f"the levels span only {abs(levels[-1] - levels[0]) * 1e3:.3g} mV: the array did not switch")
    figure("inl_lsb", inl_lsb(levels))
    figure("span_mv", abs(levels[-1] - levels[0]) * 1e3)


if __name__ == "__main__":
    run(main)
