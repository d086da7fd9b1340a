import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import raw, record, spectrum, stimulus
from .post import static, wakeup

SPAN_HZ = 2e9
WIDTH, HEIGHT, DPI = 6.4, 3.4, 110


class PlotError(ValueError):
    pass


# RUN FOLDERS
def bench_runs(folders, bench, corner="tt"):
    """Run folders of a bench at a corner (every mismatch sample of it), from signoff run or sim folders."""
    found = []
    for folder in folders:
        spec = Path(folder) / "spec" / bench
        found += sorted(path for path in spec.glob(f"{corner}*") if path.name == corner or path.name.startswith(f"{corner}_sample_"))
        if found:
            break
    runs = [path for path in found if (path / f"{bench}.raw").is_file()]
    if not runs:
        raise PlotError(f"no {bench} run at {corner} with a raw file under {', '.join(map(str, folders))}")
    return runs


def transient_of(run, bench):
    plot = raw.plot(run / f"{bench}.raw", "transient")
    raw.require_stop(plot, stimulus.stop_time(bench), f"the {bench} run in {run}")
    return plot


# FIGURES
def spectrum_lines(bins, samples):
    """Frequencies (Hz) and power (dBm) of a coherent record's bins from DC to SPAN_HZ."""
    frequency = np.arange(len(bins)) / (samples * record.TS)
    keep = frequency <= SPAN_HZ
    return frequency[keep], spectrum.dbm(bins[keep])


def sideband_spectrum(plot):
    start, stop = stimulus.record_window("sideband")
    samples = record.SIDEBAND["record"]
    wave = spectrum.uniform(plot.scale, plot["v(load)"], start, stop, samples * record.POINTS_PER_SAMPLE)
    return spectrum_lines(spectrum.bins(wave), samples)


def twotone_spectrum(plot):
    start, stop = stimulus.record_window("twotone")
    samples = record.TWOTONE["record"]
    wave = spectrum.uniform(plot.scale, plot["v(load)"], start, stop, samples * record.POINTS_PER_SAMPLE)
    return spectrum_lines(spectrum.bins(wave), samples)


def static_linearity(plot):
    first, hold, lead = record.STATIC["first"], record.STATIC["hold"], record.STATIC["ramp"] / 2
    output = plot["v(outp)"] - plot["v(outn)"]
    levels = static.hold_levels(plot.scale, output, first, hold, stimulus.FULL_RANGE, lead)
    return static.linearity(levels)


def wakeup_envelope(plot):
    output = plot["v(outp)"] - plot["v(outn)"]
    amplitude, starts = wakeup.envelope(plot.scale, output, record.WAKEUP["stop"])
    pd = plot["v(pd)"]
    release = wakeup.falling_edge(plot.scale, pd, float(np.max(pd)) / 2)
    return starts + record.T_LO, amplitude, release


def mark(axes, frequency, level, text, side=0):
    axes.annotate(text, (frequency / 1e9, level), xytext=(6 * side, 5), textcoords="offset points",
                  ha={-1: "right", 0: "center", 1: "left"}[side], fontsize=7)


def pair_peak(frequency, power, centre, offset):
    """The stronger of two lines at centre +- offset, placed at the centre."""
    return centre, max(peak_near(frequency, power, centre - offset)[1], peak_near(frequency, power, centre + offset)[1])


def peak_near(frequency, power, target):
    index = int(np.argmin(np.abs(frequency - target)))
    return frequency[index], power[index]


# PLOTS
def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    fig, axes = pyplot.subplots(rows, 1, sharex=True, figsize=(WIDTH, HEIGHT * (1 + 0.3 * (rows - 1))), dpi=DPI)
    return pyplot, fig, axes


def save(pyplot, fig, path):
    from PIL import Image
    fig.tight_layout()
    fig.savefig(path)
    pyplot.close(fig)
    # a palette of 128 colours keeps the committed files small
    Image.open(path).convert("RGB").quantize(colors=128).save(path, optimize=True)


def plot_sideband(run_name, folders, out):
    frequency, power = sideband_spectrum(transient_of(bench_runs(folders, "sideband")[0], "sideband"))
    pyplot, fig, axes = figure()
    axes.vlines(frequency / 1e9, -120, power, linewidth=0.8)
    tone = record.SIDEBAND["bin"] / (record.SIDEBAND["record"] * record.TS)
    mark(axes, *peak_near(frequency, power, record.F_LO + tone), "USB", 1)
    mark(axes, *peak_near(frequency, power, record.F_LO - tone), "LSB", -1)
    mark(axes, *peak_near(frequency, power, record.F_LO), "LO")
    mark(axes, *peak_near(frequency, power, 2 * record.F_LO), "2 LO")
    for centre, text in ((record.F_LO - record.FS, "LO-Fs+-f"), (record.F_LO + record.FS, "LO+Fs+-f")):
        mark(axes, *pair_peak(frequency, power, centre, tone), text)
    axes.set(xlim=(0, SPAN_HZ / 1e9), ylim=(-100, 10), xlabel="frequency (GHz)", ylabel="power at the 100 ohm load (dBm)",
             title=f"Sideband, full-scale sine at 21.1 MHz, LO 900 MHz, tt\n({run_name})")
    axes.title.set_fontsize(8)
    axes.grid(alpha=0.3)
    save(pyplot, fig, out / "sideband_spectrum.png")


def plot_twotone(run_name, folders, out):
    frequency, power = twotone_spectrum(transient_of(bench_runs(folders, "twotone")[0], "twotone"))
    pyplot, fig, axes = figure()
    axes.vlines(frequency / 1e9, -120, power, linewidth=0.8)
    df = 1 / (record.TWOTONE["record"] * record.TS)
    f1, f2 = sorted(record.TWOTONE["bins"])
    for side in (1, -1):
        mark(axes, *pair_peak(frequency, power, record.F_LO + side * (f1 + f2) / 2 * df, (f2 - f1) / 2 * df), "f1, f2")
        mark(axes, *peak_near(frequency, power, record.F_LO + side * (2 * f1 - f2) * df), "2f1-f2", -side)
        mark(axes, *peak_near(frequency, power, record.F_LO + side * (2 * f2 - f1) * df), "2f2-f1", side)
    axes.set(xlim=(0.8, 1.0), ylim=(-100, 0), xlabel="frequency (GHz)", ylabel="power at the 100 ohm load (dBm)",
             title=f"Two tones at -6 dBFS about the 900 MHz LO, tt\n({run_name})")
    axes.title.set_fontsize(8)
    axes.grid(alpha=0.3)
    save(pyplot, fig, out / "twotone_spectrum.png")


def plot_static(run_name, folders, out):
    runs = bench_runs(folders, "static")
    pyplot, fig, (inl_axes, dnl_axes) = figure(rows=2)
    codes = np.arange(stimulus.FULL_RANGE)
    worst_inl = worst_dnl = 0.0
    for run in runs:
        inl, dnl = static_linearity(transient_of(run, "static"))
        inl_axes.plot(codes, inl, linewidth=0.6)
        dnl_axes.plot(codes[1:], dnl, linewidth=0.6)
        worst_inl, worst_dnl = max(worst_inl, np.max(np.abs(inl))), max(worst_dnl, np.max(np.abs(dnl)))
    samples = [run for run in runs if run.name != "tt"]
    which = f"{len(samples)} mismatch samples" if samples else "nominal, no mismatch"
    inl_axes.set(ylabel="INL (LSB)", title=f"INL and DNL, endpoint fit, tt, {which}: worst {worst_inl:.3f} and "
                 f"{worst_dnl:.3f} LSB\n({run_name})")
    inl_axes.title.set_fontsize(8)
    dnl_axes.set(xlabel="code", ylabel="DNL (LSB)", xlim=(0, 255))
    for axes in (inl_axes, dnl_axes):
        axes.grid(alpha=0.3)
    save(pyplot, fig, out / "static_linearity.png")


def plot_wakeup(run_name, folders, out):
    plot = raw.plot(bench_runs(folders, "wakeup")[0] / "wakeup.raw", index=0)
    raw.require_stop(plot, record.WAKEUP["stop"], "the wakeup run")
    ends, amplitude, release = wakeup_envelope(plot)
    level = float(np.mean(amplitude[-20:]))
    pyplot, fig, axes = figure()
    axes.plot(ends * 1e9, amplitude * 1e3, linewidth=0.9, label="LO component of OUTP - OUTN")
    axes.axvline(release * 1e9, color="gray", linestyle="--", linewidth=0.8, label="PD falls")
    axes.axhspan(level * 1e3 * (1 - record.WAKEUP["tolerance"]), level * 1e3 * (1 + record.WAKEUP["tolerance"]),
                 color="green", alpha=0.2, label="final level +-1% (this run's end)")
    axes.set(xlabel="time (ns)", ylabel="carrier amplitude (mV)", xlim=(0, record.WAKEUP["stop"] * 1e9),
             title=f"Wake-up at code 255 after PD falls, tt\n({run_name})")
    axes.title.set_fontsize(8)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    save(pyplot, fig, out / "wakeup.png")


def plot_layout(run_name, gds, out):
    if not Path(gds).is_file():
        raise PlotError(f"{gds} is missing: run `make layout`")
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE (the Python with KLayout's module) is not set")
    with tempfile.TemporaryDirectory() as scratch:
        image = Path(scratch) / "layout.png"
        done = subprocess.run([python, "layout/plot.py", str(gds), str(image)], capture_output=True, text=True)
        if done.returncode or not image.is_file():
            raise PlotError(f"KLayout drew no image of {gds}: {done.stderr.strip()[-400:]}")
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.image
        import matplotlib.pyplot as pyplot
        picture = matplotlib.image.imread(image)
    fig, axes = pyplot.subplots(figsize=(WIDTH, WIDTH * picture.shape[0] / picture.shape[1] + 0.4), dpi=DPI)
    axes.imshow(picture)
    axes.set_axis_off()
    axes.set_title(f"pacmix_unary_array as drawn by layout/pacmix_unary_array.tcl\n({run_name})", fontsize=8)
    save(pyplot, fig, out / "array_layout.png")


PLOTS = {"sideband": plot_sideband, "twotone": plot_twotone, "static": plot_static, "wakeup": plot_wakeup}


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pacmix.plots")
    parser.add_argument("--run", required=True, help="the run's name, written in every title")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--gds", default="build/layout/pacmix_unary_array.gds")
    parser.add_argument("--only", nargs="*", choices=[*PLOTS, "layout"], help="some plots only")
    parser.add_argument("folders", nargs="+", help="signoff run or sim folders, searched in order")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.only or [*PLOTS, "layout"]:
        if name == "layout":
            plot_layout(args.run, args.gds, out)
        else:
            PLOTS[name](args.run, args.folders, out)
        print(f"plots: {name}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, raw.RawError, spectrum.SpectrumError, stimulus.StimulusError, ValueError) as error:
        print(f"pacmix.plots: {error}", file=sys.stderr)
        sys.exit(1)
