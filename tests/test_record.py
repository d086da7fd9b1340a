import numpy as np
import pytest

from pacmix import record


def test_header_two_tone_ideal_codes_imd3_at_most_minus_56_dbc():
    codes = record.twotone_codes()
    worst, table = record.ideal_imd3(codes, record.TWOTONE["record"], record.TWOTONE["bins"], record.TWOTONE["settle"])
    print(f"ideal-code IMD3 of bins {record.TWOTONE['bins']}, phases {record.TWOTONE['phases']}: {worst:.1f} dBc")
    assert worst <= -56


def test_full_scale_sine_uses_the_whole_range():
    codes = record.sideband_codes()
    assert codes.min() == 0 and codes.max() == record.FULL_SCALE


def test_records_are_coherent_with_the_lo():
    # The LO is 4 Fs, so each record of N samples holds exactly 4 N LO periods.
    assert abs(record.TS / record.T_LO - 4) < 1e-12


def test_clk_after_lo_reads_the_pin_phase():
    # square-ish LO pins with 20 ps ramps, edges at 100 ps + k T_LO/2; CLK rises 261 ps after one
    t = np.arange(0, 60e-9, 1e-12)
    half = record.T_LO / 2
    phase_lo = np.mod(t - 100e-12, record.T_LO)
    lo_p = np.where(phase_lo < half, 1.8, 0.0)
    lo_n = 1.8 - lo_p
    clk_phase = np.mod(t - (100e-12 + 3 * half + 261e-12), record.TS)
    clk = np.where(clk_phase < record.TS / 2, 1.8, 0.0)
    got = record.clk_after_lo(t, lo_p, lo_n, clk, 1.8)
    assert got == pytest.approx(261e-12, abs=2e-12)
    with pytest.raises(ValueError):
        record.clk_after_lo(t, lo_p, lo_n, np.zeros(t.shape), 1.8)
