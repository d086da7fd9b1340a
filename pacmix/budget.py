import numpy as np

from . import spectrum

SOURCES = ("mismatch", "impedance", "skew")


def residues(measured, ideal, lo_bin, f1, f2):
    """{product: complex} in each third-order bin (usb_low, usb_high, lsb_low, lsb_high): the measured bin
    less the ideal codes' bin scaled by the mean complex gain of that side's two wanted tones, against the
    side's mean wanted amplitude. As spectrum.imd3_residue, with the phasors kept, so that parts can add."""
    low, high = sorted((int(f1), int(f2)))
    products = spectrum.intermod_bins(low, high)
    table = {}
    for side, sign in (("usb", 1), ("lsb", -1)):
        tones = [lo_bin + sign * low, lo_bin + sign * high]
        if any(ideal[k] == 0 for k in tones):
            raise ValueError("the ideal spectrum has no wanted tone")
        gain = np.mean([measured[k] / ideal[k] for k in tones])
        wanted = np.mean([abs(measured[k]) for k in tones])
        for label, product in zip(("low", "high"), products):
            k = lo_bin + sign * product
            table[f"{side}_{label}"] = complex((measured[k] - gain * ideal[k]) / wanted)
    return table


def worst_dbc(table):
    """The largest product of a residue table, in dBc."""
    values = np.array(list(table.values()))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("the residue table is empty or not finite")
    return float(spectrum.db(np.max(np.abs(values))))


def phasor_sum(tables):
    """The residues of several parts added bin by bin as phasors."""
    tables = list(tables)
    if not tables or any(table.keys() != tables[0].keys() for table in tables):
        raise ValueError("the parts' residue tables do not cover the same products")
    return {name: sum(table[name] for table in tables) for name in tables[0]}


def budget(parts, ideal, all_on, lo_bin, f1, f2):
    """{name: dBc}: each error source alone (budget_<source>_dbc), their phasor sum (budget_sum_dbc) and all
    sources on together (budget_all_dbc), each as complex third-order bins less the ideal codes'.

    parts maps each of SOURCES to the model's spectrum with that source alone on; ideal is the model's
    spectrum with every source off, all_on with every source on.
    """
    missing = [name for name in SOURCES if name not in parts]
    if missing:
        raise ValueError(f"the budget lacks {', '.join(missing)}")
    tables = {name: residues(parts[name], ideal, lo_bin, f1, f2) for name in SOURCES}
    figures = {f"budget_{name}_dbc": worst_dbc(table) for name, table in tables.items()}
    figures["budget_sum_dbc"] = worst_dbc(phasor_sum(tables.values()))
    figures["budget_all_dbc"] = worst_dbc(residues(all_on, ideal, lo_bin, f1, f2))
    return figures
