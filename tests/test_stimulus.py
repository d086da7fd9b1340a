import numpy as np
import pytest

from pacmix import record, stimulus
from pacmix.post import static

VDD = 1.8


def ck_wave(t, first_rise=1e-9, gate=0.1e-9):
    phase = np.mod(t - first_rise - gate, record.TS) / record.TS
    return np.where(phase < 0.5, VDD, 0.0)


def d_wave(t, edge_at):
    return np.where(t < edge_at, 0.0, VDD)


def test_edge_inside_ck_high_passes():
    t = np.linspace(0, 20e-9, 20001)
    good = d_wave(t, 1e-9 + record.TS + 0.45e-9)
    assert stimulus.edges_while_ck_low(t, ck_wave(t), [good], VDD) == []
    stimulus.require_retiming(t, ck_wave(t), [good], VDD)


def test_misaligned_stimulus_is_refused():
    # An edge placed on the RTL's own time base, 3 ns after CLK rise, lands while CK is low.
    t = np.linspace(0, 20e-9, 20001)
    bad = d_wave(t, 1e-9 + record.TS + 3.0e-9)
    with pytest.raises(stimulus.StimulusError, match="while CK is low"):
        stimulus.require_retiming(t, ck_wave(t), [bad], VDD)


def test_generator_refuses_an_offset_outside_ck_high():
    stimulus.check_edges(record.T_GATE + record.T_CQ)
    with pytest.raises(stimulus.StimulusError):
        stimulus.check_edges(record.TS / 2 + 0.5e-9)


def test_code_of_a_decoder_word():
    word = np.zeros(stimulus.BITS, dtype=int)
    word[:9] = 1          # thermometer count 9
    word[15:] = [1, 0, 1, 1]
    assert stimulus.code_of(word) == 9 * 16 + 13


def test_static_staircase_words_are_the_decoders_outputs(tmp_path):
    words = stimulus.static_words(tmp_path)
    codes = np.arange(256)
    for i in range(15):
        assert list(words[:, i]) == list((codes >> 4) > i), f"T{i}"
    for j in range(4):
        assert list(words[:, 15 + j]) == list((codes >> j) & 1), f"B{j}"
    assert np.array_equal(words, static.decoder_words())


def test_static_staircase_edges_at_each_hold():
    words = np.zeros((4, stimulus.BITS), dtype=int)
    words[1::2, 15] = 1          # B0 toggles at every code
    hold, ramp = 2e-9, 0.5e-9
    line = stimulus.pwl_lines(words, hold, "{tfirst-thold}", ramp)[15]
    for n in (1, 2, 3):
        assert f"{n * hold - ramp / 2:.6e}" in line and f"{n * hold + ramp / 2:.6e}" in line
    assert line.startswith("VD15 din15 0 pwl(\n+ 0 {vdd}") and line.endswith("td={tfirst-thold}")
