# Times in seconds. LO = 4 Fs, so a record of N samples holds 4 N LO periods and the LO sits on bin 4 N.
import itertools

import numpy as np

FS = 225e6
TS = 1 / FS
F_LO = 4 * FS
T_LO = 1 / F_LO
FULL_SCALE = 255
POINTS_PER_SAMPLE = 256          # uniform resampling: 57.6 GS/s, far above 2 x (F_LO + Fs)
LOAD_OHMS = 100.0                # the balun's load

# Bench sources: edges and phases. The ideal sources drive kit cells (benches/drivers.sp), and the
# cells drive the pins, so the ramps below are those at the cells' inputs.
LO_EDGE = 50e-12                 # LO source ramp (0 to 100%) into each clkinv_4
CLK_EDGE = 60e-12                # CLK source ramp into the clkinv_8
D_EDGE = 60e-12                  # D source ramp into each inv_1
PD_EDGE = 60e-12                 # PD source ramp into the buf_8: at 100 ps its corners met the LO's and stalled ngspice
# Driver delays at tt, source mid-ramp to pin mid-rail, measured in the channel (sideband at tt):
CLK_DRIVER = 0.058e-9            # clkinv_8 into CLK; the CLK source leads by it, so tclk0 is at the pin
D_DRIVER = 0.070e-9              # inv_1 into a latch's D; the D sources lead by it
T_CQ = 0.35e-9                   # decoder clock-to-output after CK rise at the D pin, tt (the static and powerdown sources)
T_GATE = 0.132e-9                # CLK pin rise to CK rise through pacmix_clkgate at tt, CK loaded

# DECODER IN THE DECKS
# The d_cosim decoder (benches/decoder.sp) has no delay of its own: its output delay is the flow's
# clock-to-output less the CK bridge's and the inv_1 drivers' shares, so that D crosses at CK rise plus
# the clock-to-output on average. inv_1's share is the mean of its two delays in the channel at tt (D
# rising 187 ps through its weak pull-up, falling 73 ps; celledge, CK rise to the D pin less the
# bridges), scaled for the slow and fast Liberty picks by a lone inv_1 into 25 fF (ss 1.71 V 85 C
# 1.47x, ff 1.89 V 85 C 0.73x of tt).
INV1_SHARE = 0.130e-9
INV1_SHARE_SS = 0.191e-9
INV1_SHARE_FF = 0.095e-9
CK_BRIDGE = 1e-12                # adc bridge from v(ck); its input is sampled at the time steps (20 ps at most)
# Retiming latch's window for D (the latchtiming bench, doc/decoder.md): setup 178, 227 and 145 ps
# at tt, ss_hot and ff_hot, taken before CK fall at its worst; hold -86 to -138 ps against CK rise,
# so D may move right after the latch closes: 0.10 ns after CKB fall is kept as a margin.
LATCH_SETUP = 0.227e-9
LATCH_HOLD = 0.10e-9

# CLK PHASE
# The cells' data edges (Q/QB crossings) must fall a quarter LO period from the nearest LOP/LON
# crossing at tt (design review R6). They follow CLK fall by the clock gate (CLK fall to CK fall)
# and a latch (CK fall to the Q/QB crossing, through the gate's CKB inverter); the LO crossings
# follow the LO source by its driver cell and pacmix_lodrv. The three delays below are measured at
# tt in the channel: after any change to the clock gate, latch, LO driver or bench drivers, run
# sideband at tt (it saves LOP, LON, CLK, CK, Q7 and QB7), then `python3 -m pacmix.record placement
# RAW 1.8` on its raw file prints them and the T_CLK0 they give; set them here and remake the
# stimuli.
LO_TO_CELLS = 0.3047e-9          # LO source mid-ramp to the cells' LOP/LON crossing
CLK_FALL_TO_CK_FALL = 0.1258e-9  # CLK pin fall to CK fall
CK_FALL_TO_DATA = 0.1956e-9      # CK fall to the cells' Q/QB crossing
EARLIEST_CLK0 = 0.8e-9           # room for the drivers' leads before the first CLK rise


def clk_phase(lo_to_cells=None, clk_fall_to_ck_fall=None, ck_fall_to_data=None, earliest=EARLIEST_CLK0):
    """First CLK rise at the pin (mid-rail) that puts the cells' data edges T_LO/4 from the LO edges.

    LO edges reach the cells at LO_EDGE/2 + lo_to_cells + k T_LO/2; period n's data edge at
    tclk0 + (n + 1/2) TS + clk_fall_to_ck_fall + ck_fall_to_data. Any whole number of half LO
    periods keeps the distance, so the earliest time at or after `earliest` is taken.
    """
    lo = LO_TO_CELLS if lo_to_cells is None else lo_to_cells
    gate = CLK_FALL_TO_CK_FALL if clk_fall_to_ck_fall is None else clk_fall_to_ck_fall
    latch = CK_FALL_TO_DATA if ck_fall_to_data is None else ck_fall_to_data
    half = T_LO / 2
    base = np.mod(LO_EDGE / 2 + lo + T_LO / 4 - TS / 2 - gate - latch, half)
    return float(base + half * np.ceil((earliest - base) / half - 1e-9))


def lo_edge_distance(tclk0, lo_to_cells=None, clk_fall_to_ck_fall=None, ck_fall_to_data=None):
    """Distance from the cells' data edge to the nearest LO edge, for a CLK phase (T_LO/4 at best)."""
    lo = LO_TO_CELLS if lo_to_cells is None else lo_to_cells
    gate = CLK_FALL_TO_CK_FALL if clk_fall_to_ck_fall is None else clk_fall_to_ck_fall
    latch = CK_FALL_TO_DATA if ck_fall_to_data is None else ck_fall_to_data
    data = tclk0 + TS / 2 + gate + latch
    offset = np.mod(data - LO_EDGE / 2 - lo, T_LO / 2)
    return float(min(offset, T_LO / 2 - offset))


T_CLK0 = clk_phase()


def crossings(t, wave, level=0.0, rising=None):
    """Times at which `wave` crosses `level` (rising, falling or either), by linear interpolation."""
    t, wave = np.asarray(t, float), np.asarray(wave, float) - level
    up = (wave[:-1] < 0) & (wave[1:] >= 0)
    down = (wave[:-1] >= 0) & (wave[1:] < 0)
    index = np.nonzero(up if rising else down if rising is False else up | down)[0]
    return t[index] - wave[index] * (t[index + 1] - t[index]) / (wave[index + 1] - wave[index])


def placement_delays(t, lop, lon, clk, ck, q, qb, vdd, after=20e-9):
    """The three delays of the CLK placement from a channel run (LOP, LON, Q, QB of one cell), each
    the median after `after`: (lo_to_cells, clk_fall_to_ck_fall, ck_fall_to_data)."""
    lo = crossings(t, np.asarray(lop) - np.asarray(lon))
    lo = lo[lo > after]
    lo_to_cells = float(np.median(np.mod(lo - LO_EDGE / 2, T_LO / 2)))
    clk_falls = crossings(t, clk, vdd / 2, rising=False)
    ck_falls = crossings(t, ck, vdd / 2, rising=False)
    data = crossings(t, np.asarray(q) - np.asarray(qb))
    gate, latch = [], []
    for fall in clk_falls[clk_falls > after]:
        following = ck_falls[ck_falls > fall]
        if following.size:
            gate.append(following[0] - fall)
            edges = data[(data > following[0]) & (data < following[0] + TS / 2)]
            if edges.size:
                latch.append(edges[0] - following[0])
    if not gate or not latch:
        raise ValueError("the run holds no CLK fall followed by a CK fall and a data edge")
    return lo_to_cells, float(np.median(gate)), float(np.median(latch))


def clk_after_lo(t, lo_p, lo_n, clk, vdd, after=20e-9):
    """CLK's phase against the LO at the pins: the median time from the latest LO_P or LO_N mid-rail
    crossing to each CLK rise through mid-rail after `after` (0 to T_LO/2)."""
    lo = np.sort(np.concatenate([crossings(t, lo_p, vdd / 2), crossings(t, lo_n, vdd / 2)]))
    rises = crossings(t, clk, vdd / 2, rising=True)
    rises = rises[rises > after]
    latest = np.searchsorted(lo, rises, side="right") - 1
    between = (latest >= 0) & (latest < lo.size - 1)
    if not between.any():
        raise ValueError("the run holds no CLK rise between two LO pin crossings")
    return float(np.median(rises[between] - lo[latest[between]]))


# Benches (samples are CLK periods).
SIDEBAND = {"settle": 3, "record": 32, "bin": 3}
# Bins and phases from search_twotone (python3 -m pacmix.record): ideal codes give -70.5 dBc.
TWOTONE = {"settle": 16, "record": 64, "dbfs": -6.0, "bins": (11, 12), "phases": (3.1916, 2.0135)}
# One settling sample and 8 LO periods per code: in a feedthrough run at tt with 3 and 4, the LO bin over
# each single sample was within 0.03 dB of its settled level from the second sample after the code
# reached the cells (mid-scale -47.13 against -47.10 dBm; full scale -0.985 against -0.978 dBm).
FEEDTHROUGH = {"settle": 1, "record": 2, "codes": (128, 255)}
CELLEDGE = {"settle": 3, "record": 4, "codes": (112, 143)}      # unary cell 7 toggles every sample
# Model bench: a short full-channel sideband as the transistors' reference (settling and record samples,
# tone bin), the model's time steps a sample and how many it averages a point, and its long two-tone
# record. The long record's bins are odd, so its quantization error spreads over every bin, and come
# from search_long_twotone (python3 -m pacmix.record long): ideal codes give -89.0 dBc. Every cell shares
# one commutation waveform, so coarse steps alias the LO's harmonics onto the tones and the products
# alike: at 32 steps a sample the long IMD3 read within 0.005 dB of 128 (nominal and two sets of unit
# errors, tt), in a quarter of the time. The edges run (cells' data and LO crossings) stops edges_stop
# samples after the first CLK rise, past the second data edge.
MODEL = {"settle": 2, "record": 8, "bin": 1, "points": 256, "decimate": 4, "edges_stop": 4.2,
         "long_record": 8192, "long_points": 32, "long_decimate": 1, "long_bins": (1423, 1545),
         "sets": 30, "seed": 20261221}
# Static levels: codes 0 to 255 in order, each held "hold" with the LO static and CLK low, the D
# sources ramping over "ramp" centred on each edge; code 0 from the operating point until the
# first edge at "first". The deck steps by backward Euler with its truncation-error control off, so
# each hold is a pseudo-transient that converges on the code's operating point, and the level at
# its end is the settled one: at tt within 1 uV of holds of 1 ms. A level must agree within
# "settled_lsb" with the level "check" before it, or the record is refused. Holds of 100 ns lagged
# by up to 13 uV.
STATIC = {"hold": 1e-6, "first": 1e-6, "ramp": 0.5e-6, "check": 0.1e-6, "settled_lsb": 0.002}
# The reference (PD low throughout) is periodic at code 255 once its network has settled, so a short
# run gives it: its level is its mean envelope from settle to reference_stop.
WAKEUP = {"pd_fall": 20e-9, "stop": 340e-9, "code": 255, "tolerance": 0.01,
          "reference_stop": 40e-9, "reference_settle": 15e-9, "off_fraction": 0.1}
# CODE keeps changing in power-down (fixed-seed random codes at 225 MS/s), as the baseband goes on sending.
# PD is high from t = 0, since the nodes that power-down leaves floating take microseconds to settle
# after PD rises. A short second analysis parks CK: PD rises in the middle of CLK low after "lead"
# active CLK periods, and the run stops "park_stop" later.
# The decoder's own analysis (no LO) keeps PD high and CODE changing "code_delay" after each CLK rise,
# and stops at "decoder_stop", two windows past a few periods of lead.
POWERDOWN = {"stop": 300e-9, "periods": 20, "seed": 20261219, "lead": 2, "park_stop": 3e-9,
             "decoder_stop": 200e-9, "code_delay": 1e-9}


# CODE timing at the pins (codelimits): CODE flips between 127 and 128 every sample, the first "lead"
# samples with its edge half a period from CLK rise, then one step a sample, starting "before" steps
# inside the stated limit and running "beyond" steps past the point where the other limit makes a
# wrong code certain. The first CLK rise at the pin is at "first_rise". CODE_DRIVER is inv_1's
# delay into a decoder input at tt; the post measures the pins' crossings instead.
CODELIMITS = {"codes": (127, 128), "step": 25e-12, "lead": 2, "before": 2, "beyond": 2, "first_rise": 3e-9}
CODE_DRIVER = 0.040e-9


def powerdown_pd_rise():
    """PD rises (at its source) in the middle of CLK low, after POWERDOWN["lead"] active periods."""
    return T_CLK0 + (POWERDOWN["lead"] + 0.75) * TS


# A code reaches the cells three half-periods after two CK rises: each stimulus runs this many
# periods past its record, so the record holds only the periodic sequence (no held last word).
PIPELINE = 3


def sideband_codes():
    n = np.arange(SIDEBAND["settle"] + SIDEBAND["record"] + PIPELINE)
    sine = np.sin(2 * np.pi * SIDEBAND["bin"] * n / SIDEBAND["record"])
    return np.round(FULL_SCALE / 2 + FULL_SCALE / 2 * sine).astype(int)


def model_codes(settle=None, record=None, tone_bin=None):
    settle = MODEL["settle"] if settle is None else settle
    record = record or MODEL["record"]
    n = np.arange(settle + record + PIPELINE)
    sine = np.sin(2 * np.pi * (tone_bin or MODEL["bin"]) * n / record)
    return np.round(FULL_SCALE / 2 + FULL_SCALE / 2 * sine).astype(int)


def long_twotone_codes(bins=None, phases=None, record=None, settle=1):
    """The model's long two-tone record: the header's phases and level, the long bins."""
    return twotone_codes(bins or MODEL["long_bins"], phases, settle, record or MODEL["long_record"])


def twotone_codes(bins=None, phases=None, settle=None, record=None):
    bins = bins or TWOTONE["bins"]
    phases = phases if phases is not None else TWOTONE["phases"]
    settle = TWOTONE["settle"] if settle is None else settle
    record = record or TWOTONE["record"]
    amplitude = FULL_SCALE / 2 * 10 ** (TWOTONE["dbfs"] / 20)
    n = np.arange(settle + record + PIPELINE)
    wave = sum(np.sin(2 * np.pi * f * n / record + p) for f, p in zip(bins, phases))
    return np.clip(np.round(FULL_SCALE / 2 + amplitude * wave), 0, FULL_SCALE).astype(int)


def ideal_imd3(codes, record, bins, settle=0):
    """IMD3 (dBc) of ideal codes through an ideal zero-order hold and square LO, over the record."""
    from . import spectrum

    points = record * POINTS_PER_SAMPLE
    t = settle * TS + np.arange(points) * (record * TS) / points
    half = TS / POINTS_PER_SAMPLE / 2           # edges between grid points, so rounding cannot move them
    data_times = np.arange(len(codes)) * TS + half
    wave = spectrum.ideal_output(t, codes, data_times, T_LO, T_LO / 8 + half)
    return spectrum.imd3(spectrum.bins(wave), 4 * record, *bins)


def search_twotone(record=64, step=np.pi / 16):
    """The generator of TWOTONE's bins and phases: the pair and start phases whose ideal codes give
    the lowest IMD3, by the code DFT with the hold's sinc weighting. Run `python3 -m pacmix.record`."""
    n = np.arange(record)
    amplitude = FULL_SCALE / 2 * 10 ** (TWOTONE["dbfs"] / 20)
    best = (0.0, None)
    for f1 in range(3, 13):
        for f2 in range(f1 + 1, f1 + 5):
            low, high = 2 * f1 - f2, 2 * f2 - f1
            if low < 1 or high > record // 2 - 1:
                continue
            # Phases off the grid of pi/16 (and rounded as stored), so no code sits on a rounding tie.
            for p1, p2 in itertools.product(np.round(np.arange(0, 2 * np.pi, step) + 0.05, 4), repeat=2):
                codes = np.round(FULL_SCALE / 2 + amplitude * (np.sin(2 * np.pi * f1 * n / record + p1) + np.sin(2 * np.pi * f2 * n / record + p2)))
                spec = np.abs(np.fft.rfft(codes)) * np.sinc(np.arange(record // 2 + 1) / record)
                worst = 20 * np.log10(max(spec[low], spec[high]) / ((spec[f1] + spec[f2]) / 2))
                if worst < best[0]:
                    best = (worst, (f1, f2, float(p1), float(p2)))
    return best


def search_long_twotone(record=None, near=None, span=16):
    """The generator of MODEL's long bins: odd pairs near the header's tones scaled to the long record,
    at the header's phases, with the lowest code-DFT IMD3."""
    record = record or MODEL["long_record"]
    scale = record // TWOTONE["record"]
    near = near or tuple(scale * f for f in TWOTONE["bins"])
    n = np.arange(record)
    best = (0.0, None)
    for f1 in range(near[0] - span + 1, near[0] + span, 2):
        for f2 in range(near[1] - span + 1, near[1] + span, 2):
            codes = twotone_codes((f1, f2), TWOTONE["phases"], 0, record)[:record]
            spec = np.abs(np.fft.rfft(codes)) * np.sinc(np.arange(record // 2 + 1) / record)
            worst = 20 * np.log10(max(spec[2 * f1 - f2], spec[2 * f2 - f1]) / ((spec[f1] + spec[f2]) / 2))
            if worst < best[0]:
                best = (worst, (f1, f2))
    return best


def main(argv):
    """`python3 -m pacmix.record`: the two-tone search; `python3 -m pacmix.record placement RAW VDD`:
    the CLK placement's delays from a channel run that saved lop, lon, clk, ck, q7 and qb7, and CLK's
    phase against the LO at the pins where it saved lo_p and lo_n too."""
    if len(argv) > 1 and argv[1] == "long":
        worst, bins = search_long_twotone()
        print(f"long bins {bins}: code-DFT IMD3 {worst:.1f} dBc")
        return
    if len(argv) > 1 and argv[1] == "placement":
        from . import raw
        plot = raw.plot(argv[2], "transient")
        delays = placement_delays(plot.scale, plot["v(xdut.lop)"], plot["v(xdut.lon)"], plot["v(clk)"], plot["v(ck)"],
                                  plot["v(xdut.q7)"], plot["v(xdut.qb7)"], float(argv[3]))
        names = ("LO_TO_CELLS", "CLK_FALL_TO_CK_FALL", "CK_FALL_TO_DATA")
        for name, value in zip(names, delays):
            print(f"{name} = {value * 1e9:.4f} ns")
        tclk0 = clk_phase(*delays)
        print(f"T_CLK0 = {tclk0 * 1e9:.4f} ns (now {T_CLK0 * 1e9:.4f} ns); data edges "
              f"{lo_edge_distance(T_CLK0, *delays) * 1e12:.0f} ps from the LO edges with the present T_CLK0")
        if "v(lo_p)" in plot.data:
            phase = clk_after_lo(plot.scale, plot["v(lo_p)"], plot["v(lo_n)"], plot["v(clk)"], float(argv[3]))
            print(f"CLK rise at the pin {phase * 1e12:.1f} ps after the latest LO_P or LO_N crossing at the pins "
                  f"({(T_LO / 2 - phase) * 1e12:.1f} ps before the next)")
        return
    worst, (f1, f2, p1, p2) = search_twotone()
    print(f"bins ({f1}, {f2}), phases ({p1}, {p2}): code-DFT IMD3 {worst:.1f} dBc")
    codes = twotone_codes((f1, f2), (p1, p2))
    print(f"ideal hold and LO: {ideal_imd3(codes, TWOTONE['record'], (f1, f2), TWOTONE['settle'])[0]:.1f} dBc")


if __name__ == "__main__":
    import sys
    main(sys.argv)
