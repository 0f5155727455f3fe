#!/usr/bin/env python3
"""Run time of each bench run of a sign-off run"""

import re
import sys
import tomllib
from pathlib import Path

def minutes_allowed(config):
    """Each bench's minutes from the configuration."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    return {bench["name"]: bench.get("minutes") for bench in benches}


def run_seconds(folder):
    """Wall time of one run, from the first file written in its folder to the last one changed."""
    times = [path.stat().st_mtime for path in Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: too few files to time the run")
    return max(times) - min(times)


def printed_cpu(folder):
    """CPU seconds that a command bench printed for its whole run, or None."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None
    found = re.findall(r"bench took ([0-9.]+) CPU-s", log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def cpu_model():
    """The processor's model name, as lscpu gives it."""
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.split(":", 1)[1].strip()
    raise ValueError("/proc/cpuinfo names no processor model")


def span(values):
    if not values:
        return ""
    if max(values) < 1:
        return "under 1"
    return f"{min(values):.0f} to {max(values):.0f}"


def main(argv):
    if len(argv) != 3:
        print("usage: run_times.py SIGNOFF_RUN_FOLDER CONFIG", file=sys.stderr)
        return 2
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        print(f"no runs: {spec} is missing", file=sys.stderr)
        return 1
    allowed = minutes_allowed(argv[2])

    # One line a bench: CPU a run, printed by command benches, else the wall time of the one-thread ngspice run
    print(f"CPU model: {cpu_model()}")
    print()
    print("| Bench | Runs | CPU seconds a run | Taken from | Minutes allowed | Longest run in minutes allowed |")
    print("|---|---|---|---|---|---|")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [run for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            continue
        printed = [printed_cpu(run) for run in runs]
        if all(value is not None for value in printed):
            seconds, source = printed, "printed CPU"
        else:
            seconds, source = [run_seconds(run) for run in runs], "wall time of the run"
        limit = allowed.get(bench.name)
        share = f"{100 * max(seconds) / (60 * limit):.0f} %" if limit else ""
        print(f"| {bench.name} | {len(runs)} | {span(seconds)} | {source} | {limit or ''} | {share} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
