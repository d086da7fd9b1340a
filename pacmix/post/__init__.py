import os
import sys
from pathlib import Path

import numpy as np

from .. import raw, record, spectrum, stimulus


def folder():
    where = os.environ.get("SIGNOFF_DIR")
    if not where:
        fail("SIGNOFF_DIR is not set: a post script runs after its deck under signoff")
    return Path(where)


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        fail("SIGNOFF_VDD is not set")


def figure(name, value, unit=""):
    if not np.isfinite(value):
        fail(f"{name} is not a number")
    print(f"{name} = {value:.6g}" + (f"  $ {unit}" if unit else ""))


def fail(why):
    print(f"error: {why}", file=sys.stderr)
    print(f"error: {why}")
    sys.exit(1)


def transient(name, bench):
    """The deck's transient plot, run to its stop time, with its data edges inside CK high (R6)."""
    plot = raw.plot(folder() / f"{name}.raw", "transient")
    raw.require_stop(plot, stimulus.stop_time(bench), f"the {bench} run")
    return plot


def simulated(name, deck, params=None, kind="transient"):
    """The one plot of `kind` from a deck run in an ngspice process of its own, at the corner that signoff
    gives: a deck with the d_cosim decoder takes one analysis a process (U3)."""
    from .. import model

    try:
        plots = model.simulate(folder(), name, deck, params or {})
    except model.ModelError as error:
        fail(str(error))
    plots = [one for one in plots if one.name.lower().startswith(kind)]
    if len(plots) != 1:
        fail(f"{name}.raw holds {len(plots)} {kind} plots, not one")
    return plots[0]


def retimed(plot, bench=None):
    """R6 on the record's D edges, and with `bench` the decoder's codes against its RTL's."""
    data = [plot[f"v(d{bit})"] for bit in range(stimulus.BITS)]
    ckb = plot["v(xdut.ckb)"] if "v(xdut.ckb)" in plot.names else None
    stimulus.require_retiming(plot.scale, plot["v(ck)"], ckb, data, vdd())
    if bench:
        stimulus.require_codes(plot.scale, plot["v(ck)"], data, vdd(), stimulus.applied_codes(bench)["codes_out"])


def record_spectrum(plot, vector, start, stop, samples):
    wave = spectrum.uniform(plot.scale, plot[vector], start, stop, samples * record.POINTS_PER_SAMPLE)
    return spectrum.bins(wave)


def mean_over(plot, vector, start, stop):
    points = max(1000, int((stop - start) / 1e-12))
    return float(np.mean(spectrum.uniform(plot.scale, plot[vector], start, stop, points)))


def run(main):
    try:
        main()
    except (raw.RawError, spectrum.SpectrumError, stimulus.StimulusError, ValueError) as error:
        fail(str(error))
