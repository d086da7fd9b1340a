import numpy as np
import pytest

from pacmix import record, stimulus
from pacmix.post import static

VDD = 1.8


FIRST_RISE = 1e-9
GATE = 0.1e-9           # CLK rise to CK rise
CKB_DELAY = 0.03e-9     # CK to CKB through the clock gate's inverter


def ck_wave(t, first_rise=FIRST_RISE, gate=GATE):
    phase = np.mod(t - first_rise - gate, record.TS) / record.TS
    return np.where((t >= first_rise + gate) & (phase < 0.5), VDD, 0.0)


def ckb_wave(t):
    return VDD - ck_wave(t - CKB_DELAY)


def d_wave(t, edge_at):
    return np.where(t < edge_at, 0.0, VDD)


def ck_rise(n):
    return FIRST_RISE + GATE + n * record.TS


T = np.linspace(0, 20e-9, 200001)


def test_edge_inside_the_latch_window_passes():
    good = d_wave(T, ck_rise(1) + 0.45e-9)
    assert stimulus.retiming_violations(T, ck_wave(T), ckb_wave(T), [good], VDD) == []
    stimulus.require_retiming(T, ck_wave(T), ckb_wave(T), [good, np.full_like(T, VDD)], VDD)


def test_edge_30ps_after_ck_rise_is_refused():
    # 30 ps after CK rise is at CKB's fall, inside the latch's hold
    bad = d_wave(T, ck_rise(1) + 0.03e-9)
    with pytest.raises(stimulus.StimulusError, match="hold"):
        stimulus.require_retiming(T, ck_wave(T), ckb_wave(T), [bad], VDD)


def test_edge_just_inside_the_hold_is_refused_and_just_outside_passes():
    closed = ck_rise(1) + CKB_DELAY
    late = d_wave(T, closed + record.LATCH_HOLD + 5e-12)
    early = d_wave(T, closed + record.LATCH_HOLD - 5e-12)
    assert stimulus.retiming_violations(T, ck_wave(T), ckb_wave(T), [late], VDD) == []
    assert len(stimulus.retiming_violations(T, ck_wave(T), ckb_wave(T), [early], VDD)) == 1


def test_edge_close_to_ck_fall_is_refused():
    fall = ck_rise(1) + record.TS / 2
    bad = d_wave(T, fall - record.LATCH_SETUP + 20e-12)
    fine = d_wave(T, fall - record.LATCH_SETUP - 20e-12)
    with pytest.raises(stimulus.StimulusError, match="setup"):
        stimulus.require_retiming(T, ck_wave(T), ckb_wave(T), [bad], VDD)
    stimulus.require_retiming(T, ck_wave(T), ckb_wave(T), [fine], VDD)


def test_misaligned_stimulus_is_refused():
    # an edge on the RTL's own time base, 3 ns after CLK rise, lands while CK is low
    bad = d_wave(T, FIRST_RISE + record.TS + 3.0e-9)
    with pytest.raises(stimulus.StimulusError, match="setup"):
        stimulus.require_retiming(T, ck_wave(T), ckb_wave(T), [bad], VDD)


def test_edge_before_the_latches_close_is_refused():
    bad = d_wave(T, 0.5e-9)
    with pytest.raises(stimulus.StimulusError, match="first closed"):
        stimulus.require_retiming(T, ck_wave(T), ckb_wave(T), [bad], VDD)


def test_latches_closed_from_the_start_take_an_early_edge():
    parked_ck, parked_ckb = np.where(T < 5e-9, VDD, ck_wave(T)), np.where(T < 5e-9, 0.0, ckb_wave(T))
    early = d_wave(T, 0.4e-9)
    stimulus.require_retiming(T, parked_ck, parked_ckb, [early], VDD)
    with pytest.raises(stimulus.StimulusError, match="first closed"):
        stimulus.require_retiming(T, ck_wave(T), ckb_wave(T), [early], VDD)


def test_edges_need_ckb_but_a_still_record_does_not():
    with pytest.raises(stimulus.StimulusError, match="no CKB"):
        stimulus.require_retiming(T, ck_wave(T), None, [d_wave(T, ck_rise(1) + 0.45e-9)], VDD)
    stimulus.require_retiming(T, ck_wave(T), None, [np.zeros_like(T)], VDD)


def decoder_waves(codes, delay=0.45e-9):
    """D0..D18 carrying codes[n] from CK rise n + delay."""
    waves = np.zeros((stimulus.BITS, T.size))
    for n, code in enumerate(codes):
        word = [int((code >> 4) > i) for i in range(15)] + [(code >> j) & 1 for j in range(4)]
        after = T >= ck_rise(n) + delay
        for bit in range(stimulus.BITS):
            waves[bit, after] = VDD * word[bit]
    return waves


def test_codes_at_ck_falls_read_the_decoder_words():
    codes = [0, 37, 255, 128]
    assert stimulus.codes_at_ck_falls(T, ck_wave(T), decoder_waves(codes), VDD)[:4] == codes


def test_codes_that_differ_from_the_rtl_are_refused():
    codes = [0, 37, 255, 128]
    stimulus.require_codes(T, ck_wave(T), decoder_waves(codes), VDD, codes)
    with pytest.raises(stimulus.StimulusError, match="code 255 at CK fall 2"):
        stimulus.require_codes(T, ck_wave(T), decoder_waves(codes), VDD, [0, 37, 254, 128])
    with pytest.raises(stimulus.StimulusError, match="too few"):
        stimulus.require_codes(T, ck_wave(T), decoder_waves(codes), VDD, [0])


def write_timing(tmp_path, text):
    path = tmp_path / "timing.sp"
    path.write_text(text)
    return path


TIMING = (".param code_setup=0.35n code_hold=-14p\n"
          ".param dec_cq_tt=0.438e-9 dec_cq_ss=0.885e-9 dec_cq_ff=0.291e-9\n")


def test_timing_file_reads_its_parameters(tmp_path):
    timing = stimulus.read_timing(write_timing(tmp_path, "* flow's timing\n" + TIMING))
    assert timing["code_setup"] == pytest.approx(0.35e-9)
    assert timing["code_hold"] == pytest.approx(-14e-12)
    assert timing["dec_cq_ss"] == pytest.approx(0.885e-9)


def test_missing_or_garbled_timing_is_refused(tmp_path):
    with pytest.raises(stimulus.StimulusError, match="missing"):
        stimulus.read_timing(tmp_path / "none.sp")
    with pytest.raises(stimulus.StimulusError, match="dec_cq_ff"):
        stimulus.read_timing(write_timing(tmp_path, TIMING.replace(" dec_cq_ff=0.291e-9", "")))
    with pytest.raises(stimulus.StimulusError, match="not a number"):
        stimulus.read_timing(write_timing(tmp_path, TIMING.replace("0.35n", "fast")))


def test_code_launch_is_the_middle_of_the_pins_window():
    launch = stimulus.code_launch({"code_setup": 0.4e-9, "code_hold": 0.2e-9}, ts=4e-9)
    assert launch == pytest.approx((0.2e-9 + 3.6e-9) / 2)
    with pytest.raises(stimulus.StimulusError, match="less than"):
        stimulus.code_launch({"code_setup": 2.0e-9, "code_hold": 1.8e-9}, ts=4e-9)


def test_code_source_launches_each_code_a_period_ahead_msb_first():
    lines = stimulus.code_source_text([0x96, 0x01, 0xff], 2e-9, tclk0=1e-9, ts=4e-9).split("\n")
    assert lines[1] == "0.000000e+00 1s 0s 0s 1s 0s 1s 1s 0s"
    assert lines[2] == "3.000000e-09 0s 0s 0s 0s 0s 0s 0s 1s"
    assert lines[3].startswith("7.000000e-09 1s 1s")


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
