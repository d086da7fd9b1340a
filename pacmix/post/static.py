import numpy as np

from .. import raw
from . import fail, figure, folder, run


def linearity(levels):
    """(INL, DNL) arrays in LSB of a monotonic-or-not transfer over codes 0..N-1, endpoint fit."""
    levels = np.asarray(levels, float)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb == 0:
        raise ValueError("the transfer is flat")
    inl = (levels - levels[0]) / lsb - np.arange(len(levels))
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def main():
    plot = raw.plot(folder() / "static.raw", "dc")
    codes = plot.scale
    if len(codes) != 256 or not np.allclose(codes, np.arange(256)):
        fail(f"the sweep holds {len(codes)} points, not codes 0 to 255")
    levels = plot["v(outp)"] - plot["v(outn)"]
    try:
        inl, dnl = linearity(levels)
    except ValueError as error:
        fail(str(error))
    figure("inl_lsb", float(np.max(np.abs(inl))))
    figure("dnl_lsb", float(np.max(np.abs(dnl))))
    figure("fs_v", float(abs(levels[-1] - levels[0])))
    unary = np.diff(levels[0:241:16])   # the 15 unary steps: codes 16 m to 16 (m + 1)
    figure("sigma_unit_pct", float(np.std(unary, ddof=1) / abs(np.mean(unary)) * 100))


if __name__ == "__main__":
    run(main)
