import numpy as np

from .. import raw, record, spectrum, stimulus
from . import fail, figure, retimed, run, simulated, vdd

POINTS_PER_LO = 64
# Nominal carrier at the pins at code 255, tt (wakeup run of the channel): the reference must reach
# FULL_FRACTION of it, which the corners' load and current spreads (about +-20%) keep.
NOMINAL_CARRIER_V = 0.384
FULL_FRACTION = 0.7


class WakeupError(ValueError):
    """The record cannot show a wake-up time."""


def envelope(t, wave, stop, start=0.0):
    """Amplitude of the LO component of `wave` over each whole LO period from start to stop."""
    periods = int(np.floor((stop - start) / record.T_LO + 1e-6))
    if periods < 1:
        raise WakeupError("the run is shorter than one LO period")
    grid = start + np.arange(periods * POINTS_PER_LO) * record.T_LO / POINTS_PER_LO
    samples = spectrum.uniform(t, wave, start, start + periods * record.T_LO, periods * POINTS_PER_LO)
    rotor = np.exp(-2j * np.pi * record.F_LO * grid)
    amplitude = np.abs(2 * np.mean((samples * rotor).reshape(periods, POINTS_PER_LO), axis=1))
    return amplitude, start + np.arange(periods) * record.T_LO


def reference_level(amplitude, starts, settle, tolerance, nominal=NOMINAL_CARRIER_V, full=FULL_FRACTION):
    """The reference's level (its mean envelope after `settle`), refused unless it is steady within
    half the tolerance and at least `full` of the nominal carrier."""
    steady = amplitude[starts >= settle]
    if steady.size < 4:
        raise WakeupError("the reference run has fewer than 4 LO periods after it settles")
    level = float(np.mean(steady))
    if level < full * nominal:
        raise WakeupError(f"the reference carrier is {level:.4g} V, not at full amplitude "
                          f"(at least {full * nominal:.4g} V): PD or the code did not hold in the reference run")
    spread = float(np.max(np.abs(steady - level)) / level)
    if spread > tolerance / 2:
        raise WakeupError(f"the reference moves by {spread * 100:.2f}% of its level, so it is not settled")
    return level


def wake_time(woken, starts, level, since, tolerance, off_fraction):
    """Time from `since` to the end of the last LO period outside tolerance of `level`; refused
    unless every whole period before `since` was off (below off_fraction of the level)."""
    before = woken[starts + record.T_LO <= since]
    if before.size == 0:
        raise WakeupError("the run holds no LO period before the release")
    if float(before.max()) > off_fraction * level:
        raise WakeupError(f"the output was on before release ({before.max():.4g} V against a level of {level:.4g} V): "
                          "power-down did nothing")
    outside = np.abs(woken - level) > tolerance * level
    outside &= starts + record.T_LO > since
    if outside[-1]:
        raise WakeupError("the output was still outside the tolerance at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(starts[last] + record.T_LO - since)


def require_held_word(data, vdd, code):
    """The reference holds D at `code`'s word at every point (no decoder in that run, U3)."""
    words = np.unique((np.asarray(data, float) > vdd / 2).astype(int).T, axis=0)
    found = sorted({stimulus.code_of(word) for word in words})
    if found != [code]:
        raise WakeupError(f"the reference's D carries code {', '.join(map(str, found))}, not code {code}'s word throughout")


def falling_edge(t, wave, level):
    """First time `wave` falls through `level`."""
    wave = np.asarray(wave, float) - level
    below = np.nonzero((wave[:-1] >= 0) & (wave[1:] < 0))[0]
    if below.size == 0:
        raise WakeupError("PD never falls")
    i = below[0]
    return float(t[i] - wave[i] * (t[i + 1] - t[i]) / (wave[i + 1] - wave[i]))


def main():
    # two processes: the wake-up run holds the decoder, and one d_cosim analysis runs a process (U3)
    report(simulated("wakeup", "benches/wakeup.sp"), simulated("wakeup_reference", "benches/wakeup_reference.sp"))


def report(woken_plot, reference_plot):
    raw.require_stop(woken_plot, record.WAKEUP["stop"], "the wakeup run")
    raw.require_stop(reference_plot, record.WAKEUP["reference_stop"], "the reference run")
    tolerance = record.WAKEUP["tolerance"]
    retimed(woken_plot)
    try:
        require_held_word([reference_plot[f"v(d{bit})"] for bit in range(stimulus.BITS)], vdd(), record.WAKEUP["code"])
        since = falling_edge(woken_plot.scale, woken_plot["v(pd)"], vdd() / 2)
        woken, starts = envelope(woken_plot.scale, woken_plot["v(outp)"] - woken_plot["v(outn)"], record.WAKEUP["stop"])
        reference, reference_starts = envelope(reference_plot.scale, reference_plot["v(outp)"] - reference_plot["v(outn)"],
                                               record.WAKEUP["reference_stop"])
        level = reference_level(reference, reference_starts, record.WAKEUP["reference_settle"], tolerance)
        wake = wake_time(woken, starts, level, since, tolerance, record.WAKEUP["off_fraction"])
    except WakeupError as error:
        fail(str(error))
    figure("wake_ns", wake * 1e9)
    figure("carrier_v", level)
    figure("carrier_off_v", float(woken[starts + record.T_LO <= since].max()))


if __name__ == "__main__":
    run(main)
