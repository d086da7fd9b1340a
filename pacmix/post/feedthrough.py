"""feedthrough: LO feedthrough at mid-scale against the full-scale sideband, with the LO running:
lo_ft_dbc = P(LO bin, code 128) - (P(LO bin, code 255) - 6.02 dB - the hold's loss at bin 3 of 32),
each over 16 LO periods after 13.3 ns of settling at the balun load."""

import numpy as np

from .. import record, spectrum, stimulus
from . import figure, record_spectrum, retimed, run, transient


def main():
    plot = transient("feedthrough", "feedthrough")
    retimed(plot)
    samples = record.FEEDTHROUGH["record"]
    powers = []
    for start, stop in stimulus.feedthrough_windows():
        bins = record_spectrum(plot, "v(load)", start, stop, samples)
        powers.append(float(spectrum.dbm(bins[4 * samples])))
    mid, full = powers
    hold_db = 20 * np.log10(np.sinc(record.SIDEBAND["bin"] / record.SIDEBAND["record"]))
    figure("lo_mid_dbm", mid)
    figure("lo_full_dbm", full)
    figure("lo_ft_dbc", mid - (full - 20 * np.log10(2) + hold_db))


if __name__ == "__main__":
    run(main)
