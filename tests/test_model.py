import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pacmix import model, raw, record, spectrum

ROOT = Path(__file__).resolve().parent.parent
T_LO = record.T_LO
HALF = model.TABLE // 2
SQUARE = (np.r_[np.ones(HALF), np.zeros(HALF)], np.r_[np.zeros(HALF), np.ones(HALF)])
LO_DELAY = T_LO / 8 + T_LO / 32        # keeps the model's steps off the LO edges at 16 and 64 steps a sample


@pytest.fixture(scope="session")
def icarus(tmp_path_factory):
    """The model and its harness under Icarus."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not on this machine")
    out = tmp_path_factory.mktemp("icarus") / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(ROOT / "model/pacmix_model.sv"), str(ROOT / "model/pacmix_model_tb.sv")],
                   check=True)
    return ["vvp", "-n", str(out)]


def ideal_cells(current=model.I_LSB, conductance=0.0):
    return {weight: (weight * current, weight * conductance) for weight in (16, 8, 4, 2, 1)}


def scalars(**changes):
    table = {"vdd": 1.8, "v_ref": 1.5, "r_load": 50.0, "r_carrier": 25.0, "data_edge": 1e-12, "lo_delay": LO_DELAY}
    return table | changes


def run(icarus, folder, codes, points=16, table=SQUARE, cells=None, errors=None, sources="all", first=1, **changes):
    text = model.parameter_text(scalars(**changes), cells or ideal_cells(), table, errors)
    return model.run_model(folder, "test", text, codes, first, points, 1, sources, icarus)


def lo_square(points, samples, first=1, lo_delay=LO_DELAY, data_edge=1e-12):
    """+1 while LOP is high at each step of the model, else -1."""
    t = (first * points + np.arange(samples * points)) * record.TS / points
    return spectrum.square_lo(t, T_LO, data_edge / 2 + lo_delay)


# LEVELS AND SIGNS

def test_full_scale_code_gives_its_current_with_lop_high_into_outp(icarus, tmp_path):
    current = run(icarus, tmp_path, [255] * 3)
    expected = record.FULL_SCALE * model.I_LSB * lo_square(16, 2)
    assert current == pytest.approx(expected, rel=1e-6)
    # code 0 steers every cell the other way
    assert run(icarus, tmp_path, [0] * 3) == pytest.approx(-expected, rel=1e-6)


def test_lo_polarity_follows_the_commutation(icarus, tmp_path):
    swapped = (SQUARE[1], SQUARE[0])
    current = run(icarus, tmp_path, [255] * 3, table=swapped)
    assert current == pytest.approx(-record.FULL_SCALE * model.I_LSB * lo_square(16, 2), rel=1e-6)


def test_sidebands_of_a_full_scale_sine_as_the_ideal_mixing_dac(icarus, tmp_path):
    samples, points = 8, 64
    codes = list(record.model_codes(0, samples)[:samples])
    current = run(icarus, tmp_path, [codes[-1]] + codes, points=points)
    # the ideal output at the model's steps: codes from their data crossing, the LO from its rise
    t = (points + np.arange(samples * points)) * record.TS / points
    data_times = np.arange(samples + 1) * record.TS + 0.5e-12
    ideal = model.I_LSB * spectrum.ideal_output(t, [codes[-1]] + codes, data_times, T_LO, 0.5e-12 + LO_DELAY)
    measured, reference = spectrum.bins(current), spectrum.bins(ideal)
    upper, lower = spectrum.sidebands(measured, 4 * samples, 1)
    assert upper == pytest.approx(spectrum.sidebands(reference, 4 * samples, 1)[0], rel=1e-4)
    assert lower == pytest.approx(spectrum.sidebands(reference, 4 * samples, 1)[1], rel=1e-4)
    # 255 LSB, square LO (2/pi a sideband), hold sinc(1/8): 7.41 mA, each sideband within 0.3 dB of it
    plain = record.FULL_SCALE * model.I_LSB * 2 / np.pi * np.sinc(1 / 8)
    assert abs(spectrum.db(upper / plain)) < 0.3 and abs(spectrum.db(lower / plain)) < 0.3
    # through a flat 25 ohm to the load: -7.4 dBm less the hold
    frequency = np.array([record.F_LO - record.FS, record.F_LO + record.FS])
    load = model.load_bins(current, samples, frequency, np.array([25.0, 25.0]), points, 1)
    usb, lsb = model.sideband_dbm(load, samples, 1)
    assert usb == pytest.approx(float(spectrum.dbm(25 * upper)), abs=1e-3)
    assert -7.8 < usb < -7.2 and -7.8 < lsb < -7.2


def test_a_later_lo_turns_the_upper_sideband_one_way_and_the_lower_the_other(icarus, tmp_path):
    samples, points = 8, 64
    codes = list(record.model_codes(0, samples)[:samples])
    early = spectrum.bins(run(icarus, tmp_path, [codes[-1]] + codes, points=points))
    late = spectrum.bins(run(icarus, tmp_path, [codes[-1]] + codes, points=points, lo_delay=LO_DELAY + T_LO / 4))
    lo = 4 * samples
    # a quarter LO period later: the carrier's phase moves -90 degrees on both sidebands
    for k in (lo + 1, lo - 1):
        assert np.angle(late[k] / early[k]) == pytest.approx(-np.pi / 2, abs=0.05)


# UNIT ERRORS AND IMPEDANCE

def test_a_unit_error_moves_the_output_by_its_share(icarus, tmp_path):
    errors = np.zeros(19)
    errors[0] = 0.01                         # unary cell 0, T0: on from code 16
    on = run(icarus, tmp_path, [16] * 3, errors=errors)
    off = run(icarus, tmp_path, [16] * 3)
    step = 0.01 * 16 * model.I_LSB * lo_square(16, 2)
    assert on - off == pytest.approx(step, rel=1e-6)
    # with the cell's data low its error goes to the other side
    assert run(icarus, tmp_path, [15] * 3, errors=errors) - run(icarus, tmp_path, [15] * 3) == pytest.approx(-step, rel=1e-6)
    # and the model without mismatch ignores it
    assert run(icarus, tmp_path, [16] * 3, errors=errors, sources="none") == pytest.approx(off, rel=1e-9)


def test_output_conductance_against_the_output_levels(icarus, tmp_path):
    g = 1e-3 / 16                            # 1 mS a unary cell, large enough to read
    code, r_load, r_carrier, v_ref = 255, 50.0, 25.0, 1.5
    current = run(icarus, tmp_path, [code] * 3, cells=ideal_cells(conductance=g), r_load=r_load, r_carrier=r_carrier, v_ref=v_ref)
    high = np.nonzero(lo_square(16, 2) > 0)[0][0]
    # LOP high, every cell into OUTP: i_p = I + G (v_p - v_ref), v_p = vdd - r_load i_p / 2 - r_carrier i_p / 2
    full, big_g = code * model.I_LSB, code * g
    i_p = (full + big_g * (1.8 - v_ref)) / (1 + big_g * (r_load + r_carrier) / 2)
    assert current[high] == pytest.approx(i_p, rel=2e-4)
    assert abs(current[high] - full) > 0.01 * full
    plain = run(icarus, tmp_path, [code] * 3, cells=ideal_cells(conductance=g), sources="mismatch")
    assert plain[high] == pytest.approx(full, rel=1e-9)


def test_without_skew_the_commutation_repeats_with_opposite_sign(icarus, tmp_path):
    # a 60% duty commutation: the skew-free model keeps its half-period antisymmetric part
    duty = int(0.6 * model.TABLE)
    table = (np.r_[np.ones(duty), np.zeros(model.TABLE - duty)], np.r_[np.zeros(duty), np.ones(model.TABLE - duty)])
    skewed = run(icarus, tmp_path, [255] * 3, points=256, table=table, sources="skew")
    plain = run(icarus, tmp_path, [255] * 3, points=256, table=table, sources="none")
    period = 64                              # steps an LO period at 256 a sample
    assert np.mean(skewed) == pytest.approx(0.2 * record.FULL_SCALE * model.I_LSB, rel=0.1)
    assert plain[:period] == pytest.approx(-plain[period // 2:period // 2 + period], rel=1e-9, abs=1e-12)
    assert abs(np.mean(plain)) < 1e-9


# PARAMETER FILES

def test_missing_or_garbled_parameters_fail(icarus, tmp_path):
    good = model.parameter_text(scalars(), ideal_cells(), SQUARE)
    (tmp_path / "codes").write_text("255\n255\n")
    cases = {
        "missing": None,
        "no_r_load": "\n".join(line for line in good.split("\n") if not line.startswith("r_load")),
        "no_cell": "\n".join(line for line in good.split("\n") if not line.startswith("cell 7 ")),
        "no_point": "\n".join(line for line in good.split("\n") if not line.startswith("commutation 5 ")),
        "garbled": good.replace("cell 3 16", "cell 3 sixteen"),
        "unknown": good + "r_tail 5\n",
        "wrong_weight": good.replace("cell 16 2 ", "cell 16 4 "),
    }
    for name, text in cases.items():
        params = tmp_path / f"{name}.params"
        if text is not None:
            params.write_text(text)
        done = subprocess.run([*icarus, f"+params={params}", f"+codes={tmp_path / 'codes'}", f"+out={tmp_path / name}.out",
                               "+points=16"], capture_output=True, text=True)
        said = (done.stdout + done.stderr).lower()
        assert "fatal" in said, name
        assert not (tmp_path / f"{name}.out").exists() or not (tmp_path / f"{name}.out").read_text().strip(), name
        with pytest.raises(model.ModelError):
            model.run_model(tmp_path, name, text if text is not None else "", [255, 255], 1, 16, 1, "all", icarus)


def test_run_model_refuses_a_short_output(tmp_path):
    fake = tmp_path / "fake.sh"
    fake.write_text("#!/bin/sh\nfor a; do case $a in +out=*) echo 1.0 > ${a#+out=};; esac; done\n")
    fake.chmod(0o755)
    with pytest.raises(model.ModelError):
        model.run_model(tmp_path, "short", "vdd 1.8\n", [1, 2, 3], 1, 16, 1, "all", [str(fake)])


# BLOCK RUNS' ARITHMETIC

def trapezoid(t, rise_at, fall_at, rise, fall, vdd=1.8):
    """A periodic LO pin, mid-rail rise and fall times in the first period, 10-90% edges `rise` and `fall`."""
    knots = [(-T_LO, vdd if fall_at < rise_at else 0.0)]
    for period in range(-1, int(t[-1] / T_LO) + 2):
        for at, edge, levels in sorted(((rise_at, rise, (0.0, vdd)), (fall_at, fall, (vdd, 0.0)))):
            centre = at + period * T_LO
            knots += [(centre - 0.625 * edge, levels[0]), (centre + 0.625 * edge, levels[1])]
    times, values = zip(*sorted(knots[1:]))
    return np.interp(t, times, values)


def test_lo_duty_skew_and_edges_from_known_waveforms():
    t = np.arange(0, 8 * T_LO, 0.5e-12)
    lop = trapezoid(t, 100e-12, 100e-12 + 0.52 * T_LO, 40e-12, 80e-12)
    lon = trapezoid(t, 100e-12 + 0.52 * T_LO + 7e-12, 100e-12 + 7e-12, 40e-12, 80e-12)
    driver, cross, rises = model.lo_parameters(t, lop, lon, 1.8)
    assert driver["lo_duty"] == pytest.approx(0.52, abs=0.002)
    assert driver["lo_skew"] == pytest.approx(7e-12, abs=0.3e-12)
    assert driver["lo_rise"] == pytest.approx(40e-12, rel=0.02)
    assert driver["lo_fall"] == pytest.approx(80e-12, rel=0.02)
    assert rises[0] == pytest.approx(100e-12, abs=0.3e-12)
    # LOP's fast rise meets LON's slow fall at 0.98 V, its slow fall LON's late fast rise at 0.82 V
    assert cross == pytest.approx(0.90, abs=0.01)


def test_lo_delay_from_the_data_crossings():
    t = np.arange(0, 2 * record.TS, 0.5e-12)
    lop_rise = np.arange(0, 2 * record.TS, T_LO) + 40e-12
    q = np.where((t > 1.0e-9) & (t < 1.0e-9 + record.TS), 1.8, 0.0)
    q = np.convolve(q, np.ones(80) / 80, mode="same")          # 40 ps 0-100%
    data = model.data_parameters(t, q, 1.8 - q, lop_rise, 1.8)
    # data crossings at 1.0 ns and 5.44 ns (mid-ramp): the next LOP rise 0.151 ns after 1.0 ns
    assert data["lo_delay"] == pytest.approx(np.mod(40e-12 - 1.0e-9, T_LO), abs=1e-12)
    assert data["data_edge"] == pytest.approx(40e-12, rel=0.05)


def test_commutation_table_against_the_cells_mean():
    t = np.arange(0, model.QUAD_PERIODS * T_LO + 1e-12, 1e-12)
    theta = np.mod(t, T_LO)
    into_p = np.where(theta < T_LO / 2, 800e-6, 0.0)
    into_n = np.where(theta < T_LO / 2, 0.0, 700e-6)
    p, n = model.commutation_table(t, into_p, into_n)
    assert np.mean(p + n) == pytest.approx(1.0)
    assert p[1] == pytest.approx(800 / 750, rel=1e-3) and n[-2] == pytest.approx(700 / 750, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.commutation_table(t, into_n, into_p)             # current out of the wrong side with LOP high


def test_cell_parameters_and_loads_from_the_operating_points():
    class Op(dict):
        def __getitem__(self, key):
            return np.array([dict.__getitem__(self, key)])
    vdd = 1.8
    g = 2e-7
    high = Op({"i(vau)": -15 * (750e-6 + g * 0.15), "i(va8)": -375e-6, "i(va4)": -187.5e-6, "i(va2)": -93.75e-6, "i(va1)": -46.875e-6,
               "v(outlp)": vdd - model.I_HALF * 50.0, "v(outln)": vdd - model.I_HALF * 51.0})
    low = Op({**{k: dict.__getitem__(high, k) for k in high}, "i(vau)": -15 * (750e-6 - g * 0.15)})
    cells = model.cell_parameters(high, low, vdd)
    assert cells[16][0] == pytest.approx(750e-6) and cells[16][1] == pytest.approx(g)
    assert cells[1] == pytest.approx((46.875e-6, 0.0))
    assert model.load_resistance(high, vdd) == pytest.approx([50.0, 51.0])
    wrong = Op({**{k: dict.__getitem__(high, k) for k in high}, "i(va8)": -1e-9})
    with pytest.raises(model.ModelError):
        model.cell_parameters(wrong, low, vdd)


def test_periodic_codes_of_a_record_window():
    applied = [128, 128, 218, 255, 218, 128, 37, 0, 37, 127, 218, 255, 218]
    assert model.periodic_codes(applied, 2, 8) == [255, 218, 128, 37, 0, 37, 127, 218]
    with pytest.raises(model.ModelError):
        model.periodic_codes(applied[:10] + [0] + applied[11:], 2, 8)


def test_sideband_error_is_the_worse_side_either_way():
    assert model.sideband_error_db((-7.0, -7.5), (-7.2, -7.1)) == pytest.approx(0.4)
    assert model.sideband_error_db((-7.5, -7.0), (-7.1, -7.2)) == pytest.approx(0.4)


def test_averaging_is_taken_out_of_the_load_spectrum():
    samples, points, decimate = 8, 64, 4
    step = record.TS / points
    k = np.arange(samples * points)
    f = record.F_LO + record.FS / samples
    wave = np.cos(2 * np.pi * f * k * step)
    averaged = wave.reshape(-1, decimate).mean(axis=1)
    frequency = np.array([record.F_LO - record.FS, record.F_LO + record.FS])
    load = model.load_bins(averaged, samples, frequency, np.array([1.0, 1.0]), points, decimate)
    assert abs(load[4 * samples + 1]) == pytest.approx(1.0, rel=1e-9)
    assert abs(load[4 * samples + 2]) < 1e-9


def test_unit_error_sets_are_fixed_and_scaled_by_weight():
    sigmas = {16: 0.004, 8: 0.0057, 4: 0.008, 2: 0.0113, 1: 0.016}
    first = model.unit_error_sets(sigmas, 400, 7)
    again = model.unit_error_sets(sigmas, 400, 7)
    assert np.array_equal(np.array(first), np.array(again))
    spread = np.std(np.array(first), axis=0)
    assert spread[0] == pytest.approx(0.004, rel=0.15)
    assert spread[15] == pytest.approx(0.016, rel=0.15)


def test_unit_sigmas_of_separate_cells():
    class Op(dict):
        def __getitem__(self, key):
            return np.array([dict.__getitem__(self, key)])
    rng = np.random.default_rng(3)
    values = {}
    for weight in (16, 8, 4, 2, 1):
        draws = rng.standard_normal(24)
        draws = (draws - draws.mean()) / draws.std(ddof=1)
        for index in range(24):
            values[f"i(va{weight}_{index})"] = -weight * 46.875e-6 * (1 + 0.004 * np.sqrt(16 / weight) * draws[index])
    sigmas = model.unit_sigmas(Op(values), 24)
    assert sigmas[16] == pytest.approx(0.004, rel=1e-3) and sigmas[1] == pytest.approx(0.016, rel=1e-3)


def test_inline_reads_includes_and_drops_the_cells_under_test(tmp_path):
    (tmp_path / "inner.sp").write_text(".subckt pacmix_cell a b\nR1 a b 1\n.ends\n.subckt other a\nR2 a 0 1\n.ends\n")
    (tmp_path / "deck.sp").write_text("* title\n.include inner.sp\nV1 a 0 1\n.end\n")
    text = model.inline(tmp_path / "deck.sp", ["pacmix_cell"])
    assert "R2 a 0 1" in text and "R1 a b 1" not in text and ".end\n" not in text + "\n" or text.count(".end") == 0
    with pytest.raises(model.ModelError):
        model.inline(tmp_path / "absent.sp")
