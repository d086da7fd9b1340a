import shlex
import sys
from collections import defaultdict
from pathlib import Path

# What a signoff run folder cannot show: the work done before signoff starts.
NOT_COUNTED = ("the builds before signoff (make test, netlists, stimuli, fixtures, layout, extracted) "
               "and signoff's own work between tool runs")
WRAPPERS = {"stdbuf", "env", "nice", "timeout"}
SHELLS = {"bash", "sh"}


class CoreTimeError(ValueError):
    """A run folder that cannot be counted."""


def tool_of(command_line):
    """The program a signoff .cmd file ran: the first word after the `cd ... &&`, past any wrapper, and
    inside a shell's -c string."""
    _, _, argv = command_line.partition("&&")
    words = shlex.split(argv)
    while words and (Path(words[0]).name in WRAPPERS or words[0].startswith("-")):
        words.pop(0)
    if words and Path(words[0]).name in SHELLS and "-c" in words[:-1]:
        return tool_of("&& " + words[words.index("-c") + 1])
    if not words:
        raise CoreTimeError(f"no program in {command_line.strip()!r}")
    return Path(words[0]).name


def row_of(parts, tool):
    """The table row of one tool run, from its log's path inside a configuration's run folder."""
    fault = None
    if "faults" in parts:
        fault = parts[parts.index("faults") + 1]
        inner = parts[parts.index("faults") + 2:]
        if inner == ("run.log",):
            return None                   # the fault's own signoff run: its tools are counted one by one
        if inner == ("build.log",):
            return f"build (fault {fault})"
    if "spec" in parts:
        bench = parts[parts.index("spec") + 1]
        row = bench if tool == "ngspice" else f"{bench} post" if parts[-1].startswith("post") else f"{bench} ({tool})"
    else:
        row = tool
    return f"{row} (fault {fault})" if fault else row


def core_minutes(run_dir):
    """{row: (runs, minutes)} for every tool run under a signoff run folder, each from its .cmd file's
    time (written as the tool starts) to its log's last write."""
    run_dir = Path(run_dir)
    if not run_dir.is_dir():
        raise CoreTimeError(f"{run_dir} is not a signoff run folder")
    totals, counts = defaultdict(float), defaultdict(int)
    for command in sorted(run_dir.glob("**/*.log.cmd")):
        log = command.with_name(command.name[:-len(".cmd")])
        if not log.exists():
            raise CoreTimeError(f"{command} has no log beside it: the run did not finish")
        row = row_of(log.relative_to(run_dir).parts, tool_of(command.read_text()))
        if row is None:
            continue
        totals[row] += max(0.0, log.stat().st_mtime - command.stat().st_mtime) / 60
        counts[row] += 1
    if not counts:
        raise CoreTimeError(f"no tool runs under {run_dir}")
    return {row: (counts[row], totals[row]) for row in totals}


def table(run_dirs):
    lines = ["| Configuration | Bench, tool or fault | Runs | Run-minutes |", "|---|---|---|---|"]
    runs = minutes = 0
    for run_dir in run_dirs:
        rows = core_minutes(run_dir)
        for row in sorted(rows):
            count, total = rows[row]
            lines.append(f"| {Path(run_dir).name} | {row} | {count} | {total:.1f} |")
            runs, minutes = runs + count, minutes + total
    lines.append(f"| all | | {runs} | {minutes:.1f} |")
    lines.append("")
    lines.append(f"Not counted: {NOT_COUNTED}.")
    return "\n".join(lines)


def main(argv):
    run_dirs = argv[1:] or ["build/signoff/pacmix", "build/signoff/unary_array"]
    try:
        print(table(run_dirs))
    except CoreTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
