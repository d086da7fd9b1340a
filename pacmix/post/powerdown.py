import numpy as np

from .. import raw, record, spectrum, stimulus
from . import fail, figure, folder, retimed, run, vdd

PINS = ["valop", "valon", "vaclk", "vapd"] + [f"vad{bit}" for bit in range(stimulus.BITS)]


class PowerdownError(ValueError):
    """The record cannot show the power-down figures."""


def mean_current(t, current, start, stop):
    """Mean of a current over [start, stop) on a 1 ps grid: ngspice's steps crowd at the edges."""
    points = max(1000, int(round((stop - start) / 1e-12)))
    return float(np.mean(spectrum.uniform(t, current, start, stop, points)))


def mean_from_charge(t, charge, start, stop):
    """Mean current over [start, stop) from an integrated charge (the deck's 1 pF integrators)."""
    return float((np.interp(stop, t, charge) - np.interp(start, t, charge)) * 1e-12 / (stop - start))


def powerdown_current(supply_mean, pin_means):
    """(supply, inputs, total) in A drawn by the IP. ngspice's i(vdd) is negative while VDD supplies
    current; each pin's ammeter reads positive for current into the pin."""
    supply = -float(supply_mean)
    inputs = float(np.sum(pin_means))
    values = (supply, inputs, supply + inputs)
    if not all(np.isfinite(values)):
        raise PowerdownError("a power-down current is not a number")
    return values


def rising_edge(t, wave, level, after=0.0):
    """First time after `after` that `wave` rises through `level`."""
    t, wave = np.asarray(t, float), np.asarray(wave, float) - level
    found = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0) & (t[1:] > after))[0]
    if found.size == 0:
        raise PowerdownError("no rising edge through mid-rail")
    i = found[0]
    return float(t[i] - wave[i] * (t[i + 1] - t[i]) / (wave[i + 1] - wave[i]))


def park_time(t, pd, ck, supply):
    """Time from PD rising through mid-rail to CK rising through mid-rail; CK must be low at PD's edge."""
    since = rising_edge(t, pd, supply / 2)
    if np.interp(since, t, ck) >= supply / 2:
        raise PowerdownError("CK was already high when PD rose, so the record cannot show its parking")
    return rising_edge(t, ck, supply / 2, since) - since


def main():
    plots = [one for one in raw.read(folder() / "powerdown.raw") if one.name.lower().startswith("transient")]
    if len(plots) != 2:
        fail(f"powerdown.raw holds {len(plots)} transient plots, not the power-down run and the parking run")
    plot, parking = plots
    raw.require_stop(plot, stimulus.stop_time("powerdown"), "the powerdown run")
    raw.require_stop(parking, record.powerdown_pd_rise() + record.POWERDOWN["park_stop"], "the parking run")
    retimed(plot)
    stop = record.POWERDOWN["stop"]
    start = stop - record.POWERDOWN["periods"] * record.TS
    supply_mean = mean_from_charge(plot.scale, plot["v(qvdd)"], start, stop)
    pin_means = [mean_from_charge(plot.scale, plot["v(qpins)"], start, stop)]
    supply, inputs, total = powerdown_current(supply_mean, pin_means)
    figure("ivdd_ua", supply * 1e6)
    figure("iin_ua", inputs * 1e6)
    figure("ipd_ua", total * 1e6)
    figure("iref_ua", mean_current(plot.scale, plot["i(vairef)"], start, stop) * 1e6)
    figure("ck_park_ns", park_time(parking.scale, parking["v(pd)"], parking["v(ck)"], vdd()) * 1e9)


if __name__ == "__main__":
    run(main)
