import numpy as np
import pytest

from pacmix import record, spectrum

N = 64                      # samples of a record
P = record.POINTS_PER_SAMPLE
LO = 4 * N                  # LO bin


def tone(bin_, amplitude, phase=0.0):
    k = np.arange(N * P)
    return amplitude * np.cos(2 * np.pi * bin_ * k / (N * P) + phase)


def test_two_tone_with_known_spurs_recovered_within_0p2_db():
    wanted, f1, f2 = 0.2, 11, 12
    spurs = {"usb_low": -47.0, "usb_high": -52.5, "lsb_low": -58.0, "lsb_high": -49.3}
    wave = tone(LO + f1, wanted, 0.3) + tone(LO + f2, wanted, 1.1) + tone(LO - f1, wanted, 2.0) + tone(LO - f2, wanted, 0.7)
    places = {"usb_low": LO + 10, "usb_high": LO + 13, "lsb_low": LO - 10, "lsb_high": LO - 13}
    for name, dbc in spurs.items():
        wave = wave + tone(places[name], wanted * 10 ** (dbc / 20), 0.9)
    worst, table = spectrum.imd3(spectrum.bins(wave), LO, f1, f2)
    for name, dbc in spurs.items():
        assert abs(table[name] - dbc) < 0.2, (name, table[name], dbc)
    assert abs(worst - max(spurs.values())) < 0.2


def test_upper_and_lower_sidebands_told_apart():
    wave = tone(LO + 3, 0.3) + tone(LO - 3, 0.03)
    upper, lower = spectrum.sidebands(spectrum.bins(wave), LO, 3)
    assert abs(spectrum.db(upper / 0.3)) < 0.01
    assert abs(spectrum.db(lower / 0.03)) < 0.01
    assert spectrum.dbm(upper) - spectrum.dbm(lower) == pytest.approx(20.0, abs=0.01)


def test_tones_found_in_either_order():
    wave = tone(LO + 12, 0.2) + tone(LO - 12, 0.2) + tone(LO + 11, 0.1) + tone(LO - 11, 0.1)
    bins = spectrum.bins(wave)
    assert spectrum.find_tones(bins, LO, 2, N // 2 - 1) == [11, 12]
    forward = spectrum.imd3(bins, LO, 11, 12)[0]
    backward = spectrum.imd3(bins, LO, 12, 11)[0]
    assert forward == backward
    assert spectrum.intermod_bins(12, 11) == spectrum.intermod_bins(11, 12) == (10, 13)


def test_power_of_a_known_sine():
    # 0.316 V peak into 100 ohm is 0.5 mW, -3.0 dBm.
    assert spectrum.dbm(0.31623) == pytest.approx(-3.0103, abs=0.001)


def test_record_outside_the_run_is_refused():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.uniform(t, np.sin(t), 5e-9, 12e-9, 100)


def test_circuit_residue_removes_the_ideal_products():
    # The same spur in the measured and the ideal spectrum leaves nothing of the circuit's own.
    ideal = tone(LO + 11, 1) + tone(LO + 12, 1) + tone(LO - 11, 1) + tone(LO - 12, 1) + tone(LO + 10, 1e-3) + tone(LO - 13, 1e-3)
    measured = 0.2 * ideal + tone(LO + 13, 0.2 * 10 ** (-60 / 20))
    worst, table = spectrum.imd3_residue(spectrum.bins(measured), spectrum.bins(ideal), LO, 11, 12)
    assert table["usb_high"] == pytest.approx(-60, abs=0.2)
    assert table["usb_low"] < -100
