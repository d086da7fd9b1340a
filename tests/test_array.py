import numpy as np
import pytest

from pacmix.post import array


def test_straight_levels_have_no_inl():
    assert array.inl_lsb(-3.0 + 0.5 * np.arange(16)) == pytest.approx(0, abs=1e-12)


def test_one_level_off_by_a_quarter_step_is_four_lsb():
    levels = 16.0 * np.arange(16)
    levels[5] += 4.0
    assert array.inl_lsb(levels) == pytest.approx(4.0)


def test_a_bow_reads_against_the_endpoints_in_either_sign():
    n = np.arange(16)
    levels = -(100.0 * n + 0.2 * n * (15 - n))
    # 100 per step is 16 LSB, so 6.25 per LSB; the bow peaks at n = 7 and 8: 0.2 * 56 = 11.2
    assert array.inl_lsb(levels) == pytest.approx(11.2 / 6.25)


def test_levels_with_no_span_are_refused():
    with pytest.raises(ValueError):
        array.inl_lsb(np.ones(16))


def test_demodulation_of_a_square_carrier_gives_its_amplitude():
    t = np.linspace(0, 3 * array.T_LO, 30001)
    lo = np.sign(np.sin(2 * np.pi * t / array.T_LO) + 1e-12)
    assert array.demodulate(t, -0.25 * lo, lo, 0, 3 * array.T_LO) == pytest.approx(-0.25, rel=1e-3)


def test_windows_are_three_lo_periods_ending_at_each_level_end():
    starts, stops = np.array(array.windows()).T
    assert np.allclose(stops - starts, 3 * array.T_LO)
    assert stops[-1] == pytest.approx(array.STOP)
    assert starts[0] == pytest.approx(array.T_LO)
