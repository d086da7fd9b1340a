"""The one header of record lengths, tone bins, phases and bench timing. Decks get these numbers
through `make stimuli`, which writes them as .param lines beside each bench's data sources; post
scripts and tests import them from here.

Times in seconds. Fs = 225 MS/s, LO = 4 Fs = 900 MHz, so every record of N samples holds 4 N LO
periods and the LO sits exactly on bin 4 N.
"""

import itertools

import numpy as np

FS = 225e6
TS = 1 / FS
F_LO = 4 * FS
T_LO = 1 / F_LO
FULL_SCALE = 255
POINTS_PER_SAMPLE = 256          # uniform resampling: 57.6 GS/s, far above 2 x (F_LO + Fs)
LOAD_OHMS = 100.0                # the balun's load

# Bench sources: edges and phases.
LO_EDGE = 50e-12                 # LO_P / LO_N ramp (0 to 100%) from the bench
CLK_EDGE = 60e-12                # CLK ramp (0 to 100%)
D_EDGE = 60e-12                  # ramp of each decoder output D[18:0]
T_CQ = 0.35e-9                   # decoder clock-to-output after CK rise, tt (a deck parameter)
T_GATE = 0.13e-9                 # CLK rise to CK rise through pacmix_clkgate at tt (129 ps measured)
# CLK phase: the first CLK rise (mid-ramp). Measured in the first-cut channel at tt (a celledge run
# with LOP, LON, CK, Q7 and QB7 saved): LO_P edge to the LOP/LON crossing 252 ps, CLK fall to CK fall
# 117 ps, CK fall to the Q/QB crossing 133 ps. With T_CLK0 = 0.861 ns the cells' data edges fall
# 278 ps (a quarter LO period) from the nearest LO edge at tt (design review R6).
T_CLK0 = 0.861e-9

# Benches (samples are CLK periods).
SIDEBAND = {"settle": 8, "record": 32, "bin": 3}
# Bins and phases from search_twotone (python3 -m pacmix.record): ideal codes give -70.5 dBc.
TWOTONE = {"settle": 16, "record": 64, "dbfs": -6.0, "bins": (11, 12), "phases": (3.1916, 2.0135)}
FEEDTHROUGH = {"settle": 3, "record": 4, "codes": (128, 255)}   # 13.3 ns settling + 16 LO periods per code
CELLEDGE = {"settle": 4, "record": 8, "codes": (112, 143)}      # unary cell 7 toggles every sample
WAKEUP = {"pd_fall": 20e-9, "stop": 400e-9, "code": 255, "tolerance": 0.01}
# CODE keeps changing in power-down (fixed-seed random codes at 225 MS/s), as the baseband goes on sending.
POWERDOWN = {"stop": 300e-9, "periods": 20, "seed": 20261219}
# A code reaches the cells three half-periods after two CK rises: each stimulus runs this many
# periods past its record, so the record holds only the periodic sequence (no held last word).
PIPELINE = 3


def sideband_codes():
    n = np.arange(SIDEBAND["settle"] + SIDEBAND["record"] + PIPELINE)
    sine = np.sin(2 * np.pi * SIDEBAND["bin"] * n / SIDEBAND["record"])
    return np.round(FULL_SCALE / 2 + FULL_SCALE / 2 * sine).astype(int)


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


if __name__ == "__main__":
    worst, (f1, f2, p1, p2) = search_twotone()
    print(f"bins ({f1}, {f2}), phases ({p1}, {p2}): code-DFT IMD3 {worst:.1f} dBc")
    codes = twotone_codes((f1, f2), (p1, p2))
    print(f"ideal hold and LO: {ideal_imd3(codes, TWOTONE['record'], (f1, f2), TWOTONE['settle'])[0]:.1f} dBc")
