import numpy as np
import pytest

from pacmix import plots, record, spectrum


def test_spectrum_lines_place_a_tone():
    # a 0.5 V peak sine at bin 128 of a 32-sample record: 900 MHz, 0.5^2/200 W = 1.25 mW = 0.969 dBm
    samples, points = 32, 32 * record.POINTS_PER_SAMPLE
    n = np.arange(points)
    bins = spectrum.bins(0.5 * np.sin(2 * np.pi * 128 * n / points))
    frequency, power = plots.spectrum_lines(bins, samples)
    assert frequency[-1] <= plots.SPAN_HZ < frequency[-1] + 1 / (samples * record.TS)
    peak = int(np.argmax(power))
    assert frequency[peak] == pytest.approx(record.F_LO)
    assert power[peak] == pytest.approx(10 * np.log10(1.25), abs=1e-6)


def test_pair_peak_takes_the_stronger_line():
    frequency = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    power = np.array([-90.0, -30.0, -80.0, -20.0, -90.0])
    assert plots.pair_peak(frequency, power, 2.0, 1.0) == (2.0, -20.0)


def test_bench_runs(tmp_path):
    sim = tmp_path / "pacmix.sim.static"
    for name in ("tt_sample_1", "tt_sample_2", "ss_hot"):
        (sim / "spec/static" / name).mkdir(parents=True)
        (sim / "spec/static" / name / "static.raw").write_text("x")
    (sim / "spec/static/tt_sample_3").mkdir()          # no raw file: not a run
    runs = plots.bench_runs([tmp_path / "elsewhere", sim], "static")
    assert [run.name for run in runs] == ["tt_sample_1", "tt_sample_2"]
    with pytest.raises(plots.PlotError):
        plots.bench_runs([sim], "wakeup")
    with pytest.raises(plots.PlotError):
        plots.bench_runs([sim], "static", corner="ff_hot")
