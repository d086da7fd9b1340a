import numpy as np

from .. import raw, record, spectrum, stimulus
from . import fail, figure, record_spectrum, retimed, run, simulated

HALF_DB = 20 * np.log10(2)


def hold_loss_db(tone_bin, samples):
    """The zero-order hold's loss at a tone of tone_bin in a record of `samples`, in dB (negative)."""
    return float(20 * np.log10(np.sinc(tone_bin / samples)))


def network_slope_db(response):
    """(lower, upper): the network's gain at LO - f and LO + f against the LO, in dB, from the
    complex .ac response at those three frequencies in rising order."""
    response = np.asarray(response)
    if response.shape != (3,) or not np.all(np.isfinite(response)) or response[1] == 0:
        raise ValueError("the network's response needs three finite points, LO - f, LO and LO + f")
    return float(spectrum.db(response[0] / response[1])), float(spectrum.db(response[2] / response[1]))


def ideal_departure_db(tone_bin=None, samples=None):
    """(lower, upper): each sideband of the ideal mixing-DAC's full-scale sine against the ideal
    code-255 carrier, less -6.02 dB and the hold's loss, with the data and LO edges where the CLK
    placement puts them at the cells."""
    tone_bin = tone_bin or record.SIDEBAND["bin"]
    samples = samples or record.SIDEBAND["record"]
    points = samples * record.POINTS_PER_SAMPLE
    t = np.arange(points) * record.TS / record.POINTS_PER_SAMPLE
    data_edge = np.mod(record.T_CLK0 + record.TS / 2 + record.CLK_FALL_TO_CK_FALL + record.CK_FALL_TO_DATA, record.TS)
    n = np.arange(-1, samples + 1)
    codes = np.round(record.FULL_SCALE / 2 * (1 + np.sin(2 * np.pi * tone_bin * n / samples)))
    edges = n * record.TS + data_edge
    lo_rise = record.LO_EDGE / 2 + record.LO_TO_CELLS
    sine = spectrum.bins(spectrum.ideal_output(t, codes, edges, record.T_LO, lo_rise))
    carrier = spectrum.bins(spectrum.ideal_output(t, np.full(codes.shape, record.FULL_SCALE), edges, record.T_LO, lo_rise))
    upper, lower = spectrum.sidebands(sine, 4 * samples, tone_bin)
    plain = -HALF_DB + hold_loss_db(tone_bin, samples)
    reference = carrier[4 * samples]
    return float(spectrum.db(lower / reference) - plain), float(spectrum.db(upper / reference) - plain)


def feedthrough_dbc(lo_mid_dbm, lo_full_dbm, hold_db, departure_db, slope_db):
    """LO bin at mid-scale against the weaker full-scale sideband, in dBc; departure_db and slope_db
    are (lower, upper) pairs."""
    sides = [departure + slope for departure, slope in zip(departure_db, slope_db)]
    weaker = lo_full_dbm - HALF_DB + hold_db + min(sides)
    return float(lo_mid_dbm - weaker)


def main():
    # the network's slope in a process of its own: the transient holds the decoder (U3)
    plot = simulated("feedthrough", "benches/feedthrough.sp")
    raw.require_stop(plot, stimulus.stop_time("feedthrough"), "the feedthrough run")
    tone = record.SIDEBAND["bin"] / record.SIDEBAND["record"] * record.FS
    network = simulated("network_ac", "benches/network_ac.sp",
                        {"ac_points": 3, "ac_start": record.F_LO - tone, "ac_stop": record.F_LO + tone}, "ac")
    retimed(plot, "feedthrough")
    samples = record.FEEDTHROUGH["record"]
    powers = []
    for start, stop in stimulus.feedthrough_windows():
        bins = record_spectrum(plot, "v(load)", start, stop, samples)
        powers.append(float(spectrum.dbm(bins[4 * samples])))
    mid, full = powers
    slope = network_slope_db(network["v(load)"])
    hold_db = hold_loss_db(record.SIDEBAND["bin"], record.SIDEBAND["record"])
    departure = ideal_departure_db()
    figure("lo_mid_dbm", mid)
    figure("lo_full_dbm", full)
    figure("lsb_full_dbm", full - HALF_DB + hold_db + departure[0] + slope[0])
    figure("usb_full_dbm", full - HALF_DB + hold_db + departure[1] + slope[1])
    figure("lo_ft_dbc", feedthrough_dbc(mid, full, hold_db, departure, slope))


if __name__ == "__main__":
    run(main)
