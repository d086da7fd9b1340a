"""noise: output noise density at the balun load near the carrier (880 to 920 MHz), LO static, code
128, from .noise; as power into the 100 ohm load per hertz (noise_dbm_hz)."""

import numpy as np

from .. import raw, record
from . import fail, figure, folder, run


def main():
    plots = [one for one in raw.read(folder() / "noise.raw") if "noise spectral" in one.name.lower()]
    if not plots:
        fail("noise.raw holds no noise spectrum")
    plot = plots[-1]
    frequency, density = plot.scale.real, np.abs(plot["onoise_spectrum"])
    band = (frequency >= 880e6) & (frequency <= 920e6)
    if band.sum() < 3:
        fail("the noise spectrum does not cover 880 to 920 MHz")
    power = float(np.mean(density[band] ** 2)) / record.LOAD_OHMS
    figure("noise_dbm_hz", 10 * np.log10(power / 1e-3))


if __name__ == "__main__":
    run(main)
