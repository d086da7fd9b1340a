import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import budget, raw, record, spectrum, stimulus

ROOT = Path(__file__).resolve().parent.parent
SIMULATOR = ROOT / "build/model/pacmix_model"
UNARY = 15
WEIGHTS = [16] * UNARY + [1, 2, 4, 8]
# Output levels of the cell runs, below VDD: the outputs' mean sits about 0.3 V down, and swings about 0.15 V.
LEVELS = (0.15, 0.45)
I_LSB = 50e-6 * 15 / 16
I_HALF = record.FULL_SCALE * I_LSB / 2
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                           r"no such vector|Unable to open|Undefined parameter|is not a valid .* line|no such command", re.M)


class ModelError(Exception):
    """A block run, the model or its parameters cannot give the figure."""


# DECKS

def inline(path, drop=(), parents=()):
    """A deck's text with $ROOT filled in and the project's includes read in, less the subcircuits in `drop`
    (the cells that the netlist under test defines)."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            other = Path(match[1]) if Path(match[1]).is_absolute() else path.parent / match[1]
            if other in parents or other == path:
                raise ModelError(f"{path} includes itself through {other}")
            lines.append(inline(other, (), (*parents, path)))
            continue
        if line.strip().lower() == ".end":
            continue
        lines.append(line)
    text = "\n".join(lines)
    for name in drop:
        text = re.sub(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", "", text)
    return text


def defined_cells(netlist):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())


def simulate(folder, name, deck, params, mismatch=False, header=None, netlist=None, extra=()):
    """Run one deck of benches/ at the corner, as signoff's header and netlist give it; return the raw file's plots."""
    header = Path(header or environ("SIGNOFF_HEADER"))
    netlist = Path(netlist or environ("SIGNOFF_NETLIST"))
    body = [f"* {name} at {os.environ.get('SIGNOFF_CORNER', '?')}", f".include {header}"]
    if mismatch:
        body.append(".param mc_mm_switch=1")
    body += [f".include {netlist}", inline(ROOT / deck, defined_cells(netlist))]
    body += [f".param {key}={value:.9g}" for key, value in params.items()] + list(extra)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(body) + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or found:
        raise ModelError(f"ngspice failed on {name} ({found[0].strip() if found else f'exit {done.returncode}'}); see {log}")
    return raw.read(folder / f"{name}.raw")


def environ(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set: the model bench runs under signoff")
    return value


# BLOCK RUNS

def cell_parameters(op_high, op_low, vdd):
    """{weight: (current at the mean level, conductance)} from the two operating points, each cell's
    current leaving through an ammeter from the held output (so negative)."""
    v_high, v_low = vdd - LEVELS[0], vdd - LEVELS[1]
    table = {}
    for weight, ammeter, count in ((16, "i(vau)", UNARY), (8, "i(va8)", 1), (4, "i(va4)", 1), (2, "i(va2)", 1), (1, "i(va1)", 1)):
        high, low = -float(op_high[ammeter][0]) / count, -float(op_low[ammeter][0]) / count
        # a cell off or in a shorted run, not a bias that is merely wrong: that one the model carries
        if not (0.05 < high / (weight * I_LSB) < 5 and 0.05 < low / (weight * I_LSB) < 5):
            raise ModelError(f"the weight-{weight} cell carries {high * 1e6:.2f} uA at {v_high:.3f} V, far from {weight * I_LSB * 1e6:.2f} uA")
        table[weight] = ((high + low) / 2, (high - low) / (v_high - v_low))
    return table


def load_resistance(op, vdd):
    return [(vdd - float(op[node][0])) / I_HALF for node in ("v(outlp)", "v(outln)")]


def edge_times(t, wave, vdd, rising):
    """Mid-rail crossings of one direction and each edge's 10-90% time."""
    middle = record.crossings(t, wave, vdd / 2, rising=rising)
    first = record.crossings(t, wave, vdd * (0.1 if rising else 0.9), rising=rising)
    last = record.crossings(t, wave, vdd * (0.9 if rising else 0.1), rising=rising)
    spans = []
    for when in middle:
        before, after = first[first < when], last[last > when]
        if before.size and after.size:
            spans.append(after[0] - before[-1])
    if not middle.size or not spans:
        raise ModelError("a waveform has no whole edge in the window")
    return middle, float(np.median(spans))


def nearest_after(times, after):
    """For each time in `after`, the first time in `times` at or past it."""
    index = np.searchsorted(times, after)
    keep = index < len(times)
    return times[index[keep]] - after[keep]


def lo_parameters(t, lop, lon, vdd):
    """LOP's duty, LON's skew against LOP's opposite edges, the 10-90% edge times, the level at which LOP
    and LON cross, and LOP's rises."""
    p_rise, p_rise_time = edge_times(t, lop, vdd, True)
    p_fall, p_fall_time = edge_times(t, lop, vdd, False)
    n_rise, n_rise_time = edge_times(t, lon, vdd, True)
    n_fall, n_fall_time = edge_times(t, lon, vdd, False)
    high = nearest_after(p_fall, p_rise)
    low = nearest_after(n_rise, n_fall)
    duty = (np.median(high) + np.median(low)) / 2 / record.T_LO
    # LON's fall against LOP's rise and LON's rise against LOP's fall, signed: the nearest of each
    skews = [np.median([n[np.argmin(np.abs(n - when))] - when for when in p]) for n, p in ((n_fall, p_rise), (n_rise, p_fall))]
    cross_times = record.crossings(t, np.asarray(lop) - np.asarray(lon))
    cross = float(np.median(np.interp(cross_times, t, lop)))
    return {"lo_duty": float(duty), "lo_skew": float(np.mean(skews)),
            "lo_rise": (p_rise_time + n_rise_time) / 2, "lo_fall": (p_fall_time + n_fall_time) / 2}, cross, p_rise


def data_parameters(t, q, qb, lop_rise, vdd):
    """The data ramp (0-100%, from Q's and QB's 10-90%) and the LO's place: from each data crossing to the
    next LOP rise, a circular mean over the crossings."""
    data = record.crossings(t, np.asarray(q) - np.asarray(qb))
    if data.size < 2:
        raise ModelError("the edges run holds fewer than two data crossings")
    ramps = [edge_times(t, wave, vdd, rising)[1] for wave in (q, qb) for rising in (True, False)]
    angle = 2 * np.pi * np.mod(lop_rise[0] - data, record.T_LO) / record.T_LO
    delay = np.mod(np.angle(np.mean(np.exp(1j * angle))), 2 * np.pi) / (2 * np.pi) * record.T_LO
    return {"data_edge": float(np.mean(ramps)) / 0.8, "lo_delay": float(delay)}


QUAD_PERIODS = 4      # LO periods of the commutation run; the last two are averaged
TABLE = 128           # commutation points an LO period (the model's TABLE)


def lo_sources(t, lop, lon, start):
    """PWL sources VLOP and VLON repeating the channel's LOP and LON from one LOP rise for QUAD_PERIODS."""
    keep = (t >= start) & (t <= start + QUAD_PERIODS * record.T_LO + 20e-12)
    lines = []
    for name, node, wave in (("VLOP", "lop", lop), ("VLON", "lon", lon)):
        points = [f"{when - start:.6e} {level:.5f}" for when, level in zip(t[keep], np.asarray(wave)[keep])]
        if len(points) < 8 * QUAD_PERIODS:
            raise ModelError("the edges run holds too few points of the LO for the commutation run")
        lines.append(f"{name} {node} 0 pwl(")
        lines += ["+ " + " ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
        lines.append("+ )")
    return lines


def commutation_table(t, into_p, into_n):
    """(into_p, into_n) of a data-1 cell at TABLE points of an LO period from LOP's rise, each against the
    cell's mean current, averaged over the run's last two periods."""
    grid = np.arange(TABLE) * record.T_LO / TABLE
    periods = [QUAD_PERIODS - 2, QUAD_PERIODS - 1]
    p = np.mean([np.interp(k * record.T_LO + grid, t, into_p) for k in periods], axis=0)
    n = np.mean([np.interp(k * record.T_LO + grid, t, into_n) for k in periods], axis=0)
    mean = np.mean(p + n)
    if not mean > 0 or t[-1] < QUAD_PERIODS * record.T_LO * (1 - 1e-6):
        raise ModelError("the commutation run carries no current or stopped early")
    if np.mean(p[:TABLE // 2] - n[:TABLE // 2]) <= 0:
        raise ModelError("with data high and LOP high the cell's current does not leave through OUTP")
    return p / mean, n / mean


def network(ac):
    """(frequencies, transfer from the differential current i_p - i_n to the load voltage, differential
    impedance at OUTP/OUTN) from the .ac with 1 A drawn from OUTP into OUTN (i_p - i_n = 2 A)."""
    frequency = np.real(ac.scale)
    load = ac["v(load)"] / 2
    differential = ac["v(outn)"] - ac["v(outp)"]
    if frequency.size < 3 or not (frequency[0] < record.F_LO < frequency[-1]):
        raise ModelError("the network's .ac does not span the carrier")
    return frequency, load, differential


# THE MODEL

def parameter_text(scalars, cells, table, errors=None):
    errors = np.zeros(len(WEIGHTS)) if errors is None else np.asarray(errors)
    lines = [f"{name} {value:.12g}" for name, value in scalars.items()]
    lines += [f"commutation {index} {p:.9g} {n:.9g}" for index, (p, n) in enumerate(zip(*table))]
    for index, weight in enumerate(WEIGHTS):
        current, conductance = cells[weight]
        lines.append(f"cell {index} {weight} {current:.12g} {conductance:.12g} {errors[index]:.12g}")
    return "\n".join(lines) + "\n"


def run_model(folder, name, params_text, codes, first=1, points=None, decimate=None, sources="all", simulator=None):
    """The model's differential current i_p - i_n, one value each `decimate` steps, from sample `first` on."""
    points = points or record.MODEL["points"]
    decimate = decimate or record.MODEL["decimate"]
    params, codes_file, out = folder / f"{name}.params", folder / f"{name}.codes", folder / f"{name}.out"
    params.write_text(params_text)
    codes_file.write_text("".join(f"{int(code)}\n" for code in codes))
    out.unlink(missing_ok=True)
    command = simulator or [str(SIMULATOR)]
    if not Path(command[0]).exists() and command[0] == str(SIMULATOR):
        raise ModelError(f"{SIMULATOR} is missing: run `make model`")
    done = subprocess.run([*command, f"+params={params}", f"+codes={codes_file}", f"+out={out}", f"+first={first}",
                           f"+points={points}", f"+decimate={decimate}", f"+sources={sources}"],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "fatal" in (done.stdout + done.stderr).lower() or not out.exists():
        raise ModelError(f"the model failed on {name}: {(done.stdout + done.stderr).strip()[-400:]}")
    current = np.loadtxt(out, ndmin=1)
    expected = (len(codes) - first) * points // decimate
    if current.size != expected or not np.all(np.isfinite(current)):
        raise ModelError(f"the model wrote {current.size} points for {name}, not {expected}")
    return current


def load_bins(current, samples, frequency, transfer, points=None, decimate=None):
    """Complex peak amplitude at the 100 ohm load of every bin within Fs/2 of the LO: the model's current
    spectrum, less the averaging of `decimate` steps, through the network. Other bins are zero."""
    points = points or record.MODEL["points"]
    decimate = decimate or record.MODEL["decimate"]
    bins = spectrum.bins(current)
    f = np.arange(bins.size) / (samples * record.TS)
    step = record.TS / points
    with np.errstate(invalid="ignore", divide="ignore"):
        average = np.where(f > 0, np.sin(np.pi * f * decimate * step) / (decimate * np.sin(np.pi * f * step)), 1.0)
    band = np.abs(f - record.F_LO) <= record.FS / 2 + 1
    if f[band].min() < frequency[0] * (1 - 1e-9) or f[band].max() > frequency[-1] * (1 + 1e-9):
        raise ModelError("the network's .ac does not cover the band around the carrier")
    out = np.zeros_like(bins)
    gain = np.interp(f[band], frequency, transfer.real) + 1j * np.interp(f[band], frequency, transfer.imag)
    out[band] = bins[band] / average[band] * gain
    return out


def periodic_codes(applied, settle, samples):
    """The codes of a record that starts at a CK fall: the word applied from the period after `settle`, over
    `samples`, which must repeat with the record."""
    applied = list(applied)
    if len(applied) < settle + samples + 2:
        raise ModelError(f"{len(applied)} applied codes are too few for {settle} settling and {samples} record samples")
    window = applied[settle + 1:settle + samples + 1]
    if applied[settle] != applied[settle + samples] or applied[settle + samples + 1] != applied[settle + 1]:
        raise ModelError("the applied codes do not repeat with the record")
    return window


def sideband_dbm(load, samples, tone_bin):
    upper, lower = spectrum.sidebands(load, 4 * samples, tone_bin)
    return float(spectrum.dbm(upper)), float(spectrum.dbm(lower))


def sideband_error_db(model, transistors):
    """The worse sideband's |model - transistors|, each given as (upper, lower) in dBm."""
    return float(max(abs(m - t) for m, t in zip(model, transistors)))


def transistor_sideband(plot, vdd):
    raw.require_stop(plot, stimulus.stop_time("model"), "the model's transistor sideband")
    data = [plot[f"v(d{bit})"] for bit in range(stimulus.BITS)]
    stimulus.require_retiming(plot.scale, plot["v(ck)"], plot["v(xdut.ckb)"], data, vdd)
    stimulus.require_codes(plot.scale, plot["v(ck)"], data, vdd, stimulus.applied_codes("model")["codes_out"])
    start, stop = stimulus.record_window("model")
    samples = record.MODEL["record"]
    wave = spectrum.uniform(plot.scale, plot["v(load)"], start, stop, samples * record.POINTS_PER_SAMPLE)
    return sideband_dbm(spectrum.bins(wave), samples, record.MODEL["bin"])


# MISMATCH

def mismatch_cells(count):
    """Separate cells of every weight, each its own instance (copies made with m share one draw)."""
    lines = []
    for weight in (16, 8, 4, 2, 1):
        for index in range(count):
            name = f"{weight}_{index}"
            lines.append(f"VA{name} out{name} vout 0")
            lines.append(f"XC{name} out{name} vout lop lon dp dn vbn vbc 0 pacmix_cell k={weight}")
    return lines


def unit_sigmas(op, count):
    """{weight: sigma(I)/I} over the separate cells of each weight."""
    sigmas = {}
    for weight in (16, 8, 4, 2, 1):
        currents = np.array([-float(op[f"i(va{weight}_{index})"][0]) for index in range(count)])
        if np.any(currents <= 0):
            raise ModelError(f"a weight-{weight} cell of the mismatch run carries no current")
        sigmas[weight] = float(np.std(currents, ddof=1) / np.mean(currents))
    if not 1e-4 < sigmas[16] < 0.05:
        raise ModelError(f"the unary cells of the mismatch run spread by {100 * sigmas[16]:.3g}%: is the kit's mismatch on?")
    return sigmas


def unit_error_sets(sigmas, sets, seed):
    rng = np.random.default_rng(seed)
    scale = np.array([sigmas[weight] for weight in WEIGHTS])
    return [rng.standard_normal(len(WEIGHTS)) * scale for _ in range(sets)]


# BENCH

def figure(name, value):
    if not np.isfinite(value):
        raise ModelError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def block_runs(folder, vdd):
    """The model's parameters at the corner, the network's transfer and the LO driver's figures, from the block runs."""
    tstop = record.T_CLK0 + record.MODEL["edges_stop"] * record.TS + 0.1e-9
    # two processes: the edges run holds the decoder, and one d_cosim analysis runs a process (U3)
    tran = [plot for plot in simulate(folder, "model_edges", "benches/model_edges.sp", {"tstop_edges": tstop})
            if plot.name.lower().startswith("transient")]
    ac = [plot for plot in simulate(folder, "network_ac", "benches/network_ac.sp",
                                    {"ac_points": 129, "ac_start": record.F_LO - 0.55 * record.FS, "ac_stop": record.F_LO + 0.55 * record.FS})
          if plot.name.lower().startswith("ac")]
    if len(tran) != 1 or len(ac) != 1:
        raise ModelError("the edges and network runs hold no transient and .ac plot")
    tran = tran[0]
    raw.require_stop(tran, tstop, "the edges run")
    keep = tran.scale > record.T_CLK0 + 1.5 * record.TS
    t, lop, lon = tran.scale[keep], tran["v(xdut.lop)"][keep], tran["v(xdut.lon)"][keep]
    driver, cross, lop_rise = lo_parameters(t, lop, lon, vdd)
    data = data_parameters(t, tran["v(xdut.q7)"][keep], tran["v(xdut.qb7)"][keep], lop_rise, vdd)
    frequency, transfer, differential = network(ac[0])
    impedance = complex(np.interp(record.F_LO, frequency, differential.real), np.interp(record.F_LO, frequency, differential.imag))

    v_ref = vdd - sum(LEVELS) / 2
    quad = simulate(folder, "model_quad", "benches/model_quad.sp", {"v_ref": v_ref, "tstop_quad": QUAD_PERIODS * record.T_LO},
                    extra=lo_sources(t, lop, lon, lop_rise[0]))[0]
    table = commutation_table(quad.scale, -quad["i(vop)"], -quad["i(von)"])

    op_high, op_low = simulate(folder, "model_cells", "benches/model_cells.sp",
                               {"v_high": vdd - LEVELS[0], "v_low": vdd - LEVELS[1], "i_half": I_HALF})
    cells = cell_parameters(op_high, op_low, vdd)
    loads = load_resistance(op_high, vdd)
    scalars = {"vdd": vdd, "v_ref": v_ref, "r_load": float(np.mean(loads)), "r_carrier": abs(impedance) / 2, **data}
    return scalars, cells, table, loads, (frequency, transfer), {**driver, "lo_cross": cross}


def parameters(scalars, cells, driver):
    """The model's parameters at the corner and the LO driver's edges, as figures."""
    figure("r_carrier_ohm", scalars["r_carrier"])
    figure("lo_duty_pct", 100 * driver["lo_duty"])
    figure("lo_skew_ps", 1e12 * driver["lo_skew"])
    figure("lo_rise_ps", 1e12 * driver["lo_rise"])
    figure("lo_fall_ps", 1e12 * driver["lo_fall"])
    figure("lo_cross_v", driver["lo_cross"])
    figure("data_edge_ps", 1e12 * scalars["data_edge"])
    figure("lo_delay_ps", 1e12 * scalars["lo_delay"])
    for weight, (current, conductance) in cells.items():
        figure(f"cell{weight}_ua", 1e6 * current)
        figure(f"cell{weight}_us", 1e6 * conductance)


def main():
    folder = Path(environ("SIGNOFF_DIR"))
    vdd = float(environ("SIGNOFF_VDD"))
    scalars, cells, table, loads, (frequency, transfer), driver = block_runs(folder, vdd)
    (folder / "model.params").write_text(parameter_text(scalars, cells, table))
    parameters(scalars, cells, driver)

    # transistors
    plots = simulate(folder, "model_sideband", "benches/model_sideband.sp", {})
    transistors = transistor_sideband(next(plot for plot in plots if plot.name.lower().startswith("transient")), vdd)

    # model, on the same codes through the same network
    samples = record.MODEL["record"]
    codes = periodic_codes(stimulus.applied_codes("model")["codes_out"], record.MODEL["settle"], samples)
    current = run_model(folder, "sideband", parameter_text(scalars, cells, table), [codes[-1]] + codes)
    model = sideband_dbm(load_bins(current, samples, frequency, transfer), samples, record.MODEL["bin"])

    figure("sideband_error_db", sideband_error_db(model, transistors))
    for value in model:
        figure("sideband_dbm", value)
    figure("model_usb_dbm", model[0])
    figure("model_lsb_dbm", model[1])
    figure("transistor_usb_dbm", transistors[0])
    figure("transistor_lsb_dbm", transistors[1])
    for value in loads:
        figure("load_ohm", value)
    if environ("SIGNOFF_CORNER") == "tt":
        typical(folder, scalars, cells, table, (frequency, transfer))


def mismatch_run(folder, count=32):
    """sigma(I)/I of each weight, from separate cells with the kit's mismatch on. 32 a weight, so that each
    sigma is good to about 13%: with twelve the unary sigma read 0.435% and 0.289% on two netlists of the
    same cell (different draws), and the long IMD3's worst set -59.5 and -62.8 dBc."""
    vdd = float(environ("SIGNOFF_VDD"))
    control = [".control", "op", "write model_mismatch.raw", ".endc"]
    plots = simulate(folder, "model_mismatch", "benches/model_mismatch.sp", {"v_out": vdd - sum(LEVELS) / 2},
                     mismatch=True, extra=mismatch_cells(count) + control)
    return unit_sigmas(plots[0], count)


def long_imd3(folder, scalars, cells, table, network_, errors):
    """IMD3 (dBc) of the model over the long two-tone record, with one set of unit errors."""
    samples = record.MODEL["long_record"]
    codes = list(record.long_twotone_codes()[:samples + 1])
    points, decimate = record.MODEL["long_points"], record.MODEL["long_decimate"]
    current = run_model(folder, "long", parameter_text(scalars, cells, table, errors), codes, 1, points, decimate)
    load = load_bins(current, samples, *network_, points, decimate)
    return spectrum.imd3(load, 4 * samples, *record.MODEL["long_bins"])[0]


def twotone_bins(folder, scalars, cells, table, network_, errors, sources):
    """The model's load spectrum over the twotone bench's record, on the codes that the decoder applied there."""
    samples = record.TWOTONE["record"]
    codes = periodic_codes(stimulus.applied_codes("twotone")["codes_out"], record.TWOTONE["settle"], samples)
    current = run_model(folder, f"twotone_{sources}", parameter_text(scalars, cells, table, errors), [codes[-1]] + codes,
                        sources=sources)
    return load_bins(current, samples, *network_)


def typical(folder, scalars, cells, table, network_):
    """At tt: the long records, nominal and over fixed-seed sets of unit errors, and the IMD3 budget."""
    sigmas = mismatch_run(folder)
    for weight, sigma in sigmas.items():
        figure(f"sigma{weight}_pct", 100 * sigma)
    sets = unit_error_sets(sigmas, record.MODEL["sets"], record.MODEL["seed"])
    figure("imd3_long_nominal_dbc", long_imd3(folder, scalars, cells, table, network_, None))
    results = [long_imd3(folder, scalars, cells, table, network_, errors) for errors in sets]
    worst = int(np.argmax(results))
    figure("imd3_long_dbc", results[worst])
    figure("imd3_long_best_dbc", min(results))
    figure("imd3_long_worst_set", worst)

    errors = sets[worst]
    spectra = {sources: twotone_bins(folder, scalars, cells, table, network_, errors, sources)
               for sources in ("none", "all", *budget.SOURCES)}
    lo_bin = 4 * record.TWOTONE["record"]
    figures = budget.budget({name: spectra[name] for name in budget.SOURCES}, spectra["none"], spectra["all"],
                            lo_bin, *record.TWOTONE["bins"])
    for name, value in figures.items():
        figure(name, value)
    figure("imd3_model_dbc", spectrum.imd3(spectra["all"], lo_bin, *record.TWOTONE["bins"])[0])
    nominal = twotone_bins(folder, scalars, cells, table, network_, None, "all")
    figure("imd3_model_nominal_dbc", spectrum.imd3(nominal, lo_bin, *record.TWOTONE["bins"])[0])


def run(entry):
    try:
        entry()
    except (ModelError, raw.RawError, spectrum.SpectrumError, stimulus.StimulusError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main)
