import sys
from collections import defaultdict
from pathlib import Path


def core_minutes(run_dir):
    totals, counts = defaultdict(float), defaultdict(int)
    for command in Path(run_dir).glob("**/run.log.cmd"):
        log = command.with_name("run.log")
        if not log.exists():
            continue
        parts = command.relative_to(run_dir).parts
        if "spec" not in parts:
            continue                      # a planted fault's whole run: its benches are counted below
        bench = parts[parts.index("spec") + 1]
        if "faults" in parts:
            bench = f"{bench} (fault {parts[parts.index('faults') + 1]})"
        totals[bench] += max(0.0, log.stat().st_mtime - command.stat().st_mtime) / 60
        counts[bench] += 1
    return totals, counts


def main(argv):
    run_dir = Path(argv[1] if len(argv) > 1 else "build/signoff/pacmix")
    totals, counts = core_minutes(run_dir)
    if not totals:
        print(f"no ngspice runs under {run_dir}")
        return 1
    print("| Bench | ngspice runs | core-minutes |")
    print("|---|---|---|")
    for bench in sorted(totals):
        print(f"| {bench} | {counts[bench]} | {totals[bench]:.1f} |")
    print(f"| all | {sum(counts.values())} | {sum(totals.values()):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
