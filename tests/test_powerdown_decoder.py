import numpy as np
import pytest

from pacmix import raw, record, stimulus
from pacmix.post import powerdown


def integrated(first_ua, second_ua, stop):
    """A 1 pF integrator's voltage for first_ua over the window before the last and second_ua over the last."""
    period = record.POWERDOWN["periods"] * record.TS
    t = np.linspace(0, stop, 20001)
    current = np.where(t < stop - period, first_ua, second_ua) * 1e-6
    return t, np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(t))]) / 1e-12


def decoder_plot(supply_ua, pins_ua):
    stop = record.POWERDOWN["decoder_stop"]
    t, supply = integrated(*supply_ua, stop)
    _, pins = integrated(*pins_ua, stop)
    return raw.Plot("t", "Transient Analysis", "real", ["time", "v(qdec)", "v(qdecpins)"],
                    {"time": t, "v(qdec)": supply, "v(qdecpins)": pins})


def test_decoder_part_adds_its_supply_and_pins():
    # the supply ammeter reads positive while VDD feeds the decoder: 0.30 uA; the pins 0.02 uA
    (supply, inputs, total), earlier = powerdown.decoder_part(decoder_plot((0.31, 0.30), (0.02, 0.02)))
    assert supply == pytest.approx(0.30e-6, rel=1e-3)
    assert inputs == pytest.approx(0.02e-6, rel=1e-3)
    assert total == pytest.approx(0.32e-6, rel=1e-3)
    assert earlier == pytest.approx(0.33e-6, rel=1e-3)


def test_decoder_part_still_moving_is_refused():
    with pytest.raises(powerdown.PowerdownError, match="not settled"):
        powerdown.decoder_part(decoder_plot((3.0, 1.5), (0.0, 0.0)))


def test_decoder_codes_flip_at_the_inputs_of_inverting_drivers():
    codes = [0, 255] * 40
    lines = stimulus.powerdown_code_lines(codes)
    assert lines[2].startswith(".param tstop_decoder=")
    first = lines[3]
    # bit 0 low first, so its inv_1 input starts at the supply and falls at the first edge
    assert first.startswith("VC0 cin0 0 pwl(\n+ 0 {vdd}")
    edge = record.T_CLK0 + record.TS + record.POWERDOWN["code_delay"] - record.CODE_DRIVER - record.D_EDGE / 2
    assert f"{edge:.6e} {{vdd}} {edge + record.D_EDGE:.6e} 0" in first
    with pytest.raises(stimulus.StimulusError):
        stimulus.powerdown_code_lines(codes[:5])
