"""celledge: unary cell 7 of the channel, toggled every sample (codes 112 and 143) with the LO
running: the lowest voltage of its quad source nodes A and B (va_min_v) and of the data pair's
source node C (vc_min_v) through every LO and data edge of the record, and the deepest dip of its
current source's drain current below its record mean (tail_dip_pct). Design review R1."""

import numpy as np

from .. import spectrum, stimulus
from . import figure, retimed, run, transient


def main():
    plot = transient("celledge", "celledge")
    retimed(plot)
    start, stop = stimulus.record_window("celledge")
    points = int((stop - start) / 1e-12)

    def window(vector):
        return spectrum.uniform(plot.scale, plot[vector], start, stop, points)

    node_a = np.minimum(window("v(xdut.xarr.xu7.a)"), window("v(xdut.xarr.xu7.b)"))
    node_c = window("v(xdut.xarr.xu7.c)")
    tail = window("i(@m.xdut.xarr.xu7.xm1.msky130_fd_pr__nfet_01v8[id])")
    figure("va_min_v", float(node_a.min()))
    figure("vc_min_v", float(node_c.min()))
    figure("tail_dip_pct", float((1 - tail.min() / tail.mean()) * 100) if tail.mean() > 0 else float("nan"))


if __name__ == "__main__":
    run(main)
