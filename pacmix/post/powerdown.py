import os
import re
from pathlib import Path

import numpy as np

from .. import decoder_spice, model, raw, record, spectrum, stimulus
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


def window_means(t, charge, stop, period, count=2):
    """Mean currents from an integrated charge over `count` successive windows of `period` that end at
    `stop`, the earliest first."""
    ends = stop - period * np.arange(count, -1, -1)
    if ends[0] < t[0] or stop > t[-1]:
        raise PowerdownError(f"the run from {t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns does not hold the windows "
                             f"from {ends[0] * 1e9:.4g} to {stop * 1e9:.4g} ns")
    return [mean_from_charge(t, charge, start, end) for start, end in zip(ends[:-1], ends[1:])]


def settled(means, what, relative=0.1, absolute=0.1e-6):
    """The last of two successive window means, once they agree within `relative` of the last or within
    `absolute`; a current still moving is refused."""
    earlier, last = means
    if not np.isfinite(earlier) or not np.isfinite(last):
        raise PowerdownError(f"{what} is not a number")
    if abs(last - earlier) > max(absolute, relative * abs(last)):
        raise PowerdownError(f"{what} has not settled: {earlier * 1e6:.4g} uA, then {last * 1e6:.4g} uA over the next "
                             f"window (at most {relative:.0%} or {absolute * 1e6:.2g} uA apart)")
    return last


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


def leakage(plot, what):
    """(supply, inputs, total) over the run's last window of POWERDOWN["periods"] CLK periods, once the
    total agrees with the window before."""
    stop = record.POWERDOWN["stop"]
    period = record.POWERDOWN["periods"] * record.TS
    supply = window_means(plot.scale, plot["v(qvdd)"], stop, period)
    inputs = window_means(plot.scale, plot["v(qpins)"], stop, period)
    totals = [powerdown_current(s, [i])[2] for s, i in zip(supply, inputs)]
    settled(totals, what)
    return powerdown_current(supply[-1], [inputs[-1]]), totals[0]


def reference_current(plot, what="the current into IREF in power-down"):
    """(last, earlier): the mean current into IREF (the user's reference, which pd_current leaves out)
    over the run's last two windows of POWERDOWN["periods"] CLK periods, once they agree; the ammeter
    reads positive for current into the pin."""
    stop = record.POWERDOWN["stop"]
    period = record.POWERDOWN["periods"] * record.TS
    if stop - 2 * period < plot.scale[0] or stop > plot.scale[-1]:
        raise PowerdownError(f"the run does not hold the two windows before {stop * 1e9:.4g} ns for {what}")
    means = [mean_current(plot.scale, plot["i(vairef)"], stop - (k + 1) * period, stop - k * period) for k in (1, 0)]
    return settled(means, what), means[0]


def decoder_part(plot, what="the decoder's power-down current"):
    """(supply, inputs, total) of the decoder's own analysis over its last window of POWERDOWN["periods"]
    CLK periods, once the total agrees with the window before; its supply ammeter reads positive."""
    stop = record.POWERDOWN["decoder_stop"]
    period = record.POWERDOWN["periods"] * record.TS
    supply = window_means(plot.scale, plot["v(qdec)"], stop, period)
    inputs = window_means(plot.scale, plot["v(qdecpins)"], stop, period)
    totals = [powerdown_current(-s, [i])[2] for s, i in zip(supply, inputs)]
    settled(totals, what)
    return powerdown_current(-supply[-1], [inputs[-1]]), totals[0]


def kit_cells(folder, spice, netlist):
    """The kit's cells that the decoder's netlist uses and signoff's netlist does not define, from the
    kit's SPICE, into the run's folder."""
    used = set(decoder_spice.CELL.findall(Path(spice).read_text()))
    kit = decoder_spice.kit_spice().read_text()
    have = set(model.defined_cells(netlist))
    blocks = re.findall(r"(?ims)^\.subckt\s+(\S+)\s.*?^\.ends\b[^\n]*\n?", kit)
    bodies = re.findall(r"(?ims)^\.subckt\s+\S+\s.*?^\.ends\b[^\n]*\n?", kit)
    wanted = [body for name, body in zip(blocks, bodies) if name in used and name not in have]
    missing = used - set(blocks)
    if missing:
        fail(f"the kit's SPICE lacks {', '.join(sorted(missing))}")
    path = folder / "decoder_cells.spice"
    path.write_text("".join(wanted))
    return path


def simulate():
    """The channel's three analyses in one ngspice run, then the decoder's transistors in a run of their
    own (U1): with them in the channel's circuit, every reset would parse their models again and the
    LO would step them."""
    here = folder()
    try:
        model.simulate(here, "powerdown", "benches/powerdown.sp", {})
        cells = kit_cells(here, model.ROOT / "build/decoder/pacmix_decoder.spice", model.environ("SIGNOFF_NETLIST"))
        model.simulate(here, "powerdown_decoder", "benches/powerdown_decoder.sp", {}, extra=[f".include {cells.name}"])
    except model.ModelError as error:
        fail(str(error))


def main():
    if os.environ.get("SIGNOFF_HEADER"):
        simulate()
    decoder_plots = [one for one in raw.read(folder() / "powerdown_decoder.raw") if one.name.lower().startswith("transient")]
    if len(decoder_plots) != 1:
        fail(f"powerdown_decoder.raw holds {len(decoder_plots)} transient plots, not the decoder's one")
    decoder = decoder_plots[0]
    raw.require_stop(decoder, record.POWERDOWN["decoder_stop"], "the decoder's run")
    (_, _, decoder_total), decoder_earlier = decoder_part(decoder)
    plots = [one for one in raw.read(folder() / "powerdown.raw") if one.name.lower().startswith("transient")]
    if len(plots) != 3:
        fail(f"powerdown.raw holds {len(plots)} transient plots, not the power-down, parking and stopped-clock runs")
    plot, parking, stopped = plots
    raw.require_stop(plot, stimulus.stop_time("powerdown"), "the powerdown run")
    raw.require_stop(parking, record.powerdown_pd_rise() + record.POWERDOWN["park_stop"], "the parking run")
    raw.require_stop(stopped, stimulus.stop_time("powerdown"), "the stopped-clock run")
    retimed(plot)
    (supply, inputs, total), earlier = leakage(plot, "the power-down current")
    figure("ivdd_ua", supply * 1e6)
    figure("iin_ua", inputs * 1e6)
    figure("ipd_channel_ua", total * 1e6)
    figure("ipd_decoder_ua", decoder_total * 1e6)
    figure("ipd_ua", (total + decoder_total) * 1e6)
    figure("ipd_window_before_ua", earlier * 1e6)
    figure("ipd_decoder_window_before_ua", decoder_earlier * 1e6)
    iref, iref_earlier = reference_current(plot)
    figure("iref_ua", iref * 1e6)
    figure("iref_window_before_ua", iref_earlier * 1e6)
    (supply, inputs, total), earlier = leakage(stopped, "the power-down current with LO and CLK stopped")
    figure("ipd_static_ua", total * 1e6)
    figure("ipd_static_window_before_ua", earlier * 1e6)
    figure("ck_park_ns", park_time(parking.scale, parking["v(pd)"], parking["v(ck)"], vdd()) * 1e9)


if __name__ == "__main__":
    run(main)
