"""Block benches at the crossing corners, recorded in doc/crossings.rst."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
CORNERS = ["slow_cold", "fast_hot", "slow_passives_low", "fast_passives_high"]
LIMITS = "signoff/cspll.limits.toml"

# cases: a corner of the crossing configuration, the bench it runs and the locked row it must hold
CASES = {"ss_wiring": ("ring", "range_high")}
CORES = os.environ.get("CROSSINGS_CORES", "8")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)


def benches():
    return re.findall(r'(?m)^name = "(\w+)"\s*\ndeck', (ROOT / CONFIG).read_text())


def simulate(corner, names, samples, out):
    command = ["signoff", "sim", CONFIG, *names, "--corner", corner, "--samples", str(samples),
               "-j", CORES, "--out", str(out)]
    print("#", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(done.stdout + done.stderr)
    return done.returncode


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def locked_row(name, text=None):
    text = (ROOT / LIMITS).read_text() if text is None else text
    for row in tomllib.loads(text).get("spec", []):
        if row["name"] == name:
            return row
    raise KeyError(f"no row {name} in {LIMITS}")


def judge(row, found):
    """The row's figure as the bench last printed it, and whether it holds; None where it is missing."""
    figure = row["figure"].split(".", 1)[1].lower()
    values = (found or {}).get(figure)
    if not values:
        return None, False
    value = values[-1]
    holds = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return value, holds


def main():
    build = ROOT / "build" / "crossings"
    status = {"corners": simulate(",".join(CORNERS), benches(), 0, build / "corners")}
    status["slow_cold samples"] = simulate("slow_cold", ["buffer"], 30, build / "samples")
    for corner, (bench, _) in CASES.items():
        status[corner] = simulate(corner, [bench], 0, build / corner)

    lines = ["Crossing runs", "=============", "",
             "Written by ``make crossings`` (scripts/crossings.py) from the block benches of "
             "benches/crossings.toml on the schematics. Each figure is the last value a bench printed "
             "under that name; a bench that failed to run is marked so.", ""]
    for corner, code in status.items():
        lines.append(f"- {corner}: signoff sim exit code {code}")
    lines.append("")
    for name in benches():
        lines += [name, "-" * len(name), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - figure", *[f"     - {corner}" for corner in CORNERS]]
        table = {}
        for corner in CORNERS:
            log = build / "corners" / "spec" / name / corner / "run.log"
            table[corner] = figures(log) if log.exists() else None
        keys = sorted({key for found in table.values() if found for key in found})
        for key in keys:
            cells = []
            for corner in CORNERS:
                found = table[corner]
                cells.append("no run" if found is None else
                             " ".join(f"{value:.4g}" for value in found.get(key, [])) or "-")
            lines += [f"   * - {key}", *[f"     - {cell}" for cell in cells]]
        lines.append("")
    lines += ["Cases", "-----", "",
              "A case runs one bench at its own corner of benches/crossings.toml and must hold a locked row. "
              "ss_wiring is the ss corner with the ring's wire estimates scaled so that the fastest band at "
              "the narrow window's top runs 20 % below the bare ring, the best case for an extracted ring.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - case", "     - row", "     - figure",
              "     - limit", "     - result"]
    missed = 0
    for corner, (bench, name) in CASES.items():
        row = locked_row(name)
        log = build / corner / "spec" / bench / corner / "run.log"
        value, holds = judge(row, figures(log) if log.exists() else None)
        limit = " ".join(f"{key} {row[key]:g}" for key in ("min", "max") if key in row)
        result = "no figure" if value is None else ("holds" if holds else "misses")
        missed += not holds
        lines += [f"   * - {corner}", f"     - {name}", f"     - {'-' if value is None else f'{value:.4g}'}",
                  f"     - {limit} {row.get('unit', '')}".rstrip(), f"     - {result}"]
    lines.append("")
    table = build / "samples" / "spec" / "table.md"
    lines += ["Buffer, 30 mismatch samples at slow_cold", "-----------------------------------------", "", "::", ""]
    lines += ["   " + line for line in (table.read_text().splitlines() if table.exists() else ["no table written"])]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    return 1 if any(status.values()) or missed else 0


if __name__ == "__main__":
    sys.exit(main())
