"""wakeup: time from PD fall to the LO-demodulated differential output at code 255 staying within 1%
of a reference run with PD low throughout (design review R7). Both runs are plots of one raw file;
each LO period's output is demodulated at the LO (amplitude of the 900 MHz component)."""

import numpy as np

from .. import raw, record, spectrum
from . import fail, figure, folder, run


def envelope(plot, stop):
    periods = int(round(stop / record.T_LO))
    points = 64
    t = np.arange(periods * points) * record.T_LO / points
    wave = spectrum.uniform(plot.scale, plot["v(outp)"] - plot["v(outn)"], 0.0, periods * record.T_LO, periods * points)
    rotor = np.exp(-2j * np.pi * record.F_LO * t)
    return np.abs(2 * np.mean((wave * rotor).reshape(periods, points), axis=1)), np.arange(periods) * record.T_LO


def settle_time(woken, reference, starts, since, tolerance):
    """Time from `since` to the end of the last LO period outside tolerance of the reference's mean."""
    scale = float(np.mean(reference[starts >= since]))
    off = np.abs(woken - reference) > tolerance * scale
    off &= starts + record.T_LO > since
    if off[-1]:
        raise ValueError("the output was still outside the tolerance at the end of the run")
    if not off.any():
        return 0.0
    last = np.nonzero(off)[0][-1]
    return starts[last] + record.T_LO - since


def main():
    stop = record.WAKEUP["stop"]
    plots = [one for one in raw.read(folder() / "wakeup.raw") if one.name.lower().startswith("transient")]
    if len(plots) != 2:
        fail(f"wakeup.raw holds {len(plots)} transient plots, not the wake-up run and its reference")
    for one in plots:
        raw.require_stop(one, stop, "the wakeup run")
    woken, starts = envelope(plots[0], stop)
    reference, _ = envelope(plots[1], stop)
    try:
        wake = settle_time(woken, reference, starts, record.WAKEUP["pd_fall"], record.WAKEUP["tolerance"])
    except ValueError as error:
        fail(str(error))
    figure("wake_ns", wake * 1e9)
    figure("carrier_v", float(np.mean(reference[starts >= record.WAKEUP["pd_fall"]])))


if __name__ == "__main__":
    run(main)
