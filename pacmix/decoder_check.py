import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import raw, stimulus

PERIOD = 10e-9
EDGE = 50e-12
PD_PERIODS = 2                   # PD high over the first CK rises: outputs cleared, CODE gated
CODES = [0xA5, 0x7F, 0x80, 0x7F, 0xFF, 0x00, 0x5A, 0x80, 0x0F, 0xF0]


def expected_words(pd, codes):
    """D0..D18 after each CK rise: the input register takes CODE gated by PD, the output register
    decodes the input register's previous value, and PD clears both."""
    held, words = 0, []
    for down, code in zip(pd, codes):
        word = [0] * stimulus.BITS if down else thermometer_word(held)
        held = 0 if down else code
        words.append(word)
    return np.array(words, dtype=int)


def thermometer_word(code):
    unary, binary = code >> 4, code & 15
    return [int(unary > i) for i in range(15)] + [(binary >> j) & 1 for j in range(4)]


def clock_points(count):
    """CK parked high while PD is high, low with PD's fall, then rising at each period from PD_PERIODS on."""
    pd_fall = PD_PERIODS * PERIOD - PERIOD / 4
    points = [(0, 1.8), (pd_fall, 1.8), (pd_fall + EDGE, 0)]
    for n in range(PD_PERIODS, count):
        rise = n * PERIOD
        points += [(rise - EDGE, 0), (rise, 1.8), (rise + PERIOD / 2, 1.8), (rise + PERIOD / 2 + EDGE, 0)]
    return [f"{t:.4e} {v}" for t, v in points]


def deck(pd, codes, spice, corner="tt"):
    """The decoder's transistors, CK an ideal clock parked high while PD is high (as the clock gate
    does), CODE changing half a period after each CK rise."""
    root = os.environ["PDK_ROOT"]
    stop = len(codes) * PERIOD + PERIOD / 2
    pd_fall = PD_PERIODS * PERIOD - PERIOD / 4
    lines = ["* decoder transistors: cleared by PD, then codes through",
             f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             f".include {root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
             f".include {spice}",
             "VDD vdd 0 1.8",
             f"VPD pd 0 pwl(0 1.8 {pd_fall:.4e} 1.8 {pd_fall + EDGE:.4e} 0)",
             f"VCK ck 0 pwl({' '.join(clock_points(len(codes)))})"]
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        points = [f"0 {1.8 * levels[0]}"]
        for n in range(1, len(codes)):
            if levels[n] != levels[n - 1]:
                t = n * PERIOD - PERIOD / 2
                points.append(f"{t:.4e} {1.8 * levels[n - 1]} {t + EDGE:.4e} {1.8 * levels[n]}")
        lines.append(f"VC{bit} code{bit} 0 pwl({' '.join(points)})")
    ports = ["ck", "pd"] + [f"code{b}" for b in range(8)] + [f"d{b}" for b in range(stimulus.BITS)]
    lines += [f"XDEC {' '.join(ports)} 0 0 vdd vdd pacmix_decoder",
              f".tran 10p {stop:.4e}",
              ".control",
              "run",
              "write decoder_check.raw v(ck) v(pd) " + " ".join(f"v(d{b})" for b in range(stimulus.BITS)),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_words(t, data, vdd, count):
    """Each output's level half a period after each CK rise; a level between 10% and 90% is refused."""
    samples = (np.arange(count) * PERIOD) + PERIOD / 2 - 2 * EDGE
    words = np.zeros((count, len(data)), dtype=int)
    for bit, wave in enumerate(data):
        levels = np.interp(samples, t, wave) / vdd
        if np.any((levels > 0.1) & (levels < 0.9)):
            raise ValueError(f"D{bit} sits between the rails at a sample")
        words[:, bit] = levels >= 0.5
    return words


def main(argv):
    spice = Path(argv[1]).resolve() if len(argv) > 1 else Path("build/decoder/pacmix_decoder.spice").resolve()
    folder = spice.parent / "check"
    folder.mkdir(parents=True, exist_ok=True)
    pd = [1] * PD_PERIODS + [0] * (len(CODES) - PD_PERIODS)
    (folder / "decoder_check.sp").write_text(deck(pd, CODES, spice))
    done = subprocess.run(["ngspice", "-b", "decoder_check.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"error: ngspice failed (see {folder / 'ngspice.log'})")
        return 1
    try:
        plot = raw.plot(folder / "decoder_check.raw", "transient")
        raw.require_stop(plot, len(CODES) * PERIOD + PERIOD / 2, "the decoder check")
        got = read_words(plot.scale, [plot[f"v(d{b})"] for b in range(stimulus.BITS)], 1.8, len(CODES))
    except (raw.RawError, ValueError) as error:
        print(f"error: {error}")
        return 1
    want = expected_words(pd, CODES)
    wrong = [n for n in range(len(CODES)) if not np.array_equal(got[n], want[n])]
    for n in range(len(CODES)):
        print(f"CK rise {n}: pd {pd[n]} code in {CODES[n]:3d}  out {stimulus.code_of(got[n]):3d}  "
              f"expected {stimulus.code_of(want[n]):3d}{'  WRONG' if n in wrong else ''}")
    print(f"failures = {len(wrong)}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
