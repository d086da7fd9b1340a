# An estimate, since ngspice has no periodic noise analysis. The baseband current is the
# differential output noise at the offset over the outputs' transimpedance there, so it also
# carries the loads' own baseband noise, which the LO does not translate: an overestimate.
import numpy as np

from .. import raw, record
from . import fail, figure, folder, run

CONVERSION_GAIN = 2 / np.pi


def translated_density(baseband_v2, baseband_ohms, carrier_ohms, gain=CONVERSION_GAIN):
    """Density (V^2/Hz) at the load of baseband noise translated to the carrier: the baseband
    current noise (baseband_v2 / |baseband_ohms|^2) times gain^2 times |carrier_ohms|^2."""
    current = np.asarray(baseband_v2, float) / np.abs(np.asarray(baseband_ohms)) ** 2
    return current * gain ** 2 * np.abs(np.asarray(carrier_ohms)) ** 2


def density_dbm_hz(v2, ohms=record.LOAD_OHMS):
    """Mean of a voltage density (V^2/Hz) at the load as power into `ohms`, in dBm/Hz."""
    power = float(np.mean(v2)) / ohms
    if not np.isfinite(power) or power <= 0:
        raise ValueError(f"the noise power {power} is not a positive number")
    return 10 * np.log10(power / 1e-3)


def main():
    plots = raw.read(folder() / "noise.raw")
    spectra = [one for one in plots if "noise spectral" in one.name.lower()]
    responses = [one for one in plots if one.name.lower().startswith("ac")]
    if len(spectra) != 2 or len(responses) != 2:
        fail(f"noise.raw holds {len(spectra)} noise spectra and {len(responses)} AC plots, not 2 and 2")
    carrier, baseband = spectra
    baseband_ac, carrier_ac = responses
    frequency = carrier.scale.real
    band = (frequency >= 880e6) & (frequency <= 920e6)
    if band.sum() < 3 or len(carrier_ac.scale) != len(frequency) or not np.allclose(carrier_ac.scale.real, frequency):
        fail("the carrier noise and its transimpedance do not cover 880 to 920 MHz on one grid")
    static_v2 = np.abs(carrier["onoise_spectrum"][band]) ** 2
    offsets = np.clip(np.abs(frequency[band] - record.F_LO), baseband.scale.real[0], baseband.scale.real[-1])
    baseband_v2 = np.interp(offsets, baseband.scale.real, np.abs(baseband["onoise_spectrum"]) ** 2)
    baseband_ohms = np.interp(offsets, baseband_ac.scale.real, np.abs(baseband_ac["v(outp)"] - baseband_ac["v(outn)"]))
    translated_v2 = translated_density(baseband_v2, baseband_ohms, carrier_ac["v(load)"][band])
    figure("noise_static_dbm_hz", density_dbm_hz(static_v2))
    figure("noise_translated_dbm_hz", density_dbm_hz(translated_v2))
    figure("noise_dbm_hz", density_dbm_hz(static_v2 + translated_v2))


if __name__ == "__main__":
    run(main)
