"""feedthrough: LO feedthrough at mid-scale against the weaker full-scale sideband, with the LO
running (design review D12). Each code holds 16 LO periods after 13.3 ns of settling at the balun
load; the full-scale sideband is inferred from the code-255 carrier: a full-scale sine puts half
its amplitude in each sideband (6.02 dB), less the hold's sinc at the sideband bench's tone, and
the network passes LO - f and LO + f with the slope that the deck's .ac measures."""

import numpy as np

from .. import raw, record, spectrum, stimulus
from . import fail, figure, folder, record_spectrum, retimed, run, transient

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


def feedthrough_dbc(lo_mid_dbm, lo_full_dbm, hold_db, slope_db):
    """LO bin at mid-scale against the weaker full-scale sideband, in dBc."""
    weaker = lo_full_dbm - HALF_DB + hold_db + min(slope_db)
    return float(lo_mid_dbm - weaker)


def main():
    plot = transient("feedthrough", "feedthrough")
    retimed(plot)
    samples = record.FEEDTHROUGH["record"]
    powers = []
    for start, stop in stimulus.feedthrough_windows():
        bins = record_spectrum(plot, "v(load)", start, stop, samples)
        powers.append(float(spectrum.dbm(bins[4 * samples])))
    mid, full = powers
    plots = [one for one in raw.read(folder() / "feedthrough.raw") if one.name.lower().startswith("ac")]
    if len(plots) != 1:
        fail(f"feedthrough.raw holds {len(plots)} AC plots, not the network's slope")
    slope = network_slope_db(plots[0]["v(load)"])
    hold_db = hold_loss_db(record.SIDEBAND["bin"], record.SIDEBAND["record"])
    figure("lo_mid_dbm", mid)
    figure("lo_full_dbm", full)
    figure("slope_lsb_db", slope[0])
    figure("slope_usb_db", slope[1])
    figure("lo_ft_dbc", feedthrough_dbc(mid, full, hold_db, slope))


if __name__ == "__main__":
    run(main)
