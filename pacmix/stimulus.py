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
DECODER_TIMING = ROOT / "build/decoder/timing.sp"
TIMING_NAMES = ("code_setup", "code_hold", "dec_cq_tt", "dec_cq_ss", "dec_cq_ff")
# Decks whose D comes from precomputed sources; every other deck with edges runs the decoder (benches/decoder.sp).
PWL_BENCHES = ("powerdown",)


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
    cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "pacmix_decoder_stim", "-o", str(binary),
                    str(ROOT / "rtl/pacmix_decoder.sv"), str(ROOT / "tb/pacmix_decoder_stim.sv"),
                    str(cells / "primitives.v"), str(cells / "sky130_fd_sc_hd.v")], check=True)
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


def retiming_violations(t, ck, ckb, data, vdd, setup=rec.LATCH_SETUP, hold=rec.LATCH_HOLD):
    """R6 on a simulated record, both sides: every D crossing (mid-supply) must fall at least `hold`
    after the CKB fall that closed the latches and at least `setup` before the CK fall that opens
    them again. Returns [(time, why)] of the crossings that do not; CKB is needed only if D crosses."""
    t = np.asarray(t, float)
    edges = sorted(float(when) for wave in data for when in rec.crossings(t, wave, vdd / 2))
    if not edges:
        return []
    if ckb is None:
        raise StimulusError("the record has D edges but no CKB to judge them against")
    ck_falls = rec.crossings(t, ck, vdd / 2, rising=False)
    ckb_falls = rec.crossings(t, ckb, vdd / 2, rising=False)
    if np.asarray(ckb, float)[0] < vdd / 2:
        # latches closed from the start (CK parked high by PD): no hold to keep
        ckb_falls = np.concatenate([[t[0] - hold], ckb_falls])
    bad = []
    for when in edges:
        closed = ckb_falls[ckb_falls <= when]
        if closed.size == 0:
            bad.append((when, "before the latches first closed"))
            continue
        opening = ck_falls[ck_falls > closed[-1]]
        if when < closed[-1] + hold:
            bad.append((when, f"{(when - closed[-1]) * 1e12:.0f} ps after CKB fall, inside the latch's hold"))
        elif opening.size and when > opening[0] - setup:
            bad.append((when, f"{(opening[0] - when) * 1e12:.0f} ps before CK fall, inside the latch's setup"))
        elif not opening.size and np.interp(when, t, ck) < vdd / 2:
            bad.append((when, "while CK is low"))
    return bad


def require_retiming(t, ck, ckb, data, vdd):
    bad = retiming_violations(t, ck, ckb, data, vdd)
    if bad:
        when, why = bad[0]
        raise StimulusError(f"{len(bad)} D edges miss the latches' window (design review R6), the first at "
                            f"{when * 1e9:.3f} ns: {why}")


def codes_at_ck_falls(t, ck, data, vdd):
    """The code that D carries at each CK fall, where the latches open."""
    falls = rec.crossings(t, ck, vdd / 2, rising=False)
    words = np.array([[np.interp(when, t, wave) > vdd / 2 for wave in data] for when in falls], dtype=int)
    return [code_of(word) for word in words]


def require_codes(t, ck, data, vdd, expected, first=1):
    """The decoder in the deck gave the RTL's codes: period n's CK fall finds codes_out[n], from period
    `first` on (period 0 has no decoded word yet)."""
    found = codes_at_ck_falls(t, ck, data, vdd)
    count = min(len(found), len(expected))
    if count <= first:
        raise StimulusError(f"the record holds {len(found)} CK falls, too few to check the decoder's codes")
    for n in range(first, count):
        if found[n] != expected[n]:
            raise StimulusError(f"D carries code {found[n]} at CK fall {n}, where the decoder RTL gives {expected[n]}")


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
    header = [f"* {bench}: the bench timing and the CODE source of the decoder (benches/decoder.sp).",
              "* Generated by `make stimuli` (pacmix/stimulus.py, timing from pacmix/record.py); do not edit.",
              f".param tclk0={rec.T_CLK0:.6e} tclk_drv={rec.CLK_DRIVER:.6e} tedge_pd={rec.PD_EDGE:.3e}",
              f".param ts={rec.TS:.9e} tlo={rec.T_LO:.9e} tedge_lo={rec.LO_EDGE:.3e} tedge_clk={rec.CLK_EDGE:.3e}",
              f".param tstop={stop_time(bench):.6e}"] + extra_params(bench)
    if bench in PWL_BENCHES:
        check_edges(rec.T_GATE + rec.T_CQ)
        header[0] = f"* {bench}: decoder outputs D0..D18 from the RTL's run, and the bench timing."
        header.append(f".param tgate={rec.T_GATE:.6e} tcq={rec.T_CQ:.6e} tdrv_d={rec.D_DRIVER:.6e}")
        body = pwl_lines(words)
    else:
        launch = code_launch(read_timing(DECODER_TIMING))
        code_file = out_dir / f"{bench}.code"
        code_file.write_text(code_source_text(codes, launch))
        header.append(f".param tedge_d={rec.D_EDGE:.3e} tinv1={rec.INV1_SHARE:.6e} tinv1_ss={rec.INV1_SHARE_SS:.6e} "
                      f"tinv1_ff={rec.INV1_SHARE_FF:.6e} tck_bridge={rec.CK_BRIDGE:.3e}")
        body = [f"* CODE from a user's register on CLK rise, {launch * 1e9:.3f} ns after each CLK rise at the pin",
                f'.model code_source d_source(input_file="$ROOT/build/stimuli/{bench}.code")',
                "* D's word from the start (benches/decoder.sp, BENCH START): the first code's, or the cleared word under PD",
                start_params(start_word(pd, codes))]
    (out_dir / f"{bench}.sp").write_text("\n".join(header + body) + "\n")
    # the timing alone, for a deck that drives D its own way (wakeup's reference, network_ac)
    params = [f"* {bench}: the bench timing alone (its D or CODE sources are in {bench}.sp)."] + header[1:]
    (out_dir / f"{bench}_params.sp").write_text("\n".join(params) + "\n")
    if bench == "powerdown":
        (out_dir / "powerdown_code.sp").write_text("\n".join(powerdown_code_lines(codes)) + "\n")
    applied = [code_of(word) for word in words]
    (out_dir / f"{bench}.json").write_text(json.dumps({"bench": bench, "pd": pd, "codes_in": [int(c) for c in codes],
                                                       "codes_out": applied}, indent=0) + "\n")


def start_word(pd, codes):
    """D0..D18 from t = 0: the cleared word if PD starts high, else the first code's word, as the
    d_cosim wrapper gives it until the decoder's output register first fills."""
    if pd[0]:
        return [0] * BITS
    code = int(codes[0])
    return [int(code >> 4 > i) for i in range(15)] + [(code >> j) & 1 for j in range(4)]


def start_params(word):
    if len(word) != BITS or any(bit not in (0, 1) for bit in word):
        raise StimulusError(f"a start word needs {BITS} bits of 0 or 1, not {word}")
    return ".param " + " ".join(f"dstart{bit}={value}" for bit, value in enumerate(word))


def read_timing(path):
    """The .param values of the decoder's timing file (seconds), which the flow writes."""
    path = Path(path)
    if not path.exists():
        raise StimulusError(f"{path} is missing: the decoder's flow writes it")
    values = {}
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for item in words[1:]:
            name, sep, value = item.partition("=")
            if not sep:
                raise StimulusError(f"{path}: '{item}' is not name=value")
            values[name.lower()] = spice_number(value, path)
    missing = [name for name in TIMING_NAMES if name not in values]
    if missing:
        raise StimulusError(f"{path} does not give {', '.join(missing)}")
    return values


def spice_number(text, where=""):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    body = text.strip().lower().rstrip("s")
    factor = 1.0
    if body and body[-1] in scale:
        body, factor = body[:-1], scale[body[-1]]
    try:
        return float(body) * factor
    except ValueError:
        raise StimulusError(f"{where}: '{text}' is not a number") from None


def code_launch(timing, ts=rec.TS):
    """CODE's change after CLK rise at the pin: the middle of the window that the pin's hold and setup
    leave, so the channel's decks sit away from both limits (codelimits tests the limits)."""
    earliest, latest = timing["code_hold"], ts - timing["code_setup"]
    if latest - earliest < 0.5e-9:
        raise StimulusError(f"CODE's hold ({earliest * 1e9:.3f} ns) and setup ({timing['code_setup'] * 1e9:.3f} ns) "
                            "leave less than 0.5 ns of the period")
    return (earliest + latest) / 2


def code_source_text(codes, launch, tclk0=rec.T_CLK0, ts=rec.TS):
    """d_source lines, CODE[7] first: code n is captured at CLK rise n, so it is launched at rise n - 1
    (code 0 from the start)."""
    lines = ["* time CODE[7] .. CODE[0]"]
    for n, code in enumerate(codes):
        when = 0.0 if n == 0 else tclk0 + (n - 1) * ts + launch
        lines.append(f"{when:.6e} " + " ".join(f"{(int(code) >> bit) & 1}s" for bit in range(7, -1, -1)))
    return "\n".join(lines) + "\n"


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


# Past a record's window: 0.1 ns, since a stop time on an LO edge (300 ns and 340 ns both are) stalls
# ngspice, and half a picosecond more, off a 1 ps grid: with Icarus as the d_cosim simulator, a stop on
# that grid meets a digital breakpoint a rounding error short of it ("Timestep too small" at 340.1 ns).
STOP_PAST = 0.1005e-9


def stop_time(bench):
    if bench == "static":
        return rec.STATIC["first"] + (FULL_RANGE - 1) * rec.STATIC["hold"]
    if bench in ("sideband", "twotone", "celledge", "model"):
        return record_window(bench)[1] + STOP_PAST
    if bench == "feedthrough":
        return feedthrough_windows()[1][1] + STOP_PAST
    return {"wakeup": rec.WAKEUP["stop"], "powerdown": rec.POWERDOWN["stop"]}[bench] + STOP_PAST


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
