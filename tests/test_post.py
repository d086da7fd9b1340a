import json
import os
from pathlib import Path

import numpy as np
import pytest

from pacmix import raw, record, spectrum
from pacmix.post import feedthrough, figure, noise, powerdown, static, wakeup

CASES = Path(__file__).parent / "cases"
P = record.POINTS_PER_SAMPLE


def tone(samples, bin_, amplitude, phase=0.0):
    k = np.arange(samples * P)
    return amplitude * np.cos(2 * np.pi * bin_ * k / (samples * P) + phase)


# FEEDTHROUGH

def test_hold_loss_of_the_sideband_tone():
    # sinc(3/32) = 0.98562: -0.1258 dB
    assert feedthrough.hold_loss_db(3, 32) == pytest.approx(-0.1258, abs=0.0005)


def test_feedthrough_against_the_weaker_sideband():
    hold = feedthrough.hold_loss_db(3, 32)
    # Full-scale carrier -5 dBm: sidebands -11.0206 dBm less the hold; the lower one 0.11 dB further
    # down by the folded images and 0.30 dB by the network, the upper one up by 0.12 and 0.10 dB.
    got = feedthrough.feedthrough_dbc(-50.0, -5.0, hold, (-0.11, 0.12), (-0.30, 0.10))
    assert got == pytest.approx(-50.0 - (-5.0 - 6.0206 - 0.1258 - 0.41), abs=0.002)
    # the weaker side wherever it is
    assert feedthrough.feedthrough_dbc(-50.0, -5.0, hold, (0.12, -0.11), (0.10, -0.30)) == pytest.approx(got, abs=1e-9)
    upper_weaker = feedthrough.feedthrough_dbc(-50.0, -5.0, hold, (0.12, -0.11), (0.0, 0.0))
    assert upper_weaker == pytest.approx(-50.0 - (-5.0 - 6.0206 - 0.1258 - 0.11), abs=0.002)


def test_ideal_sidebands_part_as_the_channel_measured():
    # The sideband bench at tt (kit drivers, this placement) read USB -7.799 and LSB -8.032 dBm: the
    # lower 0.233 dB weaker. The ideal model's departures give 0.233 dB, and their powers average
    # to the plain hold within 0.05 dB.
    lower, upper = feedthrough.ideal_departure_db()
    assert upper - lower == pytest.approx(0.233, abs=0.02)
    mean_power = (10 ** (lower / 10) + 10 ** (upper / 10)) / 2
    assert 10 * np.log10(mean_power) == pytest.approx(0.0, abs=0.05)


def test_network_slope_from_the_ac_points():
    lower, upper = feedthrough.network_slope_db(np.array([0.9 + 0.1j, 1.0, 1.05j]))
    assert lower == pytest.approx(20 * np.log10(abs(0.9 + 0.1j)), abs=1e-9)
    assert upper == pytest.approx(20 * np.log10(1.05), abs=1e-9)
    with pytest.raises(ValueError):
        feedthrough.network_slope_db(np.array([1.0, np.nan, 1.0]))
    with pytest.raises(ValueError):
        feedthrough.network_slope_db(np.array([1.0, 1.0]))


# STATIC

def test_linearity_of_a_perfect_line_is_zero():
    levels = 0.3 + 0.0021 * np.arange(256)
    inl, dnl = static.linearity(levels)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


def test_linearity_of_a_known_bump():
    lsb = -0.0021
    levels = 0.3 + lsb * np.arange(256)
    levels[100] += 0.5 * lsb
    inl, dnl = static.linearity(levels)
    assert inl[100] == pytest.approx(0.5, abs=1e-9)
    assert dnl[99] == pytest.approx(0.5, abs=1e-9) and dnl[100] == pytest.approx(-0.5, abs=1e-9)
    assert np.max(np.abs(np.delete(inl, 100))) < 1e-9


def test_linearity_refuses_a_flat_transfer():
    with pytest.raises(ValueError):
        static.linearity(np.ones(256))



def test_settled_levels_pass_and_a_moving_one_is_refused():
    lsb = -0.0051
    levels = 0.65 + lsb * np.arange(256)
    earlier = levels.copy()
    earlier[17] -= 0.0015 * lsb               # moved 0.0015 LSB: settled within 0.002
    static.require_settled(levels, earlier, 0.002)
    for moved in (0.003, -0.003):
        late = earlier.copy()
        late[200] += moved * lsb
        with pytest.raises(ValueError, match="code 200 had not settled"):
            static.require_settled(levels, late, 0.002)
    with pytest.raises(ValueError, match="code 3 had not settled"):
        static.require_settled(levels, np.where(np.arange(256) == 3, np.nan, earlier), 0.002)
    with pytest.raises(ValueError, match="flat"):
        static.require_settled(np.ones(256), np.ones(256), 0.002)

def static_case():
    case = json.loads((CASES / "static_holds.json").read_text())
    timing = (case["first_ns"] * 1e-9, case["hold_ns"] * 1e-9, len(case["levels"]), case["lead_ns"] * 1e-9)
    return np.array(case["t_ns"]) * 1e-9, np.array(case["v"]), timing, case["levels"]


def test_hold_levels_read_each_end_between_the_runs_points():
    t, wave, timing, levels = static_case()
    assert static.hold_levels(t, wave, *timing) == pytest.approx(levels, abs=1e-12)


def test_hold_levels_refuse_a_run_that_stops_before_the_last_end():
    t, wave, timing, _ = static_case()
    keep = t < 7.9e-9
    with pytest.raises(ValueError, match="every hold's end"):
        static.hold_levels(t[keep], wave[keep], *timing)


# WAKEUP

LEVEL = 0.40


def envelope_case(wake_at, dip=None, before=0.0, stop=340e-9):
    starts = np.arange(int(stop / record.T_LO)) * record.T_LO
    woken = np.full(starts.shape, LEVEL)
    woken[starts < record.WAKEUP["pd_fall"]] = before
    rising = (starts >= record.WAKEUP["pd_fall"]) & (starts < wake_at)
    woken[rising] = LEVEL * 0.9
    if dip is not None:
        woken[(starts >= dip) & (starts < dip + record.T_LO)] = LEVEL * 0.985
    return woken, starts


def test_wake_time_is_the_end_of_the_last_period_outside():
    woken, starts = envelope_case(100e-9, dip=150e-9)
    since = record.WAKEUP["pd_fall"]
    got = wakeup.wake_time(woken, starts, LEVEL, since, 0.01, 0.1)
    dip_period = starts[(starts >= 150e-9)][0]
    assert got == pytest.approx(dip_period + record.T_LO - since, abs=1e-15)


def test_wake_time_without_a_dip():
    woken, starts = envelope_case(100e-9)
    since = record.WAKEUP["pd_fall"]
    first_in = starts[starts >= 100e-9][0]
    assert wakeup.wake_time(woken, starts, LEVEL, since, 0.01, 0.1) == pytest.approx(first_in - since, abs=1e-15)


def test_wake_time_refuses_an_output_still_outside_at_the_end():
    woken, starts = envelope_case(100e-9)
    woken[-1] = LEVEL * 0.95
    with pytest.raises(wakeup.WakeupError, match="end of the run"):
        wakeup.wake_time(woken, starts, LEVEL, record.WAKEUP["pd_fall"], 0.01, 0.1)


def test_woken_run_equal_to_its_reference_is_refused():
    starts = np.arange(300) * record.T_LO
    reference = np.full(starts.shape, LEVEL)
    with pytest.raises(wakeup.WakeupError, match="on before release"):
        wakeup.wake_time(reference.copy(), starts, LEVEL, record.WAKEUP["pd_fall"], 0.01, 0.1)


def test_output_on_at_once_is_refused():
    woken, starts = envelope_case(0.0, before=LEVEL * 0.98)
    with pytest.raises(wakeup.WakeupError, match="on before release"):
        wakeup.wake_time(woken, starts, LEVEL, record.WAKEUP["pd_fall"], 0.01, 0.1)


def test_reference_not_at_full_amplitude_is_refused():
    starts = np.arange(36) * record.T_LO
    with pytest.raises(wakeup.WakeupError, match="not at full amplitude"):
        wakeup.reference_level(np.full(36, 0.5 * wakeup.NOMINAL_CARRIER_V), starts, 10e-9, 0.01)
    level = wakeup.reference_level(np.full(36, 0.9 * wakeup.NOMINAL_CARRIER_V), starts, 10e-9, 0.01)
    assert level == pytest.approx(0.9 * wakeup.NOMINAL_CARRIER_V)


def test_reference_still_moving_is_refused():
    starts = np.arange(36) * record.T_LO
    moving = wakeup.NOMINAL_CARRIER_V * np.linspace(0.95, 1.0, 36)
    with pytest.raises(wakeup.WakeupError, match="not settled"):
        wakeup.reference_level(moving, starts, 10e-9, 0.01)


def test_envelope_of_a_known_carrier():
    # 0.3 V at the LO for 40 periods, then 0.1 V: each period's amplitude within 0.1%.
    t = np.arange(80 * 200) * record.T_LO / 200
    amplitude = np.where(t < 40 * record.T_LO, 0.3, 0.1)
    wave = amplitude * np.sin(2 * np.pi * record.F_LO * t + 0.7)
    got, starts = wakeup.envelope(t, wave, t[-1])
    assert got[:39] == pytest.approx(0.3, rel=1e-3)
    assert got[41:79] == pytest.approx(0.1, rel=1e-3)


def write_plots(path, plots):
    blob = b""
    for name, columns in plots:
        head = ["Title: test", "Date: today", f"Plotname: {name}", "Flags: real",
                f"No. Variables: {len(columns)}", f"No. Points: {len(columns[0][1])}", "Variables:"]
        head += [f"\t{i}\t{key}\t{'time' if i == 0 else 'voltage'}" for i, (key, _) in enumerate(columns)]
        data = np.column_stack([values for _, values in columns]).astype("<f8")
        blob += ("\n".join(head) + "\nBinary:\n").encode() + data.tobytes()
    path.write_bytes(blob)


def wakeup_run(stop, pd_fall, on_at, amplitude, points_per_lo=40):
    t = np.arange(int(round(stop / record.T_LO)) * points_per_lo + 1) * record.T_LO / points_per_lo
    envelope_v = np.where(t < on_at, 0.0, amplitude)
    wave = envelope_v * np.sin(2 * np.pi * record.F_LO * t)
    pd = np.where(t < pd_fall, 1.8, 0.0)
    held = [(f"v(d{bit})", np.full_like(t, 1.8)) for bit in range(19)]
    return [("time", t), ("v(outp)", 1.2 + wave / 2), ("v(outn)", 1.2 - wave / 2), ("v(pd)", pd), ("v(ck)", np.zeros_like(t))] + held


def run_wakeup(tmp_path, monkeypatch, capsys, woken, reference):
    write_plots(tmp_path / "wakeup.raw", [("Transient Analysis", woken)])
    write_plots(tmp_path / "wakeup_reference.raw", [("Transient Analysis", reference)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    plots = [raw.read(tmp_path / name)[0] for name in ("wakeup.raw", "wakeup_reference.raw")]
    try:
        wakeup.run(lambda: wakeup.report(*plots))
    except SystemExit as stop:
        return stop.code, capsys.readouterr().out
    return 0, capsys.readouterr().out


def test_wakeup_record_end_to_end(tmp_path, monkeypatch, capsys):
    full = wakeup.NOMINAL_CARRIER_V
    code, out = run_wakeup(tmp_path, monkeypatch, capsys,
                           wakeup_run(record.WAKEUP["stop"] + 0.1e-9, 20e-9, 80e-9, full),
                           wakeup_run(record.WAKEUP["reference_stop"] + 0.1e-9, -1, 0, full))
    assert code == 0, out
    wake = float(out.split("wake_ns = ")[1].split()[0])
    assert 59 < wake < 61.2


@pytest.mark.parametrize("case", ["woken equal to reference", "on at once", "reference not full"])
def test_wakeup_records_that_cannot_show_a_wake_time_fail(tmp_path, monkeypatch, capsys, case):
    full, stop, ref_stop = wakeup.NOMINAL_CARRIER_V, record.WAKEUP["stop"] + 0.1e-9, record.WAKEUP["reference_stop"] + 0.1e-9
    woken = {"woken equal to reference": wakeup_run(stop, -1, 0, full),
             "on at once": wakeup_run(stop, 20e-9, 0, full),
             "reference not full": wakeup_run(stop, 20e-9, 80e-9, 0.5 * full)}[case]
    reference = wakeup_run(ref_stop, -1, 0, 0.5 * full if case == "reference not full" else full)
    if case == "woken equal to reference":
        woken = [(key, values) for key, values in woken]
        woken[3] = ("v(pd)", np.concatenate([[1.8], np.zeros(len(woken[0][1]) - 1)]))
    code, out = run_wakeup(tmp_path, monkeypatch, capsys, woken, reference)
    assert code == 1, out
    assert "wake_ns" not in out


def test_wakeup_refuses_a_reference_off_code_255(tmp_path, monkeypatch, capsys):
    full = wakeup.NOMINAL_CARRIER_V
    reference = wakeup_run(record.WAKEUP["reference_stop"] + 0.1e-9, -1, 0, full)
    reference = [(key, np.zeros_like(values)) if key == "v(d15)" else (key, values) for key, values in reference]
    code, out = run_wakeup(tmp_path, monkeypatch, capsys,
                           wakeup_run(record.WAKEUP["stop"] + 0.1e-9, 20e-9, 80e-9, full), reference)
    assert code == 1 and "code 254, not code 255" in out, out


def test_held_word_must_hold_throughout():
    data = np.full((19, 50), 1.8)
    wakeup.require_held_word(data, 1.8, 255)
    data[3, 40:] = 0.0
    with pytest.raises(wakeup.WakeupError, match="code 239, 255"):
        wakeup.require_held_word(data, 1.8, 255)


# POWERDOWN

def test_powerdown_current_counts_supply_and_pins():
    # VDD supplies 0.3 uA (ngspice reads -0.3 uA); 0.25 uA flows into the pins in all.
    supply, inputs, total = powerdown.powerdown_current(-0.3e-6, [0.2e-6, -0.05e-6, 0.1e-6])
    assert supply == pytest.approx(0.3e-6, abs=1e-15)
    assert inputs == pytest.approx(0.25e-6, abs=1e-15)
    assert total == pytest.approx(0.55e-6, abs=1e-15)


def test_negative_supply_current_is_made_up_by_the_pins():
    supply, inputs, total = powerdown.powerdown_current(0.34e-6, [0.5e-6, 0.3e-6])
    assert supply == pytest.approx(-0.34e-6) and total == pytest.approx(0.46e-6)


def test_powerdown_current_refuses_nan():
    with pytest.raises(powerdown.PowerdownError):
        powerdown.powerdown_current(np.nan, [0.1e-6])


def test_mean_current_of_spikes_on_a_level():
    # 1 uA plus a 10 mA pulse of 20 ps (1 ps ramps) every CLK period, on a coarse grid that steps
    # into each pulse: mean 1 uA + 10 mA x 21 ps / Ts.
    edges = [n * record.TS + 2e-9 + np.array([0, 1e-12, 21e-12, 22e-12]) for n in range(11)]
    t = np.unique(np.concatenate([np.linspace(0, 11 * record.TS, 1001)] + edges))
    current = np.full(t.shape, 1e-6)
    for n in range(11):
        start = n * record.TS + 2e-9
        current[(t >= start + 1e-12 - 1e-16) & (t <= start + 21e-12 + 1e-16)] = 10e-3
    got = powerdown.mean_current(t, current, 0.0, 10 * record.TS)
    assert got == pytest.approx(1e-6 + 10e-3 * 21e-12 / record.TS, rel=0.01)


def test_ck_park_time():
    t = np.linspace(0, 20e-9, 20001)
    pd = np.clip((t - 10e-9) / 0.1e-9, 0, 1) * 1.8
    ck = np.clip((t - 10.25e-9) / 0.1e-9, 0, 1) * 1.8
    assert powerdown.park_time(t, pd, ck, 1.8) == pytest.approx(0.25e-9, abs=2e-12)
    with pytest.raises(powerdown.PowerdownError, match="already high"):
        powerdown.park_time(t, pd, np.full(t.shape, 1.8), 1.8)
    with pytest.raises(powerdown.PowerdownError):
        powerdown.park_time(t, pd, np.zeros(t.shape), 1.8)



def falling_charge(first_ua, second_ua, stop=300e-9):
    """An integrator's voltage (1 pF) for a current of first_ua over the window before the last and
    second_ua over the last, each 20 CLK periods, with an edge ripple that ends where it starts."""
    period = 20 * record.TS
    t = np.linspace(0, stop, 30001)
    current = np.where(t < stop - period, first_ua, second_ua) * 1e-6
    charge = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))]) / 1e-12
    return t, charge + 0.02 * np.sin(2 * np.pi * t / record.TS)


def test_window_means_of_two_windows_earliest_first():
    t, charge = falling_charge(1.6, 0.8)
    means = powerdown.window_means(t, charge, 300e-9, 20 * record.TS)
    assert means == pytest.approx([1.6e-6, 0.8e-6], rel=1e-3)
    with pytest.raises(powerdown.PowerdownError, match="does not hold"):
        powerdown.window_means(t, charge, 310e-9, 20 * record.TS)
    with pytest.raises(powerdown.PowerdownError, match="does not hold"):
        powerdown.window_means(t[t > 200e-9], charge[t > 200e-9], 300e-9, 20 * record.TS)


def test_settled_current_is_accepted():
    # 1.00 then 0.95 uA: 5% apart; 0.05 then 0.12 uA: 70% apart but within 0.1 uA
    assert powerdown.settled([1.00e-6, 0.95e-6], "x") == pytest.approx(0.95e-6)
    assert powerdown.settled([0.05e-6, 0.12e-6], "x") == pytest.approx(0.12e-6)
    assert powerdown.settled([0.95e-6, 1.00e-6], "x") == pytest.approx(1.00e-6)
    t, charge = falling_charge(417.0, 416.0)
    assert powerdown.settled(powerdown.window_means(t, charge, 300e-9, 20 * record.TS), "x") == pytest.approx(416e-6, rel=1e-3)


def test_current_still_falling_is_refused():
    # 1.13 uA then 0.6 uA (47%, 0.53 uA apart), in both orders; 0.35 then 0.2 uA (0.15 uA and 75% apart)
    for means in ([1.13e-6, 0.6e-6], [0.6e-6, 1.13e-6], [0.35e-6, 0.2e-6]):
        with pytest.raises(powerdown.PowerdownError, match="not settled"):
            powerdown.settled(means, "the power-down current")
    with pytest.raises(powerdown.PowerdownError, match="not a number"):
        powerdown.settled([np.nan, 1e-6], "x")
    t, charge = falling_charge(1.6, 0.8)
    with pytest.raises(powerdown.PowerdownError, match="not settled"):
        powerdown.settled(powerdown.window_means(t, charge, 300e-9, 20 * record.TS), "x")


# NOISE

def test_translated_noise_density():
    # 1e-18 V^2/Hz across 100 ohm is 1e-22 A^2/Hz; (2/pi)^2 of it through 50 ohm is 1.0132e-19 V^2/Hz.
    got = noise.translated_density(np.array([1e-18]), np.array([100.0]), np.array([50j]))
    assert got[0] == pytest.approx(1e-22 * 4 / np.pi ** 2 * 2500, rel=1e-9)
    # 1e-19 V^2/Hz into 100 ohm is 1e-21 W/Hz: -180 dBm/Hz
    assert noise.density_dbm_hz(np.array([1e-19])) == pytest.approx(-180.0, abs=1e-9)
    with pytest.raises(ValueError):
        noise.density_dbm_hz(np.array([np.nan]))


# FIGURES, LO SQUARE, SIDEBANDS

def test_a_figure_that_is_not_a_number_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        figure("imd3_dbc", float("nan"))
    assert stop.value.code == 1
    assert "imd3_dbc =" not in capsys.readouterr().out


def test_raw_data_that_are_not_finite_fail(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    wave = np.sin(t * 1e9)
    wave[5] = np.nan
    write_plots(tmp_path / "nan.raw", [("Transient Analysis", [("time", t), ("v(out)", wave)])])
    with pytest.raises(raw.RawError, match="not finite"):
        raw.read(tmp_path / "nan.raw")


def test_lo_square_is_high_after_its_rise():
    period, rise = record.T_LO, 0.2e-9
    t = rise + period * np.array([0.1, 0.4, 0.6, 0.9, 1.1])
    assert list(spectrum.square_lo(t, period, rise)) == [1, 1, -1, -1, 1]
    out = spectrum.ideal_output(t, [255], [0.0], period, rise)
    assert list(out) == [255, 255, -255, -255, 255]


def test_tones_stand_in_both_sidebands():
    # A spur on the upper side alone, stronger than the wanted tones, is no tone.
    n, lo = 64, 256
    wave = tone(n, lo + 11, 0.2) + tone(n, lo - 11, 0.2) + tone(n, lo + 12, 0.1) + tone(n, lo - 12, 0.1) + tone(n, lo + 5, 0.5)
    assert spectrum.find_tones(spectrum.bins(wave), lo, 2, n // 2 - 1) == [11, 12]


# IMD3 (D11)

def imd3_cases():
    table = json.loads((CASES / "imd3_cases.json").read_text())
    return [(table["record"], tuple(table["bins"]), case) for case in table["cases"]]


@pytest.mark.parametrize("samples, bins, case", imd3_cases(), ids=lambda value: value["name"] if isinstance(value, dict) else "")
def test_imd3_finds_the_worst_product_against_its_sides_mean_tone(samples, bins, case):
    lo = 4 * samples
    f1, f2 = bins
    low, high = 2 * f1 - f2, 2 * f2 - f1
    wave = np.zeros(samples * P)
    places = {}
    for side, sign in (("usb", 1), ("lsb", -1)):
        first, second = case[side]
        wave += tone(samples, lo + sign * f1, first, 0.4) + tone(samples, lo + sign * f2, second, 1.3)
        mean = (first + second) / 2
        places[f"{side}_low"], places[f"{side}_high"] = (lo + sign * low, mean), (lo + sign * high, mean)
    for name, dbc in case["spurs"].items():
        where, mean = places[name]
        wave += tone(samples, where, mean * 10 ** (dbc / 20), 2.1)
    measured = spectrum.bins(wave)
    for order in (bins, bins[::-1]):
        worst, table = spectrum.imd3(measured, lo, *order)
        for name, dbc in case["spurs"].items():
            assert table[name] == pytest.approx(dbc, abs=0.05), name
        assert worst == pytest.approx(max(case["spurs"].values()), abs=0.05)
    assert spectrum.find_tones(measured, lo, 2, samples // 2 - 1) == sorted(bins)


# CLK PHASE

def test_clk_phase_puts_data_a_quarter_lo_period_from_the_lo():
    # the first cut's delays give its placement, 0.861 ns
    assert record.clk_phase(0.252e-9, 0.117e-9, 0.133e-9) == pytest.approx(0.861e-9, abs=2e-12)
    for lo, gate, latch in [(0.30e-9, 0.10e-9, 0.20e-9), (0.45e-9, 0.16e-9, 0.12e-9), (0.2e-9, 0.3e-9, 0.3e-9)]:
        tclk0 = record.clk_phase(lo, gate, latch)
        assert tclk0 >= record.EARLIEST_CLK0
        assert record.lo_edge_distance(tclk0, lo, gate, latch) == pytest.approx(record.T_LO / 4, abs=1e-15)
        assert record.lo_edge_distance(tclk0 + 0.1e-9, lo, gate, latch) == pytest.approx(record.T_LO / 4 - 0.1e-9, abs=1e-15)


def test_mean_from_an_integrated_charge():
    # 0.4 uA into 1 pF for 88.9 ns: 35.6 mV; a ripple that ends where it starts adds nothing.
    t = np.linspace(0, 300e-9, 30001)
    charge_v = 0.4e-6 * t / 1e-12 + 0.05 * np.sin(2 * np.pi * t / record.TS)
    start, stop = 300e-9 - 20 * record.TS, 300e-9
    assert powerdown.mean_from_charge(t, charge_v, start, stop) == pytest.approx(0.4e-6, rel=1e-4)


class _Plot(dict):
    def __init__(self, scale, **waves):
        super().__init__({f"i({name})": wave for name, wave in waves.items()})
        self.scale = scale


def test_reference_current_settled_and_refused():
    stop = record.POWERDOWN["stop"]
    t = np.linspace(0, stop, 30001)
    # a reference gated to 0.3 nA, its pin's charge long gone
    level = powerdown.reference_current(_Plot(t, vairef=np.full(t.shape, 0.3e-9)))
    assert level[0] == pytest.approx(0.3e-9) and level[1] == pytest.approx(0.3e-9)
    # the whole 50 uA left running is a figure too, not a refusal
    assert powerdown.reference_current(_Plot(t, vairef=np.full(t.shape, 50e-6)))[0] == pytest.approx(50e-6)
    # still falling through the two windows: refused
    falling = 50e-6 * np.exp(-t / 40e-9)
    with pytest.raises(powerdown.PowerdownError, match="not settled"):
        powerdown.reference_current(_Plot(t, vairef=falling))
    # a run too short for the windows: refused
    with pytest.raises(powerdown.PowerdownError, match="does not hold"):
        powerdown.reference_current(_Plot(t[t < stop / 2], vairef=np.zeros((t < stop / 2).sum())))
