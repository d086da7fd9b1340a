import numpy as np

from .. import record, spectrum, stimulus
from . import fail, figure, record_spectrum, retimed, run, transient


def main():
    plot = transient("twotone", "twotone")
    retimed(plot, "twotone")
    start, stop = stimulus.record_window("twotone")
    samples = record.TWOTONE["record"]
    lo_bin = 4 * samples
    measured = record_spectrum(plot, "v(load)", start, stop, samples)
    found = spectrum.find_tones(measured, lo_bin, 2, samples // 2 - 1)
    if found != sorted(record.TWOTONE["bins"]):
        fail(f"the strongest tones are at bins {found}, not the header's {sorted(record.TWOTONE['bins'])}")
    worst, table = spectrum.imd3(measured, lo_bin, *found)
    figure("imd3_dbc", worst)
    for name, value in table.items():
        figure(f"imd3_{name}_dbc", value)
    # The ideal codes, as the decoder delivered them: period n's word reaches the cells after its CK
    # fall, and the LO edges reach them after the LO driver (the delays of the CLK placement).
    codes = stimulus.applied_codes("twotone")["codes_out"]
    t = start + np.arange(samples * record.POINTS_PER_SAMPLE) * (stop - start) / (samples * record.POINTS_PER_SAMPLE)
    edges = record.T_CLK0 + (np.arange(len(codes)) + 0.5) * record.TS + record.CLK_FALL_TO_CK_FALL + record.CK_FALL_TO_DATA
    ideal = spectrum.bins(spectrum.ideal_output(t, codes, edges, record.T_LO, record.LO_EDGE / 2 + record.LO_TO_CELLS))
    figure("imd3_ideal_dbc", spectrum.imd3(ideal, lo_bin, *found)[0])
    figure("imd3_circuit_dbc", spectrum.imd3_residue(measured, ideal, lo_bin, *found)[0])


if __name__ == "__main__":
    run(main)
