from .. import record, spectrum, stimulus
from . import figure, mean_over, record_spectrum, retimed, run, transient, vdd


def main():
    plot = transient("sideband", "sideband")
    retimed(plot, "sideband")
    start, stop = stimulus.record_window("sideband")
    samples = record.SIDEBAND["record"]
    bins = record_spectrum(plot, "v(load)", start, stop, samples)
    upper, lower = spectrum.sidebands(bins, 4 * samples, record.SIDEBAND["bin"])
    figure("sideband_dbm", spectrum.dbm(upper), "upper")
    figure("sideband_dbm", spectrum.dbm(lower), "lower")
    figure("usb_dbm", spectrum.dbm(upper))
    figure("lsb_dbm", spectrum.dbm(lower))
    figure("lo_dbm", spectrum.dbm(bins[4 * samples]))
    figure("active_mw", -mean_over(plot, "i(vdd)", start, stop) * vdd() * 1e3)


if __name__ == "__main__":
    run(main)
