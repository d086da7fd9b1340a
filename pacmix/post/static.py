import numpy as np

from .. import record, stimulus
from . import fail, figure, run, transient, vdd


def linearity(levels):
    """(INL, DNL) arrays in LSB of a monotonic-or-not transfer over codes 0..N-1, endpoint fit."""
    levels = np.asarray(levels, float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise ValueError("the transfer is flat")
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def hold_levels(t, wave, first, hold, count, lead):
    """The wave at the end of each of `count` holds of a staircase whose first edge is at `first`:
    `lead` before each next edge (for the last hold, where one more would be), interpolated linearly."""
    t, wave = np.asarray(t, float), np.asarray(wave, float)
    ends = first + np.arange(count) * hold - lead
    if ends[0] < t[0] or ends[-1] > t[-1]:
        raise ValueError(f"the run from {t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns does not hold every hold's end "
                         f"({ends[0] * 1e9:.4g} to {ends[-1] * 1e9:.4g} ns)")
    return np.interp(ends, t, wave)


def require_settled(levels, earlier, tolerance_lsb):
    """Refuse levels that still moved by more than tolerance_lsb of the transfer's LSB since `earlier`."""
    levels, earlier = np.asarray(levels, float), np.asarray(earlier, float)
    lsb = abs(levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise ValueError("the transfer is flat")
    moved = np.nan_to_num(np.abs(levels - earlier) / lsb, nan=np.inf)
    worst = int(np.argmax(moved))
    if moved[worst] > tolerance_lsb:
        raise ValueError(f"code {worst} had not settled: it moved {moved[worst]:.3g} LSB over the end of its hold "
                         f"(at most {tolerance_lsb} LSB)")


def decoder_words():
    """D0..D18 for codes 0 to 255: T_i = CODE[7:4] > i, B_j = CODE[j]."""
    codes = np.arange(stimulus.FULL_RANGE)
    return np.array([(codes >> 4) > i for i in range(15)] + [(codes >> j) & 1 for j in range(4)], dtype=int).T


def main():
    plot = transient("static", "static")
    first, hold, lead = record.STATIC["first"], record.STATIC["hold"], record.STATIC["ramp"] / 2
    timing = (first, hold, stimulus.FULL_RANGE, lead)
    output = plot["v(outp)"] - plot["v(outn)"]
    levels = hold_levels(plot.scale, output, *timing)
    earlier = hold_levels(plot.scale, output, first - record.STATIC["check"], hold, stimulus.FULL_RANGE, lead)
    require_settled(levels, earlier, record.STATIC["settled_lsb"])
    pins = np.array([hold_levels(plot.scale, plot[f"v(d{bit})"], *timing) > vdd() / 2
                     for bit in range(stimulus.BITS)], dtype=int).T
    wrong = np.nonzero(np.any(pins != decoder_words(), axis=1))[0]
    if wrong.size:
        fail(f"the D pins carry code {stimulus.code_of(pins[wrong[0]])} at the end of code {wrong[0]}'s hold")
    inl, dnl = linearity(levels)
    figure("inl_lsb", float(np.max(np.abs(inl))))
    figure("dnl_lsb", float(np.max(np.abs(dnl))))
    figure("fs_v", float(abs(levels[-1] - levels[0])))
    unary = np.diff(levels[0:241:16])   # the 15 unary steps: codes 16 m to 16 (m + 1)
    figure("sigma_unit_pct", float(np.std(unary, ddof=1) / abs(np.mean(unary)) * 100))


if __name__ == "__main__":
    run(main)
