import numpy as np
import pytest

from pacmix.post import celledge

T = np.arange(0, 10e-9, 1e-12)


def test_lowest_takes_the_least_of_both_nodes():
    a = 0.9 + 0.1 * np.sin(2 * np.pi * 1e9 * T)
    b = 0.95 - 0.27 * np.exp(-((T - 3e-9) / 0.1e-9) ** 2)
    assert celledge.lowest(a, b) == pytest.approx(0.68, abs=1e-3)
    assert celledge.lowest(a) == pytest.approx(0.8, abs=1e-3)


def test_dip_is_below_the_mean_in_percent():
    current = np.full(T.size, 750e-6)
    current[100:110] = 735e-6
    mean = current.mean()
    assert celledge.dip_pct(current) == pytest.approx((1 - 735e-6 / mean) * 100, rel=1e-9)
    assert celledge.dip_pct(current) == pytest.approx(2.0, abs=0.01)
    with pytest.raises(ValueError):
        celledge.dip_pct(-current)


def test_margin_is_the_least_vds_less_vdsat():
    vds = 0.40 - 0.12 * (np.abs(T - 5e-9) < 20e-12)
    vdsat = np.full(T.size, 0.21)
    assert celledge.margin(vds, vdsat) == pytest.approx(0.07, abs=1e-9)
    assert celledge.margin(0.2 * np.ones(3), np.array([0.1, 0.25, 0.15])) == pytest.approx(-0.05)


def test_ripple_is_peak_to_peak_in_millivolts():
    vbc = 1.2 + 0.004 * np.sin(2 * np.pi * 1.8e9 * T)
    assert celledge.ripple_mv(vbc) == pytest.approx(8.0, abs=0.01)
    assert celledge.ripple_mv(np.array([1.0, 1.007, 0.996])) == pytest.approx(11.0)


def test_crossings_interpolated():
    difference = np.sin(2 * np.pi * 0.9e9 * T + 0.3)
    found = celledge.crossings(T, difference)
    expected = (np.arange(1, 19) * np.pi - 0.3) / (2 * np.pi * 0.9e9)
    assert len(found) == len(expected)
    assert np.max(np.abs(found - expected)) < 1e-14


def test_edge_gap_is_the_least_distance_to_an_lo_crossing():
    lo_period = 1 / 0.9e9
    lo = np.sin(2 * np.pi * T / lo_period)                    # crossings every half period
    edges = np.array([1.3e-9, 3.0e-9, 6.95e-9])
    data = np.ones(T.size)
    for edge in edges:
        data = np.where(T >= edge, -data, data)
    lo_edges = np.arange(0, 10e-9, lo_period / 2)
    nearest = [np.min(np.abs(edge - lo_edges)) for edge in edges]
    gap = celledge.edge_gap_ps(T, data, lo, 0.0, 10e-9)
    assert gap == pytest.approx(min(nearest) * 1e12, abs=1.0)
    assert gap > 100.0
    # the record window drops an edge outside it
    assert celledge.edge_gap_ps(T, data, lo, 2e-9, 10e-9) == pytest.approx(min(nearest[1:]) * 1e12, abs=1.0)
    with pytest.raises(ValueError):
        celledge.edge_gap_ps(T, np.ones(T.size), lo, 0.0, 10e-9)
