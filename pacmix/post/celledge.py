import numpy as np

from .. import spectrum, stimulus
from . import fail, figure, retimed, run, transient

# unary cell 7 in the extracted (flat) array, and the deck's copies of one finger of M1 and of M2
CELL = "xdut.xarr.xu7_"
SOURCE = "@m.xprobe1.msky130_fd_pr__nfet_01v8"
CASCODE = "@m.xprobe2.msky130_fd_pr__nfet_01v8"


def lowest(*nodes):
    return float(np.min(np.minimum.reduce([np.asarray(node, float) for node in nodes])))


def dip_pct(current):
    current = np.asarray(current, float)
    mean = current.mean()
    if not mean > 0:
        raise ValueError("the source current is not positive")
    return float((1 - current.min() / mean) * 100)


def margin(vds, vdsat):
    return float(np.min(np.asarray(vds, float) - np.asarray(vdsat, float)))


def ripple_mv(voltage):
    voltage = np.asarray(voltage, float)
    return float((voltage.max() - voltage.min()) * 1e3)


def crossings(t, difference):
    """Times where a differential signal changes sign, linearly interpolated."""
    t, difference = np.asarray(t, float), np.asarray(difference, float)
    index = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    index = index[difference[index] != difference[index + 1]]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_gap_ps(t, data, lo, start, stop):
    """Least time from a data crossing inside [start, stop) to the nearest LO crossing, in ps."""
    edges = crossings(t, data)
    edges = edges[(edges >= start) & (edges < stop)]
    lo_edges = crossings(t, lo)
    if len(edges) == 0 or len(lo_edges) < 2:
        raise ValueError("the record holds no data edge or too few LO edges")
    return float(np.min(np.abs(edges[:, None] - lo_edges[None, :])) * 1e12)


def main():
    plot = transient("celledge", "celledge")
    retimed(plot, "celledge")
    start, stop = stimulus.record_window("celledge")
    points = int((stop - start) / 1e-12)

    def window(vector):
        return spectrum.uniform(plot.scale, plot[vector], start, stop, points)

    try:
        figure("va_min_v", lowest(window(f"v({CELL}a)"), window(f"v({CELL}b)")))
        figure("vc_min_v", lowest(window(f"v({CELL}c)")))
        figure("tail_dip_pct", dip_pct(window(f"i({SOURCE}[id])")))
        figure("m1_margin_v", margin(window(f"v({SOURCE}[vds])"), window(f"v({SOURCE}[vdsat])")))
        figure("m2_margin_v", margin(window(f"v({CASCODE}[vds])"), window(f"v({CASCODE}[vdsat])")))
        figure("vbc_ripple_mv", ripple_mv(window("v(xdut.vbc)")))
        figure("edge_gap_ps", edge_gap_ps(plot.scale, plot["v(xdut.q7)"] - plot["v(xdut.qb7)"],
                                          plot["v(xdut.lop)"] - plot["v(xdut.lon)"], start, stop))
    except ValueError as error:
        fail(str(error))


if __name__ == "__main__":
    run(main)
