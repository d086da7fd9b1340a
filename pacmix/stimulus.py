import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import record as rec

BITS = 19
FULL_RANGE = rec.FULL_SCALE + 1          # codes 0 to 255
ROOT = Path(__file__).resolve().parent.parent


class StimulusError(Exception):
    """A stimulus that would put a data edge where the latches are transparent, or a failed RTL run."""


def benches():
    """{bench: (pd per period, code per period)} for every deck that takes decoder data."""
    feed = rec.FEEDTHROUGH
    feed_segment = feed["settle"] + feed["record"]
    edge = rec.CELLEDGE
    wake_periods = int(np.ceil((rec.WAKEUP["stop"] - rec.T_CLK0) / rec.TS)) + 1
    pd_wake = [1 if rec.T_CLK0 + n * rec.TS < rec.WAKEUP["pd_fall"] else 0 for n in range(wake_periods)]
    down_periods = int(np.ceil((rec.POWERDOWN["stop"] - rec.T_CLK0) / rec.TS)) + 1
    return {
        "sideband": ([0] * len(rec.sideband_codes()), list(rec.sideband_codes())),
        "model": ([0] * len(rec.model_codes()), list(rec.model_codes())),
        "twotone": ([0] * len(rec.twotone_codes()), list(rec.twotone_codes())),
        "feedthrough": ([0] * (2 * feed_segment + rec.PIPELINE),
                        [feed["codes"][0]] * feed_segment + [feed["codes"][1]] * (feed_segment + rec.PIPELINE)),
        "celledge": ([0] * (edge["settle"] + edge["record"] + rec.PIPELINE),
                     [edge["codes"][n % 2] for n in range(edge["settle"] + edge["record"] + rec.PIPELINE)]),
        "wakeup": (pd_wake, [rec.WAKEUP["code"]] * wake_periods),
        "powerdown": ([1] * down_periods, list(np.random.default_rng(rec.POWERDOWN["seed"]).integers(0, 256, down_periods))),
    }


def decode_rtl(pd, codes, folder):
    """Run the decoder RTL over the sequence; return an array [period, bit] of D0..D18."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "codes.hex"
    source.write_text("".join(f"{p:x} {c:02x}\n" for p, c in zip(pd, codes)))
    binary, out = folder / "decoder_stim.vvp", folder / "decoder_out.txt"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/pacmix_decoder.sv"),
                    str(ROOT / "tb/pacmix_decoder_stim.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary), f"+codes={source}", f"+out={out}"], check=True, stdout=subprocess.DEVNULL)
    rows = [line.split() for line in out.read_text().split("\n") if line.strip()]
    if len(rows) != len(codes) or any(int(row[0]) != n for n, row in enumerate(rows)):
        raise StimulusError(f"the decoder run gave {len(rows)} periods for {len(codes)} codes")
    words = np.zeros((len(rows), BITS), dtype=int)
    for n, (_, t, b) in enumerate(rows):
        if "x" in (t + b).lower() or "z" in (t + b).lower():
            raise StimulusError(f"the decoder output is unknown in period {n}: T={t} B={b}")
        words[n, :15] = [int(bit) for bit in reversed(t)]
        words[n, 15:] = [int(bit) for bit in reversed(b)]
    return words


def code_of(word):
    """The code that a D word carries: thermometer count times 16 plus the binary part."""
    return int(sum(word[:15])) * 16 + int(sum(bit << j for j, bit in enumerate(word[15:])))


def check_edges(offset, ts=rec.TS, gate=rec.T_GATE, edge=rec.D_EDGE):
    """R6 at generation: every D edge (offset after its CLK rise, ramp `edge`) lies inside CK high.

    CK is high from CLK rise + tgate for half a period at the nominal gate delay.
    """
    start, stop = offset - edge / 2, offset + edge / 2
    if start < gate or stop > gate + ts / 2:
        raise StimulusError(f"D edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns after CLK rise leave CK high "
                            f"({gate * 1e9:.3f} to {(gate + ts / 2) * 1e9:.3f} ns): the latches would pass them")


def edges_while_ck_low(t, ck, data, vdd):
    """R6 on a simulated record: the times at which any D crosses mid-supply while CK is low."""
    t, ck = np.asarray(t, float), np.asarray(ck, float)
    bad = []
    for wave in data:
        wave = np.asarray(wave, float) - vdd / 2
        cross = np.nonzero(np.signbit(wave[:-1]) != np.signbit(wave[1:]))[0]
        for i in cross:
            when = t[i] - wave[i] * (t[i + 1] - t[i]) / (wave[i + 1] - wave[i])
            if np.interp(when, t, ck) < vdd / 2:
                bad.append(when)
    return sorted(bad)


def require_retiming(t, ck, data, vdd):
    bad = edges_while_ck_low(t, ck, data, vdd)
    if bad:
        raise StimulusError(f"{len(bad)} D edges fall while CK is low (the latches are transparent), "
                            f"the first at {bad[0] * 1e9:.3f} ns (design review R6)")


def static_words(folder):
    """D0..D18 for codes 0 to 255 in order from the decoder RTL, one word a code. The output register
    gives period n's word from period n - 1's code, so the run takes code 255 once more."""
    codes = list(range(FULL_RANGE)) + [FULL_RANGE - 1]
    words = decode_rtl([0] * len(codes), codes, folder)[1:]
    applied = [code_of(word) for word in words]
    if applied != list(range(FULL_RANGE)):
        wrong = next(n for n, code in enumerate(applied) if code != n)
        raise StimulusError(f"the decoder gave code {applied[wrong]} for code {wrong} in the static staircase")
    return words


def pwl_lines(words, period=rec.TS, delay="{tclk0+tgate+tcq-tdrv_d}", ramp=rec.D_EDGE):
    """One source a bit at its inv_1 driver's input, so inverted: constant where the bit never
    changes, else a PWL with word n from n periods after `delay` (by default after the CLK-rise
    grid, leading by the driver's delay), each edge a `ramp` centred on its time."""
    lines = []
    for bit in range(BITS):
        column = words[:, bit]
        name = f"VD{bit} din{bit} 0"
        if np.all(column == column[0]):
            lines.append(f"{name} {'0' if column[0] else '{vdd}'}")
            continue
        points = [f"0 {'0' if column[0] else '{vdd}'}"]
        for n in range(1, len(column)):
            if column[n] != column[n - 1]:
                begin = n * period - ramp / 2
                before, after = ("0", "{vdd}") if column[n - 1] else ("{vdd}", "0")
                points.append(f"{begin:.6e} {before} {begin + ramp:.6e} {after}")
        body = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
        lines.append(f"{name} pwl(\n+ {body})\n+ td={delay}")
    return lines


def write(bench, out_dir):
    if bench == "static":
        write_static(out_dir)
        return
    pd, codes = benches()[bench]
    words = decode_rtl(pd, codes, out_dir / f"{bench}.rtl")
    check_edges(rec.T_GATE + rec.T_CQ)
    header = [f"* {bench}: decoder outputs D0..D18 from the RTL's run, and the bench timing.",
              "* Generated by `make stimuli` (pacmix/stimulus.py, timing from pacmix/record.py); do not edit.",
              f".param tclk0={rec.T_CLK0:.6e} tgate={rec.T_GATE:.6e} tcq={rec.T_CQ:.6e}",
              f".param tclk_drv={rec.CLK_DRIVER:.6e} tdrv_d={rec.D_DRIVER:.6e} tedge_pd={rec.PD_EDGE:.3e}",
              f".param ts={rec.TS:.9e} tlo={rec.T_LO:.9e} tedge_lo={rec.LO_EDGE:.3e} tedge_clk={rec.CLK_EDGE:.3e}",
              f".param tstop={stop_time(bench):.6e}"] + extra_params(bench)
    (out_dir / f"{bench}.sp").write_text("\n".join(header + pwl_lines(words)) + "\n")
    if bench == "powerdown":
        (out_dir / "powerdown_code.sp").write_text("\n".join(powerdown_code_lines(codes)) + "\n")
    applied = [code_of(word) for word in words]
    (out_dir / f"{bench}.json").write_text(json.dumps({"bench": bench, "pd": pd, "codes_in": [int(c) for c in codes],
                                                       "codes_out": applied}, indent=0) + "\n")


def write_static(out_dir):
    words = static_words(out_dir / "static.rtl")
    hold, first = rec.STATIC["hold"], rec.STATIC["first"]
    header = ["* static: decoder outputs D0..D18 for codes 0 to 255 in order from the RTL's run, and the staircase timing.",
              "* Generated by `make stimuli` (pacmix/stimulus.py, timing from pacmix/record.py); do not edit.",
              f".param thold={hold:.6e} tfirst={first:.6e} tstop={stop_time('static'):.6e}"]
    (out_dir / "static.sp").write_text("\n".join(header + pwl_lines(words, hold, "{tfirst-thold}", rec.STATIC["ramp"])) + "\n")
    codes = list(range(FULL_RANGE))
    (out_dir / "static.json").write_text(json.dumps({"bench": "static", "codes_in": codes,
                                                     "codes_out": [code_of(word) for word in words]}, indent=0) + "\n")


def powerdown_code_lines(codes):
    """CODE0..CODE7 for the decoder's analysis in powerdown: one source a bit at its inv_1 driver's
    input (so inverted), code n from CLK rise n + code_delay at the pin."""
    stop = rec.POWERDOWN["decoder_stop"]
    count = int(np.ceil((stop - rec.T_CLK0) / rec.TS)) + 1
    if len(codes) < count:
        raise StimulusError(f"powerdown has {len(codes)} codes, the decoder's analysis needs {count}")
    start = rec.T_CLK0 + rec.POWERDOWN["code_delay"] - rec.CODE_DRIVER - rec.D_EDGE / 2
    lines = ["* powerdown_code: CODE0..CODE7 for the decoder's analysis, at the inv_1 drivers' inputs (inverted).",
             "* Generated by `make stimuli` (pacmix/stimulus.py, timing from pacmix/record.py); do not edit.",
             f".param tstop_decoder={stop + 0.1e-9:.6e}"]
    for bit in range(8):
        levels = [(int(code) >> bit) & 1 for code in codes[:count]]
        points = [f"0 {'0' if levels[0] else '{vdd}'}"]
        for n in range(1, count):
            if levels[n] != levels[n - 1]:
                begin = start + n * rec.TS
                before, after = ("0", "{vdd}") if levels[n - 1] else ("{vdd}", "0")
                points.append(f"{begin:.6e} {before} {begin + rec.D_EDGE:.6e} {after}")
        body = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
        lines.append(f"VC{bit} cin{bit} 0 pwl(\n+ {body})")
    return lines


def extra_params(bench):
    """The few numbers that one deck alone needs, from the record header."""
    if bench == "wakeup":
        return [f".param tpd_fall={rec.WAKEUP['pd_fall']:.6e} tstop_ref={rec.WAKEUP['reference_stop'] + 0.1e-9:.6e}"]
    if bench == "powerdown":
        rise = rec.powerdown_pd_rise()
        return [f".param tpd_rise={rise:.6e} tstop_park={rise + rec.POWERDOWN['park_stop']:.6e}"]
    if bench == "feedthrough":
        tone = rec.SIDEBAND["bin"] / rec.SIDEBAND["record"] * rec.FS
        return [f".param f_lo={rec.F_LO:.9e} f_tone={tone:.9e}"]
    return []


def record_window(bench):
    """(start, stop) of the coherent record: whole periods after the settling ones, starting mid-period
    (a CK fall, once the latches have released the period's data)."""
    table = {"sideband": rec.SIDEBAND, "twotone": rec.TWOTONE, "celledge": rec.CELLEDGE, "model": rec.MODEL}[bench]
    start = rec.T_CLK0 + (table["settle"] + 1.5) * rec.TS
    return start, start + table["record"] * rec.TS


def feedthrough_windows():
    """The two codes' records: the second code follows the first's record at once (its settling sample
    covers the change), and only the run's end carries the pipeline's periods."""
    feed = rec.FEEDTHROUGH
    periods = feed["settle"] + feed["record"]
    first = rec.T_CLK0 + (feed["settle"] + 1.5) * rec.TS
    return [(first + k * periods * rec.TS, first + k * periods * rec.TS + feed["record"] * rec.TS) for k in (0, 1)]


def stop_time(bench):
    if bench == "static":
        return rec.STATIC["first"] + (FULL_RANGE - 1) * rec.STATIC["hold"]
    if bench in ("sideband", "twotone", "celledge", "model"):
        return record_window(bench)[1] + 0.1e-9
    if bench == "feedthrough":
        return feedthrough_windows()[1][1] + 0.1e-9
    # 0.1 ns past the window: a stop time on an LO edge (300 ns and 340 ns both are) stalls ngspice.
    return {"wakeup": rec.WAKEUP["stop"], "powerdown": rec.POWERDOWN["stop"]}[bench] + 0.1e-9


def applied_codes(bench, folder=None):
    folder = Path(folder or os.environ.get("PACMIX_STIMULI", ROOT / "build/stimuli"))
    path = folder / f"{bench}.json"
    if not path.exists():
        raise StimulusError(f"{path} is missing: run `make stimuli`")
    return json.loads(path.read_text())


def main(argv):
    out_dir = Path(argv[1]) if len(argv) > 1 else ROOT / "build/stimuli"
    out_dir.mkdir(parents=True, exist_ok=True)
    for bench in (argv[2:] or [*benches(), "static"]):
        write(bench, out_dir)
        print(f"stimuli: {out_dir / bench}.sp")


if __name__ == "__main__":
    main(sys.argv)
