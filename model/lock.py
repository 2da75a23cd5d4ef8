"""Behavioural loop at tt: lock from a quarter-period phase error."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import measure  # noqa: E402

F_REF = 50e6
F_TARGET = 12 * F_REF
STOP = 4e-6


def main():
    work = ROOT / "build" / "model"
    work.mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "model" / "loop.sp")], cwd=work,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise SystemExit("ngspice failed on the behavioural loop")
    t, (ring, vctrl) = measure.read_columns(work / "loop_model.txt", 2)
    if t[-1] < STOP * (1 - 1e-6):
        raise SystemExit("the behavioural loop stopped early")
    last = STOP - 20 / F_REF
    edges = measure.crossings(t, ring, 0.0, "rise")
    refs = np.arange(1, int(STOP * F_REF)) / F_REF
    first = measure.edge_offsets(edges, refs, refs[0], refs[2], 1 / F_TARGET)
    final = measure.edge_offsets(edges, refs, last, STOP - 1 / F_TARGET, 1 / F_TARGET)
    print(f"start_offset_ps = {first[0] * 1e12:.1f}")
    print(f"final_offset_ps = {final[-1] * 1e12:.1f}")
    print(f"freq_error_ppm = {abs(measure.freq_error_ppm(edges, last, STOP, F_TARGET)):.3g}")
    print(f"phase_drift_ps = {measure.phase_drift_ps(edges, refs, last, STOP - 1 / F_TARGET, 1 / F_TARGET):.3g}")


if __name__ == "__main__":
    main()
