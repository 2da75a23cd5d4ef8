"""Closed-loop transistor bench of cspll."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import measure  # noqa: E402

F_REF = 50e6
N_RATIO = 12
F_TARGET = N_RATIO * F_REF
LOCK_US = float(os.environ.get("LOOP_SLICE_NS", "4000")) / 1e3
TOLERANCE_MV = 2.0

# detector codes: cs as the detector bench picks it from k at each corner, tp for half a
# 600 MHz period at tt, rd from the measured ring gain as the bandwidth trim sets it
CS_CODE = {"tt": 1, "ss": 0, "ff": 3}
TP_CODE = 4
RD_BASE_OHM, RD_STEP_OHM = 60e3, 6e3
RD_SIZED_OHM, KVCO_SIZED = 102e3, 500e6

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")

PORTS = ("vdd 0 ref_in en clk_out ref_clk div_out ds0 ds1 ds2 ds3 ds4 ds5 win_hi win_lo rc_done "
         "band0 band1 band2 band3 rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 tp0 tp1 tp2 n0 n1 n2 n3 "
         "div_en track steer_up steer_dn preset0 preset1 rc_start wide")


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def rd_code(kvco):
    target = RD_SIZED_OHM * KVCO_SIZED / kvco
    return int(np.clip(round((target - RD_BASE_OHM) / RD_STEP_OHM), 0, 15))


CODES = {"rd": 7, "cs": CS_CODE[CORNER], "tp": TP_CODE}


def stimulus(band, track, ref_delay):
    levels = {"en": 1, "div_en": 0, "track": track, "steer_up": 0, "steer_dn": 0,
              "preset0": 0, "preset1": 0, "rc_start": 0, "wide": 0}
    levels.update(bits("band", band, 4))
    levels.update(bits("rd", CODES["rd"], 5))
    levels.update(bits("cs", CODES["cs"], 3))
    levels.update(bits("tp", CODES["tp"], 3))
    levels.update(bits("n", N_RATIO, 4))
    lines = [f"vsup vdd 0 {VDD}",
             f"vref ref_src 0 pulse(0 {VDD} {ref_delay:.4e} 100p 100p {0.5 / F_REF - 100e-12:.4e} {1 / F_REF:.4e})",
             "rref ref_src ref_in 50"]
    for pin, level in levels.items():
        lines.append(f"v_{pin} d_{pin} 0 {VDD * level}")
        lines.append(f"r_{pin} d_{pin} {pin} 1k")
    lines += ["cload clk_out 0 200f", "cref_clk ref_clk 0 30f", "cdiv div_out 0 5f",
              "cflags win_hi 0 5f", "cflag_lo win_lo 0 5f", "cflag_rc rc_done 0 5f"]
    lines += [f"cds{k} ds{k} 0 5f" for k in range(6)]
    lines.append(f"xdut {PORTS} cspll")
    return lines


def initial_state(vctrl):
    # ring from its latched common-mode state, filter preset to the lock point
    vreg = vctrl
    state = {"xdut.vctrl": vctrl, "xdut.xlpf.c1": vctrl}
    for stage in range(4):
        level = 0.0 if stage % 2 == 0 else vreg
        state[f"xdut.ph{stage}"] = level
        state[f"xdut.phb{stage}"] = level
    return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in state.items())


def write_deck(name, band, track, ref_delay, vctrl, stop, saves, data):
    step = 1 / (F_TARGET * 50)
    lines = [f"cspll loop bench {name}",
             f".include {HEADER}", f".include {NETLIST}", f".include {ROOT / 'circuits' / 'cspll.sp'}"]
    lines += stimulus(band, track, ref_delay)
    lines.append(initial_state(vctrl))
    # klu: about half the time of the default solver on the whole deck
    lines += [".control", "set num_threads=1", "option method=trap", "option klu",
              f"save {' '.join(saves)}",
              f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
              f"wrdata {data} {' '.join(saves)}",
              ".endc", ".end"]
    path = WORK / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(name, band, track, ref_delay, vctrl, stop, saves):
    data = WORK / f"{name}.txt"
    deck = write_deck(name, band, track, ref_delay, vctrl, stop, saves, data)
    log = WORK / f"{name}.log"
    data.unlink(missing_ok=True)
    begin = time.time()
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=WORK, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    t, columns = measure.read_columns(data, len(saves))
    if t[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{deck} stopped at {t[-1] * 1e9:.1f} ns, see {log}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"# {name}: {time.time() - begin:.0f} s wall, {cpu:.0f} s cpu for {stop * 1e9:.0f} ns, "
          f"{cpu / (stop * 1e6):.0f} s cpu per simulated us", flush=True)
    return t, columns


def ring_frequency(name, band, vctrl):
    stop = 60e-9
    t, (ph3, phb3) = run(name, band, 0, 10e-9, vctrl, stop, ["v(xdut.ph3)", "v(xdut.phb3)"])
    edges = measure.crossings(t, ph3 - phb3, 0.0)
    if np.count_nonzero(edges > 25e-9) < 5:
        return 0.0
    return measure.mean_frequency(edges, 25e-9, stop)


def choose_band(mid):
    low, high = 0, 15
    measured = {}
    while low < high:
        band = (low + high) // 2
        measured[band] = ring_frequency(f"band{band}", band, mid)
        print(f"# band {band} at {mid:.3f} V: {measured[band] / 1e6:.1f} MHz", flush=True)
        if measured[band] > F_TARGET:
            low = band + 1
        else:
            high = band
    if low not in measured:
        measured[low] = ring_frequency(f"band{low}", low, mid)
    candidates = [b for b in (low - 1, low) if b in measured]
    return min(candidates, key=lambda b: abs(measured[b] - F_TARGET))


def find_lock_vctrl(band, mid):
    points = [mid - 0.06, mid, mid + 0.06]
    with ThreadPoolExecutor(3) as pool:
        freqs = list(pool.map(lambda v: ring_frequency(f"sweep{v:.3f}", band, v), points))
    for v, f in zip(points, freqs):
        print(f"# band {band} vctrl {v:.3f} V: {f / 1e6:.2f} MHz", flush=True)
    if min(freqs) <= 0:
        raise RuntimeError("the ring did not oscillate in the vctrl sweep")
    fit = np.polyfit(points, freqs, 2)
    roots = np.roots(fit - np.array([0, 0, F_TARGET]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and points[0] - 0.2 < r.real < points[-1] + 0.2]
    if not roots:
        raise RuntimeError("600 MHz is not reached in the chosen band")
    vlock = min(roots, key=lambda r: abs(r - mid))
    slope = np.polyval(np.polyder(fit), vlock)
    return vlock, slope


def align(band, vlock, slope):
    """Refine vlock, then measure where the windows fall against the detector's ring stage."""
    period = 1 / F_TARGET
    for attempt in range(3):
        saves = ["v(xdut.ph1)", "v(xdut.phb1)", "v(xdut.p)"]
        t, (ph1, phb1, p) = run(f"align{attempt}", band, 0, 10e-9, vlock, 90e-9, saves)
        rises = measure.crossings(t, ph1 - phb1, 0.0)
        rises = rises[rises > 30e-9]
        frequency = measure.mean_frequency(rises, 30e-9, 90e-9)
        error_mv = (frequency - F_TARGET) / slope * 1e3
        print(f"# align {attempt}: vctrl {vlock:.5f} V, {frequency / 1e6:.3f} MHz, "
              f"{error_mv:+.2f} mV from lock", flush=True)
        if abs(error_mv) <= TOLERANCE_MV:
            break
        vlock -= error_mv / 1e3
    else:
        raise RuntimeError("vctrl preset not within 2 mV of the lock point")
    starts = measure.crossings(t, p, VDD / 2, "rise")
    ends = measure.crossings(t, p, VDD / 2, "fall")
    centre = None
    for start in starts[starts > 50e-9]:
        after = ends[ends > start]
        if after.size:
            centre = 0.5 * (start + after[0])
            break
    if centre is None:
        raise RuntimeError("no detector window found in the alignment run")
    before = rises[rises < centre]
    offset = (centre - before[-1]) % period
    shift = (period / 4 - offset) % period
    print(f"# window centre {offset * 1e12:.0f} ps after a rising crossing, ref moved by "
          f"{shift * 1e12:.0f} ps", flush=True)
    return vlock, shift


def lock_run(band, vlock, shift):
    saves = ["v(clk_out)", "v(ref_in)", "i(vsup)", "v(xdut.vctrl)"]
    t, (clk, ref, supply, vctrl) = run("lock", band, 1, 10e-9 + shift, vlock, LOCK_US * 1e-6, saves)
    return t, clk, ref, supply, vctrl


def figures(t, clk, supply, out_edges, ref_edges):
    stop = LOCK_US * 1e-6
    last = stop - 20 / F_REF
    return {
        "freq_error_ppm": abs(measure.freq_error_ppm(out_edges, last, stop, F_TARGET)),
        "phase_drift_ps": measure.phase_drift_ps(out_edges, ref_edges, last, stop - 1 / F_TARGET,
                                                 1 / F_TARGET),
        "spur_dbc": measure.spur_dbc(t, clk, F_TARGET, F_REF, stop - 1e-6, stop),
        "power_mw": measure.power_mw(t, -supply, VDD, last, stop),
    }


def plot(t, vctrl, out_edges, ref_edges, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    period = 1 / F_TARGET
    ref_edges = ref_edges[ref_edges < out_edges[-1] - period]
    offsets = measure.edge_offsets(out_edges, ref_edges, ref_edges[0], ref_edges[-1], period)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    top.plot(t * 1e6, vctrl * 1e3 - vctrl[0] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl change (mV)")
    bottom.plot(ref_edges * 1e6, (offsets - offsets[-1]) * 1e12, ".", markersize=2)
    bottom.set_ylabel("output edge vs ref (ps)")
    bottom.set_xlabel("time (us)")
    top.set_title(f"cspll lock transient, transistors, {CORNER}, N = {N_RATIO}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    if not HEADER or not NETLIST:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    WORK.mkdir(parents=True, exist_ok=True)
    mid = 0.64 * VDD
    band = choose_band(mid)
    vlock, slope = find_lock_vctrl(band, mid)
    print(f"# band {band}, lock near {vlock:.4f} V, K_VCO {slope / 1e6:.0f} MHz/V", flush=True)
    CODES["rd"] = rd_code(slope)
    print(f"# rd code {CODES['rd']}, cs code {CODES['cs']}, tp code {CODES['tp']}", flush=True)
    vlock, shift = align(band, vlock, slope)
    t, clk, ref, supply, vctrl = lock_run(band, vlock, shift)
    if LOCK_US < 1.0:
        print(f"# slice of {LOCK_US * 1e3:.0f} ns only, no figures")
        return
    out_edges = measure.crossings(t, clk, VDD / 2, "rise")
    ref_edges = measure.crossings(t, ref, VDD / 2, "rise")
    for name, value in figures(t, clk, supply, out_edges, ref_edges).items():
        print(f"{name} = {value:.6g}")
    plot(t, vctrl, out_edges, ref_edges, WORK / "lock_transient.png")


if __name__ == "__main__":
    main()
