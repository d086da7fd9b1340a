import numpy as np


class SpectrumError(Exception):
    """The record does not hold what the measurement needs."""


def uniform(t, v, start, stop, points):
    """v(t) at `points` evenly spaced times in [start, stop): ngspice's steps are not uniform."""
    t, v = np.asarray(t, float), np.asarray(v)
    if t[0] > start or t[-1] < stop * (1 - 1e-9):
        raise SpectrumError(f"the record {start * 1e9:.4g} to {stop * 1e9:.4g} ns is not inside the run "
                            f"({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns)")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, t, v)


def bins(samples):
    """Complex peak amplitude of every bin from DC to Nyquist of a coherent record."""
    samples = np.asarray(samples, float)
    spectrum = np.fft.rfft(samples) / len(samples)
    spectrum[1:] *= 2
    if len(samples) % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def dbm(amplitude, ohms=100.0):
    """Power of a sine of this peak voltage into `ohms`, in dBm."""
    power = np.abs(amplitude) ** 2 / (2 * ohms)
    return 10 * np.log10(np.maximum(power, 1e-300) / 1e-3)


def db(ratio):
    return 20 * np.log10(np.maximum(np.abs(ratio), 1e-300))


def sidebands(spectrum, lo_bin, tone_bin):
    """(upper, lower) complex amplitudes of a baseband tone at tone_bin mixed up to lo_bin."""
    if not 0 < tone_bin < lo_bin or lo_bin + tone_bin >= len(spectrum):
        raise SpectrumError(f"tone bin {tone_bin} and LO bin {lo_bin} do not fit a spectrum of {len(spectrum)} bins")
    return spectrum[lo_bin + tone_bin], spectrum[lo_bin - tone_bin]


def find_tones(spectrum, lo_bin, count, span):
    """The `count` strongest baseband tones, as bins 1..span above the LO, in rising bin order.

    Found on the upper side and confirmed on the lower one: a tone must stand in both sidebands.
    """
    upper = np.abs(spectrum[lo_bin + 1:lo_bin + span + 1])
    lower = np.abs(spectrum[lo_bin - span:lo_bin][::-1])
    both = np.minimum(upper, lower)
    order = np.argsort(both)[::-1][:count]
    found = sorted(int(index) + 1 for index in order)
    if len(found) < count or both[np.array(found) - 1].min() <= 0:
        raise SpectrumError("fewer tones than asked for")
    return found


def intermod_bins(f1, f2):
    """The third-order products 2 f1 - f2 and 2 f2 - f1 of two tones, whichever order they come in."""
    low, high = sorted((int(f1), int(f2)))
    if low == high:
        raise SpectrumError("the two tones share a bin")
    return 2 * low - high, 2 * high - low


def imd3(spectrum, lo_bin, f1, f2):
    """Worst third-order product on either side of the LO, in dB against the mean wanted tone of that side.

    Returns (worst_dbc, {name: dbc}) with names usb_low, usb_high, lsb_low, lsb_high.
    """
    low, high = sorted((int(f1), int(f2)))
    products = intermod_bins(low, high)
    if products[0] < 1:
        raise SpectrumError(f"2 f1 - f2 = {products[0]} falls at or below DC")
    table = {}
    for side, sign in (("usb", 1), ("lsb", -1)):
        wanted = (abs(spectrum[lo_bin + sign * low]) + abs(spectrum[lo_bin + sign * high])) / 2
        for label, product in zip(("low", "high"), products):
            table[f"{side}_{label}"] = float(db(spectrum[lo_bin + sign * product] / wanted))
    return max(table.values()), table


def imd3_residue(measured, ideal, lo_bin, f1, f2):
    """IMD3 of the circuit alone: measured complex bins less the ideal codes' bins, scaled to the same wanted tones.

    On each side the ideal spectrum is scaled by the mean complex gain of the two wanted tones, so
    delay and loss drop out; what remains in the product bins is what the circuit added.
    """
    low, high = sorted((int(f1), int(f2)))
    products = intermod_bins(low, high)
    table = {}
    for side, sign in (("usb", 1), ("lsb", -1)):
        tones = [lo_bin + sign * low, lo_bin + sign * high]
        gain = np.mean([measured[k] / ideal[k] for k in tones])
        wanted = np.mean([abs(measured[k]) for k in tones])
        for label, product in zip(("low", "high"), products):
            k = lo_bin + sign * product
            table[f"{side}_{label}"] = float(db((measured[k] - gain * ideal[k]) / wanted))
    return max(table.values()), table


def square_lo(t, period, first_rise):
    """+1 / -1 square wave of the LO, LOP high from each rise for half a period."""
    phase = np.mod((np.asarray(t) - first_rise) / period, 1.0)
    return np.where(phase < 0.5, 1.0, -1.0)


def ideal_output(t, codes, data_times, lo_period, lo_first_rise, full_scale=255):
    """The ideal mixing-DAC output, in LSB of differential current: (2 c - full scale) held, times the square LO.

    codes[n] holds from data_times[n] to data_times[n + 1].
    """
    index = np.searchsorted(np.asarray(data_times), np.asarray(t), side="right") - 1
    if np.any(index < 0):
        raise SpectrumError("the record starts before the first data edge")
    held = 2 * np.asarray(codes, float)[index] - full_scale
    return held * square_lo(t, lo_period, lo_first_rise)
