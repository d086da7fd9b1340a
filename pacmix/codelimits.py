import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import record as rec
from . import stimulus

RUNS = ("setup", "hold")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CodeLimitsError(ValueError):
    """Stated limits that cannot be read, or a run that cannot show a margin."""


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit ('0.4n', '400ps', '4e-10')."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum])?s?", text.strip(), re.IGNORECASE)
    if not found:
        raise CodeLimitsError(f"{text!r} is not a SPICE number")
    number, suffix = found.groups()
    scale = 1e6 if suffix and suffix.lower() == "meg" else SUFFIX[suffix.lower()] if suffix else 1.0
    return float(number) * scale


def stated_limits(text):
    """(code_setup, code_hold) in seconds from the decoder's timing file (.param lines)."""
    params = {}
    for line in stimulus_lines(text):
        words = line.split()
        if words and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(words[0]):]):
                params[name.lower()] = value
    try:
        setup, hold = spice_number(params["code_setup"]), spice_number(params["code_hold"])
    except KeyError as missing:
        raise CodeLimitsError(f"the timing file has no .param {missing.args[0]}") from None
    if not (math.isfinite(setup) and math.isfinite(hold)) or setup + hold <= 0 or setup + hold >= rec.TS / 2:
        raise CodeLimitsError(f"setup {setup * 1e12:.0f} ps and hold {hold * 1e12:.0f} ps do not make a window "
                              f"inside half a sample")
    return setup, hold


def stimulus_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def distances(setup, hold, table=None):
    """The steps' distances past the stated limit: from `before` steps inside it to `beyond` steps past
    setup + hold, where the other limit makes a wrong code certain."""
    table = table or rec.CODELIMITS
    step = table["step"]
    past = math.ceil((setup + hold) / step - 1e-9) + table["beyond"]
    return [k * step for k in range(-table["before"], past + 1)]


def schedule(run, setup, hold, table=None):
    """(CLK rises, CODE edges, codes) at the pins, the codes those that each rise must capture. CODE
    starts at the second code and flips at every edge, so both runs share one sequence of levels: in the
    setup run the edge of sample n comes before rise n, in the hold run after it."""
    table = table or rec.CODELIMITS
    steps = distances(setup, hold, table)
    count = table["lead"] + len(steps)
    rises = table["first_rise"] + rec.TS * np.arange(count)
    codes = [table["codes"][(n + (run == "hold")) % 2] for n in range(count)]
    offsets = [None] * table["lead"] + steps
    edges = []
    for rise, offset in zip(rises, offsets):
        if run == "setup":
            edges.append(rise - rec.TS / 2 if offset is None else rise - setup + offset)
        elif run == "hold":
            edges.append(rise + rec.TS / 2 if offset is None else rise + hold - offset)
        else:
            raise CodeLimitsError(f"no run {run!r}")
    return rises, np.array(edges), codes


def pwl_points(run, setup, hold):
    """For each CODE bit, its inv_1 driver's input (so inverted) at 0 or 1 as (time, level) pairs, each
    edge leading by the driver. CODE starts at the second code and flips at every edge in both runs."""
    pair = rec.CODELIMITS["codes"]
    edges = schedule(run, setup, hold)[1]
    sources = []
    for bit in range(8):
        level = 1 - ((pair[1] >> bit) & 1)
        points = [(0.0, level)]
        for n, edge in enumerate(edges):
            new = 1 - ((pair[n % 2] >> bit) & 1)
            if new != level:
                begin = edge - rec.CODE_DRIVER - rec.D_EDGE / 2
                points += [(begin, level), (begin + rec.D_EDGE, new)]
                level = new
        sources.append(points)
    return sources


def pwl_text(points):
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def stop_time(setup, hold):
    """Sample n's capture reaches the latches' outputs after rise n + 2: read a quarter period later. On
    a 10 ps grid, since the control block's second run takes it printed to six digits."""
    count = rec.CODELIMITS["lead"] + len(distances(setup, hold))
    return math.ceil((rec.CODELIMITS["first_rise"] + (count + 1.25) * rec.TS + 0.1e-9) / 10e-12) * 10e-12


def write(timing, out_dir):
    """The setup run's CODE sources as SPICE, and the hold run's as `alter` lines for the deck's control
    block, so that the second run needs no reset (which would parse the decoder's transistors again)."""
    setup, hold = stated_limits(Path(timing).read_text())
    header = ["* codelimits: CODE sources at 0 or 1 (scaled to the supply in the deck), stepped past the stated setup limit.",
              "* Generated by `make codelimits` (pacmix/codelimits.py) from the decoder's timing file; do not edit.",
              f".param tclk0={rec.CODELIMITS['first_rise']:.6e} tclk_drv={rec.CLK_DRIVER:.6e} ts={rec.TS:.9e}",
              f".param tedge_clk={rec.CLK_EDGE:.3e} tstop={stop_time(setup, hold):.6e}"]
    sources = [f"VC{bit} cn{bit} 0 pwl({pwl_text(points)})" for bit, points in enumerate(pwl_points("setup", setup, hold))]
    alters = [f"alter @vc{bit}[pwl] = [ {pwl_text(points)} ]" for bit, points in enumerate(pwl_points("hold", setup, hold))]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "codelimits.sp").write_text("\n".join(header + sources) + "\n")
    (out_dir / "codelimits_hold.ctl").write_text("\n".join(alters) + "\n")
    plan = {"code_setup": setup, "code_hold": hold, "steps": distances(setup, hold), "stop": stop_time(setup, hold), "runs": {}}
    for run in RUNS:
        rises, edges, codes = schedule(run, setup, hold)
        plan["runs"][run] = {"rises": rises.tolist(), "edges": edges.tolist(), "codes": codes}
    (out_dir / "codelimits.json").write_text(json.dumps(plan, indent=0) + "\n")


# MEASUREMENT

def pin_edges(t, waves, vdd, planned, window):
    """For each planned edge, every CODE pin's mid-rail crossing within `window` of it: [sample, bit]."""
    found = np.full((len(planned), len(waves)), np.nan)
    for bit, wave in enumerate(waves):
        crossings = rec.crossings(t, wave, vdd / 2)
        for n, when in enumerate(planned):
            near = crossings[np.abs(crossings - when) < window]
            if near.size != 1:
                raise CodeLimitsError(f"CODE{bit} crosses mid-rail {near.size} times within {window * 1e12:.0f} ps of "
                                      f"its edge at {when * 1e9:.4f} ns, not once")
            found[n, bit] = near[0]
    return found


def step_distances(run, rises, pins, setup, hold):
    """Each sample's distance past the stated limit at the pins: in the setup run from rise - setup to
    the last CODE pin's crossing, in the hold run from the first crossing to rise + hold."""
    rises = np.asarray(rises, float)
    if run == "setup":
        return np.max(pins, axis=1) - (rises - setup)
    return (rises + hold) - np.min(pins, axis=1)


def latched_words(t, q, qb, vdd, times):
    """The 19 latches' bits at each time from Q and QB: -1 where the pair is not at opposite rails."""
    words = np.zeros((len(times), len(q)), dtype=int)
    for bit, (high, low) in enumerate(zip(q, qb)):
        a, b = np.interp(times, t, high) / vdd, np.interp(times, t, low) / vdd
        words[:, bit] = np.where((a > 0.9) & (b < 0.1), 1, np.where((a < 0.1) & (b > 0.9), 0, -1))
    return words


def expected_word(code):
    unary, binary = code >> 4, code & 15
    return [int(unary > i) for i in range(15)] + [(binary >> j) & 1 for j in range(4)]


def margin(run, words, codes, measured, lead):
    """(margin, wrong): the measured distance of the last step before the first wrong code, and that
    wrong step's. The leading samples must be right, as must the first step; a run with no wrong step
    shows no margin."""
    right = [bool(np.array_equal(word, expected_word(code))) for word, code in zip(words, codes)]
    if not all(right[:lead]):
        raise CodeLimitsError(f"the {run} run's lead samples, with CODE half a period from CLK, give wrong codes")
    steps = right[lead:]
    if all(steps):
        raise CodeLimitsError(f"no step of the {run} run gives a wrong code, up to {measured[-1] * 1e12:.0f} ps "
                              f"past the limit")
    first = steps.index(False)
    if first == 0:
        raise CodeLimitsError(f"the {run} run's first step, {measured[lead] * 1e12:.0f} ps from the limit, already "
                              f"gives a wrong code")
    if measured[lead] >= 0:
        raise CodeLimitsError(f"the {run} run's first step is {measured[lead] * 1e12:.0f} ps past the limit, not inside it")
    return float(measured[lead + first - 1]), float(measured[lead + first])


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m pacmix.codelimits TIMING.sp OUT_DIR")
    try:
        write(argv[1], argv[2])
    except (OSError, CodeLimitsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"stimuli: {Path(argv[2]) / 'codelimits.sp'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
