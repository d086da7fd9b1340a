import json
import os
from pathlib import Path

import numpy as np

from .. import codelimits, raw, record, stimulus
from . import fail, figure, folder, run, vdd


def plan():
    where = Path(os.environ.get("PACMIX_STIMULI", stimulus.ROOT / "build/stimuli")) / "codelimits.json"
    if not where.exists():
        fail(f"{where} is missing: run `make codelimits`")
    return json.loads(where.read_text())


def judge(plot, name, steps, setup, hold, supply):
    """(margin, wrong) in seconds for one run: the pins' own CLK rises and CODE crossings, and the
    latches' words a quarter period after the rise that follows each capture's by two."""
    rises = record.crossings(plot.scale, plot["v(clk)"], supply / 2, rising=True)
    planned = steps["runs"][name]
    count = len(planned["rises"])
    if rises.size < count + 2:
        raise codelimits.CodeLimitsError(f"the {name} run holds {rises.size} CLK rises, not {count + 2}")
    if np.max(np.abs(rises[:count] - planned["rises"])) > 0.2e-9:
        raise codelimits.CodeLimitsError(f"the {name} run's CLK rises are more than 0.2 ns from the plan")
    rises = rises[:count + 2]
    pins = codelimits.pin_edges(plot.scale, [plot[f"v(code{bit})"] for bit in range(8)], supply,
                                planned["edges"], record.TS / 4)
    measured = codelimits.step_distances(name, rises[:count], pins, setup, hold)
    q = [plot[f"v(xdut.xcore.q{bit})"] for bit in range(stimulus.BITS)]
    qb = [plot[f"v(xdut.xcore.qb{bit})"] for bit in range(stimulus.BITS)]
    words = codelimits.latched_words(plot.scale, q, qb, supply, rises[2:] + record.TS / 4)
    return codelimits.margin(name, words, planned["codes"], measured, record.CODELIMITS["lead"])


def main():
    steps = plan()
    plots = [one for one in raw.read(folder() / "codelimits.raw") if one.name.lower().startswith("transient")]
    if len(plots) != 2:
        fail(f"codelimits.raw holds {len(plots)} transient plots, not the setup and hold runs")
    supply = vdd()
    for name, plot in zip(codelimits.RUNS, plots):
        raw.require_stop(plot, steps["stop"], f"the {name} run")
        margin, wrong = judge(plot, name, steps, steps["code_setup"], steps["code_hold"], supply)
        figure(f"{name}_margin_ps", margin * 1e12)
        figure(f"{name}_wrong_ps", wrong * 1e12)


if __name__ == "__main__":
    run(main)
