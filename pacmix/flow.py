import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

from . import record as rec

FLOW_RESULTS = Path("build/flow/results/sky130hd/pacmix_decoder/base")
FLOW_REPORTS = Path("build/flow/reports/sky130hd/pacmix_decoder/base")
FLOW_LOGS = Path("build/flow/logs/sky130hd/pacmix_decoder/base")
STA_REPORT = Path("build/decoder/sta.rpt")
CORNERS = {"tt": "tt", "slow": "ss", "fast": "ff"}      # the STA's corners and timing.sp's names
USAGE = "usage: python3 -m pacmix.flow activity OUT.tcl | netlist 6_final.v OUT.v | timing STA.rpt OUT.sp | figures"


PORTS = {"CK": ("input", 1), "PD": ("input", 1), "CODE": ("input", 8), "T": ("output", 15), "B": ("output", 4)}
PHYSICAL_ONLY = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap|fakediode)")


class ReportError(ValueError):
    pass


# FINAL NETLIST
def final_netlist(text):
    """The flow's final Verilog (6_final.v) without physical-only cells, its ports in the RTL's order
    (CK PD CODE T B), as every deck and helper instantiates it."""
    header = re.search(r"module\s+pacmix_decoder\s*\(([^)]*)\);", text)
    if header is None or text.count("endmodule") != 1:
        raise ReportError("the final netlist holds no single module pacmix_decoder")
    names = [name.strip() for name in header.group(1).split(",")]
    declared = {name: (direction, int(msb) + 1 if msb else 1) for direction, msb, name in
                re.findall(r"^\s*(input|output)\s+(?:\[(\d+):0\]\s*)?(\w+)\s*;", text, re.M)}
    if sorted(names) != sorted(PORTS) or declared != PORTS:
        raise ReportError(f"the final netlist's ports are {declared}, not {PORTS}")
    body = text[header.end():]
    statements = [part for part in body.split(";") if not PHYSICAL_ONLY.match(part.strip())]
    return f"module pacmix_decoder ({', '.join(PORTS)});" + ";".join(statements)


# CODE ACTIVITY
def code_activity(codes, bits=8):
    """Transitions per clock period and share of time high of each CODE bit, over a periodic record
    (the last code followed by the first)."""
    codes = np.asarray(codes, int)
    if codes.ndim != 1 or codes.size < 2 or codes.min() < 0 or codes.max() >= 1 << bits:
        raise ValueError("codes must be a record of at least two codes of the given width")
    levels = (codes[:, None] >> np.arange(bits)) & 1
    toggles = levels != np.roll(levels, 1, axis=0)
    return toggles.mean(axis=0), levels.mean(axis=0)


def sideband_record():
    """The sideband bench's periodic record of codes."""
    codes = rec.sideband_codes()
    start = rec.SIDEBAND["settle"]
    return codes[start:start + rec.SIDEBAND["record"]]


def activity_tcl(codes):
    activity, duty = code_activity(codes)
    lines = ["# CODE activity of the sideband record (pacmix.flow), per CK period; PD held low"]
    for bit, (a, d) in enumerate(zip(activity, duty)):
        lines.append(f"set_power_activity -input_ports [get_ports {{CODE[{bit}]}}] -activity {a:.6f} -duty {d:.6f}")
    lines.append("set_power_activity -input_ports [get_ports PD] -activity 0 -duty 0")
    return "\n".join(lines) + "\n"


# THE FLOW'S REPORTS
def read_slacks(path):
    """Worst setup and hold slack (ns) of the final design over the flow's corners, from its
    metrics (6_report.json)."""
    try:
        metrics = json.loads(Path(path).read_text())
        setup = float(metrics["finish__timing__setup__ws"])
        hold = float(metrics["finish__timing__hold__ws"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no final setup and hold slack ({error})") from error
    if not (np.isfinite(setup) and np.isfinite(hold)) or abs(setup) > 1e3 or abs(hold) > 1e3:
        raise ReportError(f"{path}: slack without a constrained path ({setup}, {hold})")
    return setup, hold


def count_klayout_drc(path):
    """Markers in KLayout's DRC database (6_drc.lyrdb)."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: not a DRC database ({error})") from error
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError(f"{path}: no categories or items in the DRC database")
    if root.findtext("top-cell") != "pacmix_decoder":
        raise ReportError(f"{path}: the DRC database is not of pacmix_decoder")
    return len(items.findall("item"))


def count_route_drc(path):
    """Violations in the detailed router's report (5_route_drc.rpt): empty when clean."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: no router DRC report ({error})") from error
    count = len(re.findall(r"^violation type:", text, re.M))
    if text.strip() and count == 0:
        raise ReportError(f"{path}: router DRC report not understood")
    return count


def read_sta(path):
    """The STA report of flow/report.tcl: pin limits, clock-to-output and CODE slack (ns), and the
    power at tt (mW) from report_power's Total line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: no STA report ({error})") from error
    values = {}
    for line in text.splitlines():
        words = line.split()
        try:
            if len(words) == 2 and words[0] in ("code_setup_ns", "code_hold_ns"):
                values[words[0]] = float(words[1])
            elif len(words) == 3 and words[0].endswith("_ns") and words[1] in CORNERS:
                values[(words[0], words[1])] = float(words[2])
            elif words[:1] == ["Total"] and len(words) >= 5:
                values["power_mw"] = float(words[4]) * 1e3
        except ValueError as error:
            raise ReportError(f"{path}: {line!r} not understood") from error
    wanted = ["code_setup_ns", "code_hold_ns", "power_mw"]
    wanted += [(kind, corner) for kind in ("cq_max_ns", "cq_min_ns") for corner in CORNERS]
    wanted += [(kind, corner) for kind in ("code_setup_slack_ns", "code_hold_slack_ns") for corner in ("slow", "fast")]
    missing = [key for key in wanted if key not in values]
    if missing:
        raise ReportError(f"{path}: missing {missing}")
    for corner in CORNERS:
        low, high = values[("cq_min_ns", corner)], values[("cq_max_ns", corner)]
        if not 0 < low <= high < rec.TS * 1e9:
            raise ReportError(f"{path}: clock-to-output at {corner} out of order ({low}, {high})")
    if not 0 < values["power_mw"] < 100:
        raise ReportError(f"{path}: power {values['power_mw']} mW")
    return values


def timing_include(sta, source=STA_REPORT):
    """The ngspice include of the pin limits and clock-to-output, in seconds."""
    cq = " ".join(f"dec_cq_{name}={sta[('cq_max_ns', corner)] * 1e-9:.4e}" for corner, name in CORNERS.items())
    cqmin = " ".join(f"dec_cqmin_{name}={sta[('cq_min_ns', corner)] * 1e-9:.4e}" for corner, name in CORNERS.items())
    return (f"* generated by `make decoder` (python3 -m pacmix.flow timing, from the flow's STA in {source}): do not edit\n"
            f".param code_setup={sta['code_setup_ns'] * 1e-9:.4e} code_hold={sta['code_hold_ns'] * 1e-9:.4e}\n"
            f".param {cq}\n"
            f".param {cqmin}\n")


def figures():
    setup, hold = read_slacks(FLOW_LOGS / "6_report.json")
    drc = count_klayout_drc(FLOW_REPORTS / "6_drc.lyrdb") + count_route_drc(FLOW_REPORTS / "5_route_drc.rpt")
    sta = read_sta(STA_REPORT)
    lines = [f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}", f"drc_violations = {drc}",
             f"decoder_power_mw = {sta['power_mw']:.4f}",
             f"code_setup_ns = {sta['code_setup_ns']:.3f}", f"code_hold_ns = {sta['code_hold_ns']:.3f}"]
    for corner, name in CORNERS.items():
        lines.append(f"cq_max_{name}_ns = {sta[('cq_max_ns', corner)]:.4f}")
        lines.append(f"cq_min_{name}_ns = {sta[('cq_min_ns', corner)]:.4f}")
    for corner in ("slow", "fast"):
        lines.append(f"code_setup_slack_{CORNERS[corner]}_ns = {sta[('code_setup_slack_ns', corner)]:.4f}")
        lines.append(f"code_hold_slack_{CORNERS[corner]}_ns = {sta[('code_hold_slack_ns', corner)]:.4f}")
    return "\n".join(lines)


def main(argv):
    if argv[:1] == ["activity"] and len(argv) == 2:
        Path(argv[1]).write_text(activity_tcl(sideband_record()))
    elif argv[:1] == ["netlist"] and len(argv) == 3:
        Path(argv[2]).write_text(final_netlist(Path(argv[1]).read_text()))
    elif argv[:1] == ["timing"] and len(argv) == 3:
        Path(argv[2]).write_text(timing_include(read_sta(argv[1]), argv[1]))
    elif argv == ["figures"]:
        print(figures())
    else:
        print(USAGE, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ReportError as error:
        print(f"pacmix.flow: {error}", file=sys.stderr)
        sys.exit(1)
