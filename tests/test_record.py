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
