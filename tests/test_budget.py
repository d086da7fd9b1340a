import numpy as np
import pytest

from pacmix import budget, spectrum

LO, F1, F2 = 256, 11, 12
PRODUCTS = {"usb_low": LO + 10, "usb_high": LO + 13, "lsb_low": LO - 10, "lsb_high": LO - 13}


def tones(gain=1.0):
    """A two-tone spectrum: 0.1 V each wanted tone, nothing elsewhere, times a complex gain."""
    bins = np.zeros(4 * LO, complex)
    for k in (LO + F1, LO + F2, LO - F1, LO - F2):
        bins[k] = 0.1 * gain
    return bins


def with_products(bins, products):
    """The spectrum plus products {name: complex, against the wanted tones' amplitude}."""
    bins = bins.copy()
    for name, value in products.items():
        bins[PRODUCTS[name]] += abs(bins[LO + F1]) * value
    return bins


def test_residues_recover_known_products_against_a_scaled_ideal():
    ideal = with_products(tones(), {"usb_low": 10 ** (-70 / 20)})           # the ideal codes' own product
    gain = 0.8 * np.exp(0.4j)
    part = {"usb_low": 10 ** (-60 / 20) * np.exp(1j), "lsb_high": 10 ** (-66 / 20)}
    measured = with_products(gain * ideal, part)
    table = budget.residues(measured, ideal, LO, F1, F2)
    assert 20 * np.log10(abs(table["usb_low"])) == pytest.approx(-60, abs=0.01)
    assert np.angle(table["usb_low"]) == pytest.approx(1.0, abs=1e-6)
    assert 20 * np.log10(abs(table["lsb_high"])) == pytest.approx(-66, abs=0.01)
    assert abs(table["usb_high"]) < 1e-12 and abs(table["lsb_low"]) < 1e-12
    assert budget.worst_dbc(table) == pytest.approx(-60, abs=0.01)


def test_tones_in_either_order():
    ideal = tones()
    measured = with_products(tones(), {"lsb_low": 10 ** (-64 / 20)})
    assert budget.residues(measured, ideal, LO, F2, F1) == budget.residues(measured, ideal, LO, F1, F2)


def test_parts_add_as_phasors_not_powers():
    ideal = tones()
    small = 10 ** (-66 / 20)
    parts = {"mismatch": with_products(ideal, {"usb_high": small}),
             "impedance": with_products(ideal, {"usb_high": small}),
             "skew": with_products(ideal, {"usb_high": -small})}
    all_on = with_products(ideal, {"usb_high": small})
    figures = budget.budget(parts, ideal, all_on, LO, F1, F2)
    assert figures["budget_mismatch_dbc"] == pytest.approx(-66, abs=0.01)
    assert figures["budget_skew_dbc"] == pytest.approx(-66, abs=0.01)
    # two in phase and one against: one left, not 4.8 dB over one as powers would give
    assert figures["budget_sum_dbc"] == pytest.approx(-66, abs=0.01)
    assert figures["budget_all_dbc"] == pytest.approx(-66, abs=0.01)
    in_phase = {name: with_products(ideal, {"lsb_low": small}) for name in budget.SOURCES}
    assert budget.budget(in_phase, ideal, all_on, LO, F1, F2)["budget_sum_dbc"] == pytest.approx(-66 + 20 * np.log10(3), abs=0.01)


def test_the_worst_product_is_taken_wherever_it_is():
    ideal = tones()
    for name in PRODUCTS:
        others = {other: 10 ** (-80 / 20) for other in PRODUCTS if other != name}
        table = budget.residues(with_products(ideal, {name: 10 ** (-61 / 20), **others}), ideal, LO, F1, F2)
        assert budget.worst_dbc(table) == pytest.approx(-61, abs=0.01)


def test_a_missing_part_or_empty_spectrum_fails():
    ideal = tones()
    with pytest.raises(ValueError):
        budget.budget({"mismatch": ideal, "skew": ideal}, ideal, ideal, LO, F1, F2)
    with pytest.raises(ValueError):
        budget.residues(ideal, np.zeros_like(ideal), LO, F1, F2)
    with pytest.raises(ValueError):
        budget.worst_dbc({"usb_low": complex(np.nan)})
    with pytest.raises(ValueError):
        budget.phasor_sum([{"usb_low": 1j}, {"usb_high": 1j}])


def test_residues_agree_with_the_twotone_posts_figure():
    ideal = with_products(tones(), {"usb_high": 10 ** (-72 / 20)})
    measured = with_products(0.9j * ideal, {"usb_high": 10 ** (-58 / 20)})
    worst, _ = spectrum.imd3_residue(measured, ideal, LO, F1, F2)
    assert budget.worst_dbc(budget.residues(measured, ideal, LO, F1, F2)) == pytest.approx(worst, abs=1e-9)
