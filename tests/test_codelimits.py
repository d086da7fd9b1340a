import numpy as np
import pytest

from pacmix import codelimits, record, stimulus

VDD = 1.8
TABLE = dict(record.CODELIMITS)


def test_spice_numbers_and_stated_limits():
    assert codelimits.spice_number("0.4n") == pytest.approx(0.4e-9)
    assert codelimits.spice_number("400ps") == pytest.approx(0.4e-9)
    assert codelimits.spice_number("-1.5e-10") == pytest.approx(-0.15e-9)
    assert codelimits.stated_limits("* flow\n.param code_setup=0.4n code_hold=600p\n+ tcq_slow=0.5n\n") == \
        pytest.approx((0.4e-9, 0.6e-9))
    with pytest.raises(codelimits.CodeLimitsError, match="code_hold"):
        codelimits.stated_limits(".param code_setup=0.4n\n")
    with pytest.raises(codelimits.CodeLimitsError, match="not a SPICE number"):
        codelimits.stated_limits(".param code_setup=0.4x code_hold=0.6n\n")
    with pytest.raises(codelimits.CodeLimitsError, match="window"):
        codelimits.stated_limits(".param code_setup=-0.4n code_hold=0.3n\n")


def test_steps_start_inside_and_reach_past_the_other_limit():
    steps = codelimits.distances(0.4e-9, 0.6e-9, TABLE)
    assert steps[0] == pytest.approx(-2 * 25e-12)
    assert steps[-1] == pytest.approx(1.0e-9 + 2 * 25e-12)
    assert np.allclose(np.diff(steps), 25e-12)


def test_schedules_put_the_edges_on_the_right_side_of_each_rise():
    rises, edges, codes = codelimits.schedule("setup", 0.4e-9, 0.6e-9, TABLE)
    lead = TABLE["lead"]
    assert edges[0] == pytest.approx(rises[0] - record.TS / 2)
    # step k: 0.4 ns before the rise, moved 25 ps later each sample
    assert edges[lead] - rises[lead] == pytest.approx(-0.4e-9 - 50e-12)
    assert edges[lead + 3] - rises[lead + 3] == pytest.approx(-0.4e-9 + 25e-12)
    assert codes[:4] == [127, 128, 127, 128]
    rises, edges, codes = codelimits.schedule("hold", 0.4e-9, 0.6e-9, TABLE)
    assert edges[lead] - rises[lead] == pytest.approx(0.6e-9 + 50e-12)
    assert edges[lead + 3] - rises[lead + 3] == pytest.approx(0.6e-9 - 25e-12)
    assert codes[:4] == [128, 127, 128, 127]


def test_both_runs_flip_every_bit_at_every_edge():
    for run in codelimits.RUNS:
        sources = codelimits.pwl_points(run, 0.4e-9, 0.6e-9)
        edges = codelimits.schedule(run, 0.4e-9, 0.6e-9)[1]
        for bit, points in enumerate(sources):
            assert len(points) == 1 + 2 * len(edges)
            times = [t for t, _ in points]
            assert times == sorted(times)
            # inverted for inv_1: CODE starts at 128, so bit 7's input starts low and the others high
            assert points[0][1] == (0 if bit == 7 else 1)


def test_step_distances_take_the_worst_pin():
    rises = np.array([10e-9, 15e-9])
    pins = np.array([[9.60e-9, 9.62e-9], [14.70e-9, 14.66e-9]])
    assert codelimits.step_distances("setup", rises, pins, 0.4e-9, 0.6e-9) == pytest.approx([0.02e-9, 0.1e-9])
    pins = np.array([[10.60e-9, 10.58e-9], [15.40e-9, 15.45e-9]])
    assert codelimits.step_distances("hold", rises, pins, 0.4e-9, 0.6e-9) == pytest.approx([0.02e-9, 0.2e-9])


def test_pin_edges_need_one_crossing_near_each_plan():
    t = np.linspace(0, 10e-9, 10001)
    wave = np.where(t < 4e-9, 0.0, VDD)
    found = codelimits.pin_edges(t, [wave], VDD, [4.05e-9], 0.5e-9)
    assert found[0, 0] == pytest.approx(4e-9, abs=2e-12)
    with pytest.raises(codelimits.CodeLimitsError, match="0 times"):
        codelimits.pin_edges(t, [wave], VDD, [6e-9], 0.5e-9)


def words_for(codes):
    return np.array([codelimits.expected_word(code) for code in codes])


def test_latched_words_read_q_and_qb_and_refuse_a_level_between():
    t = np.linspace(0, 1e-9, 11)
    high, low = np.full(t.shape, VDD), np.zeros(t.shape)
    words = codelimits.latched_words(t, [high, low, high], [low, high, np.full(t.shape, 0.9)], VDD, [0.5e-9])
    assert words.tolist() == [[1, 0, -1]]


def test_margin_is_the_last_right_step_before_the_first_wrong():
    lead = 2
    codes = [127, 128] * 5
    measured = np.array([np.nan, np.nan, -40e-12, -15e-12, 10e-12, 35e-12, 60e-12, 85e-12, 110e-12, 135e-12])
    words = words_for(codes)
    words[7] = codelimits.expected_word(255)          # 127 and 128 mixed
    words[9] = codelimits.expected_word(0)
    assert codelimits.margin("setup", words, codes, measured, lead) == pytest.approx((60e-12, 85e-12))
    # a wrong code at the step inside the limit: no margin to show
    words = words_for(codes)
    words[2] = codelimits.expected_word(128)
    with pytest.raises(codelimits.CodeLimitsError, match="first step"):
        codelimits.margin("setup", words, codes, measured, lead)
    # a step at the limit that is wrong gives a negative margin
    words = words_for(codes)
    words[4] = -1
    assert codelimits.margin("hold", words, codes, measured, lead)[0] == pytest.approx(-15e-12)


def test_margin_refuses_a_search_with_no_wrong_code_or_wrong_lead():
    lead, codes = 2, [127, 128] * 3
    measured = np.array([np.nan, np.nan, -40e-12, -15e-12, 10e-12, 35e-12])
    with pytest.raises(codelimits.CodeLimitsError, match="no step"):
        codelimits.margin("setup", words_for(codes), codes, measured, lead)
    words = words_for(codes)
    words[0] = codelimits.expected_word(128)
    with pytest.raises(codelimits.CodeLimitsError, match="lead"):
        codelimits.margin("setup", words, codes, measured, lead)


def test_expected_word_matches_the_decoder():
    for code in (0, 127, 128, 255):
        assert stimulus.code_of(codelimits.expected_word(code)) == code
