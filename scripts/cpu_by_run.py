"""CPU time of every simulation run of a sign-off, sampled from /proc while it runs.

    python3 scripts/cpu_by_run.py record OUT.csv --pid PID [--interval 1]
    python3 scripts/cpu_by_run.py table OUT.csv

A run is keyed by its SIGNOFF_DIR (command benches and their ngspice children) or else by
the process's working folder (decks, which ngspice runs from their run folder). Each process
counts with the last user and system time seen, so a process that ends between two samples
loses at most one interval of CPU.
"""

import argparse
import csv
import os
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
WATCHED = ("ngspice", "python3", "python")


class CpuError(ValueError):
    pass


def parse_stat(text):
    """Command name and user plus system seconds from one /proc/PID/stat line."""
    close = text.rfind(")")
    open_ = text.find("(")
    if open_ < 0 or close < open_:
        raise CpuError(f"garbled stat line: {text[:60]!r}")
    fields = text[close + 2:].split()
    if len(fields) < 13:
        raise CpuError(f"stat line too short: {text[:60]!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError as error:
        raise CpuError(f"garbled times in stat line: {text[:60]!r}") from error
    return text[open_ + 1:close], (user + system) / TICKS


def run_key(environ, cwd, root):
    """Run folder of a process relative to root, or None when it is not under root."""
    folder = environ.get("SIGNOFF_DIR") or cwd
    try:
        return str(Path(folder).resolve().relative_to(root))
    except ValueError:
        return None


def environment(pid):
    raw = Path(f"/proc/{pid}/environ").read_bytes()
    pairs = (item.split(b"=", 1) for item in raw.split(b"\0") if b"=" in item)
    return {key.decode(errors="replace"): value.decode(errors="replace") for key, value in pairs}


def sample(root, seen):
    """Update seen[(pid, start)] = (key, seconds) for every watched process under root."""
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
            name, seconds = parse_stat(text)
            if not name.startswith(WATCHED):
                continue
            start = text[text.rfind(")") + 2:].split()[19]
            key = run_key(environment(entry.name), os.readlink(entry / "cwd"), root)
        except (OSError, CpuError):
            continue
        if key is not None:
            seen[(entry.name, start)] = (key, seconds)


def totals(rows):
    """Seconds by run key from (key, seconds) rows, one row a process."""
    by_key = defaultdict(float)
    for key, seconds in rows:
        if seconds < 0:
            raise CpuError(f"negative CPU time for {key}")
        by_key[key] += seconds
    return dict(by_key)


def record(out, pid, interval, root):
    seen = {}
    while Path(f"/proc/{pid}").exists():
        sample(root, seen)
        time.sleep(interval)
    sample(root, seen)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "cpu_s"])
        for key, seconds in sorted(totals(seen.values()).items()):
            writer.writerow([key, f"{seconds:.1f}"])


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["run", "cpu_s"]:
        raise CpuError(f"{path} is not a CPU table")
    try:
        return [(run, float(seconds)) for run, seconds in rows[1:]]
    except ValueError as error:
        raise CpuError(f"{path}: garbled row") from error


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    recording = commands.add_parser("record")
    recording.add_argument("out")
    recording.add_argument("--pid", type=int, required=True)
    recording.add_argument("--interval", type=float, default=1.0)
    recording.add_argument("--root", default=".")
    table = commands.add_parser("table")
    table.add_argument("csv")
    options = parser.parse_args()
    if options.command == "record":
        record(options.out, options.pid, options.interval, Path(options.root).resolve())
        return
    rows = read(options.csv)
    for run, seconds in rows:
        print(f"| {run} | {seconds:.0f} |")
    print(f"| total | {sum(seconds for _, seconds in rows) / 60:.1f} min |")


if __name__ == "__main__":
    try:
        main()
    except CpuError as error:
        sys.exit(f"error: {error}")
