"""Acquisition bench on transistors, in three ngspice runs of their own circuits.

Every device is evaluated at every time point, so the divider's 600 devices would carry the
filter, window, timer and ring through the count runs as dead weight (and the other way round).
Each run therefore loads only the blocks it measures: the preset, timer and window run its own,
the fastest band its bias, regulator and ring, and the count its buffer and divider. The values
that cross between them are passed as parameters.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(?:[a-z]\w*\.)?([a-z]\w*) = (\S+)$", re.I)
TROUBLE = re.compile(r"^\s*error|aborted|timestep too small|singular matrix|failed!", re.I)
CAPTURE = re.compile(r"^capture n (\S+) edge (\S+) state (\S+)$")
RATIOS = (10, 14)
EDGES = tuple(range(2, 8))
MISCOUNT = 99

PRESET_FIGURES = ("leak_pa", "narrow_hi_v", "window_order_ok", "trim_step_error_pct", "settle_us",
                  "rc_count")
RING_FIGURES = ("f_ring_max_mhz", "vreg_top", "f_count_mhz", "cycles_true")


class BenchError(RuntimeError):
    pass


def figures(text):
    """Every "name = number" line of an ngspice log, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"garbled figure line: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"figure is not a number: {line.strip()!r}")
        found[match.group(1)] = value
    return found


def trouble(text):
    """The first line of a log that reports an error or a failed measure, or None."""
    for line in text.splitlines():
        if TROUBLE.search(line):
            return line.strip()
    return None


def required(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def deck_text(fragment, header, netlist, params):
    """A run deck: the fragment's title, the corner's header and cells, the passed values, the fragment."""
    lines = Path(fragment).read_text().splitlines()
    if not lines:
        raise BenchError(f"{fragment} is empty")
    values = [f".param {name}={value:.9g}" for name, value in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *values, *lines[1:]]) + "\n"


class Runner:
    def __init__(self, work, header, netlist):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.netlist = netlist
        self.cpu = {}

    def run(self, name, fragment, params=None):
        """Figures and log text of one ngspice run of a fragment."""
        deck = self.work / f"{name}.sp"
        log = self.work / f"{name}.log"
        deck.write_text(deck_text(fragment, self.header, self.netlist, params or {}))
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.work,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text(errors="replace")
        code = os.waitstatus_to_exitcode(status)
        problem = trouble(text)
        if code != 0 or problem:
            raise BenchError(f"ngspice failed on {deck}: {problem or f'exit status {code}'}")
        return figures(text), text


def count_params(ring):
    """Source frequency and swing for the count run, and the ring cycles in a reference period."""
    cycles = ring["cycles_true"]
    if cycles != int(cycles) or cycles < 15:
        raise BenchError(f"count of {cycles} cycles a reference period is not a whole number of 15 or more")
    if abs(ring["f_count_mhz"] - 50 * cycles) > 1e-6 * ring["f_count_mhz"]:
        raise BenchError(f"count frequency {ring['f_count_mhz']} MHz is not {cycles} times 50 MHz")
    return {"fsrc": ring["f_count_mhz"] * 1e6, "swing": ring["vreg_top"]}, int(cycles)


def captures(text):
    """Captured divider states by ratio, in reference edge order, from the count run's log."""
    found = {ratio: {} for ratio in RATIOS}
    for line in text.splitlines():
        match = CAPTURE.match(line.strip())
        if not match:
            continue
        try:
            ratio, edge, state = (float(group) for group in match.groups())
        except ValueError as error:
            raise BenchError(f"garbled capture line: {line.strip()!r}") from error
        if ratio not in found or edge not in EDGES or state != int(state) or not 0 <= state < 64:
            raise BenchError(f"capture line out of range: {line.strip()!r}")
        found[int(ratio)][int(edge)] = int(state)
    for ratio, states in found.items():
        missing = [edge for edge in EDGES if edge not in states]
        if missing:
            raise BenchError(f"no capture at N = {ratio} on reference edges {missing}")
    return {ratio: [states[edge] for edge in EDGES] for ratio, states in found.items()}


def count_error(states, ratio, cycles_true):
    """Largest error of the ring cycles between captures; MISCOUNT when a counter state is illegal.

    A state is {s5..s0}: the down-counter in s3..s0 (N to 1) and a Gray pair in s5 s4 that
    steps once per divider cycle, so a capture gives a position in 4N ring cycles.
    """
    positions = []
    for state in states:
        count = state & 15
        g1, g0 = state >> 5 & 1, state >> 4 & 1
        if not 1 <= count <= ratio:
            return MISCOUNT
        positions.append((2 * g1 + (g1 ^ g0)) * ratio + ratio - count)
    span = 4 * ratio
    cycles = [(b - a - 1) % span + 1 for a, b in zip(positions, positions[1:])]
    if not cycles:
        raise BenchError("fewer than two captures")
    return max(abs(value - cycles_true) for value in cycles)


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    runner = Runner(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "acquisition" / corner), header, netlist)
    try:
        preset_all, _ = runner.run("preset", BENCHES / "acquisition.sp")
        preset = required(preset_all, PRESET_FIGURES, "the preset and window run")
        ring_all, _ = runner.run("ring", BENCHES / "acquisition_ring.sp", {"vc": preset["narrow_hi_v"]})
        ring = required(ring_all, RING_FIGURES, "the ring run")
        params, cycles_true = count_params(ring)
        _, text = runner.run("count", BENCHES / "acquisition_count.sp", params)
        count = {f"count_error_n{ratio}": count_error(states, ratio, cycles_true)
                 for ratio, states in captures(text).items()}
        count["count_error"] = max(count.values())
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    cpu = runner.cpu
    print(f"# acquisition at {corner}: {sum(cpu.values()):.0f} s cpu, "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu.items()))
    for found in (preset_all, ring_all, count):
        for name, value in found.items():
            print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
