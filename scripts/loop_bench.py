"""Closed-loop transistor bench of cspll."""

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, loopmodel, rules  # noqa: E402
from scripts import measure  # noqa: E402

F_REF = 50e6
N_RATIO = 12
F_TARGET = N_RATIO * F_REF
LOCK_US = float(os.environ.get("LOOP_SLICE_NS", "4000")) / 1e3
TOLERANCE_HZ = 0.5e6

TP_CODE = 4

WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
HEADER = os.environ.get("SIGNOFF_HEADER")
NETLIST = os.environ.get("SIGNOFF_NETLIST")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
TEMP = float(os.environ.get("SIGNOFF_TEMP", "27"))

PORTS = ("vdd 0 ref_in en clk_out ref_clk div_out ds0 ds1 ds2 ds3 ds4 ds5 win_hi win_lo rc_done "
         "band0 band1 band2 band3 rd0 rd1 rd2 rd3 rd4 cs0 cs1 cs2 tp0 tp1 tp2 n0 n1 n2 n3 "
         "div_en track steer_up steer_dn preset0 preset1 rc_start wide")


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


CODES = {"rd": 0, "cs": 0, "tp": TP_CODE}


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
    deck = write_deck(name, band, track, ref_delay, vctrl, stop, saves, WORK / f"{name}.txt")
    return simulate(name, deck, stop, len(saves))


def run_deck(name, lines, stop, columns):
    deck = WORK / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return simulate(name, deck, stop, columns)


def simulate(name, deck, stop, columns):
    data = WORK / f"{name}.txt"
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
    t, values = measure.read_columns(data, columns)
    if t[-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{deck} stopped at {t[-1] * 1e9:.1f} ns, see {log}")
    cpu = usage.ru_utime + usage.ru_stime
    print(f"# {name}: {time.time() - begin:.0f} s wall, {cpu:.0f} s cpu for {stop * 1e9:.0f} ns, "
          f"{cpu / (stop * 1e6):.0f} s cpu per simulated us", flush=True)
    return t, values


def rc_timer():
    """cs code from the replica RC timer at this corner, as the logic sets it."""
    session = blocks.Session(WORK / "rc_timer", HEADER, NETLIST, VDD)
    blocks.measure_bias(session)
    timer = blocks.measure_rccal(session)
    if not rules.rc_count_valid(timer["count"]):
        raise RuntimeError(f"RC timer count {timer['count']} is outside its valid range")
    print(f"# rc timer {timer['tau_s'] * 1e6:.3f} us, count {timer['count']}, cs code {timer['cs']}",
          flush=True)
    return timer["cs"]


def ring_frequency(name, band, vctrl):
    stop = 60e-9
    saves = ["v(xdut.ph3)", "v(xdut.phb3)", "v(xdut.tap_lo)", "v(xdut.tap_mid)", "v(xdut.tap_hi)"]
    t, (ph3, phb3, *taps) = run(name, band, 0, 10e-9, vctrl, stop, saves)
    edges = measure.crossings(t, ph3 - phb3, 0.0)
    frequency = measure.mean_frequency(edges, 25e-9, stop) if np.count_nonzero(edges > 25e-9) >= 5 else 0.0
    return frequency, [float(np.mean(tap[t > 25e-9])) for tap in taps]


def choose_band(mid):
    """Binary band search at the mid tap, then the nearer of the last two bands; also the ladder taps."""
    low, high = 0, 15
    measured = {}
    while low < high:
        band = (low + high) // 2
        measured[band], taps = ring_frequency(f"band{band}", band, mid)
        print(f"# band {band} at {mid:.3f} V: {measured[band] / 1e6:.1f} MHz", flush=True)
        if measured[band] > F_TARGET:
            low = band + 1
        else:
            high = band
    if low not in measured:
        measured[low], taps = ring_frequency(f"band{low}", low, mid)
    candidates = [b for b in (low - 1, low) if b in measured]
    return min(candidates, key=lambda b: abs(measured[b] - F_TARGET)), taps


def trim(band, taps):
    """Ring at the three ladder taps: the lock point by a quadratic fit, rd as the logic's trim sets it."""
    with ThreadPoolExecutor(3) as pool:
        freqs = [f for f, _ in pool.map(lambda v: ring_frequency(f"sweep{v:.3f}", band, v), taps)]
    for v, f in zip(taps, freqs):
        print(f"# band {band} vctrl {v:.3f} V: {f / 1e6:.2f} MHz", flush=True)
    if min(freqs) <= 0:
        raise RuntimeError("the ring did not oscillate in the vctrl sweep")
    counts = [int(f * 128 / F_REF) for f in freqs]
    CODES["rd"] = rules.rd_from_counts(counts[0], counts[2], N_RATIO)
    fit = np.polyfit(taps, freqs, 2)
    roots = np.roots(fit - np.array([0, 0, F_TARGET]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and taps[0] - 0.2 < r.real < taps[-1] + 0.2]
    if not roots:
        raise RuntimeError(f"{F_TARGET / 1e6:.0f} MHz is not reached in the chosen band")
    vlock = min(roots, key=lambda r: abs(r - taps[1]))
    slope = np.polyval(np.polyder(fit), vlock)
    print(f"# band {band}, lock near {vlock:.4f} V, K_VCO {slope / 1e6:.0f} MHz/V, trim counts "
          f"{counts[0]} and {counts[2]}, rd code {CODES['rd']}", flush=True)
    return vlock, slope


def align(band, vlock, slope):
    """Correct the preset from the measured frequency, then find the windows against the detector's ring stage."""
    period = 1 / F_TARGET
    for attempt in range(4):
        saves = ["v(xdut.ph1)", "v(xdut.phb1)", "v(xdut.p)"]
        t, (ph1, phb1, p) = run(f"align{attempt}", band, 0, 10e-9, vlock, 90e-9, saves)
        rises = measure.crossings(t, ph1 - phb1, 0.0)
        rises = rises[rises > 30e-9]
        error = measure.mean_frequency(rises, 30e-9, 90e-9) - F_TARGET
        print(f"# align {attempt}: vctrl {vlock:.5f} V, {error / 1e6:+.3f} MHz from lock", flush=True)
        if abs(error) <= TOLERANCE_HZ:
            break
        vlock -= error / slope
    else:
        raise RuntimeError(f"vctrl preset not within {TOLERANCE_HZ / 1e6:.1f} MHz of lock")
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


def step_error(params, band, vlock, out_edges, ref_edges):
    """The model from the transistors' own phase step, against their response."""
    period = 1 / F_TARGET
    stop = LOCK_US * 1e-6
    ref_edges = ref_edges[ref_edges < stop - period]
    offsets = measure.edge_offsets(out_edges, ref_edges, ref_edges[0], ref_edges[-1], period)
    step = offsets[0] - offsets[-1]
    state = dict(CODES, band=band, vctrl=vlock)
    model_refs, model_offsets = loopmodel.step_response(params, N_RATIO, state, step, stop, WORK / "step")
    print(f"# phase step {step * 1e12:.0f} ps; model from the same step, first offsets "
          f"{(model_offsets[0] - model_offsets[-1]) * 1e12:.0f} ps", flush=True)
    return measure.step_error_pct(ref_edges - ref_edges[0], offsets,
                                  model_refs - model_refs[0], model_offsets)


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
    CODES["cs"] = rc_timer()
    band, taps = choose_band(0.64 * VDD)
    vlock, slope = trim(band, taps)
    print(f"# rd code {CODES['rd']}, cs code {CODES['cs']}, tp code {CODES['tp']}", flush=True)
    vlock, shift = align(band, vlock, slope)
    if LOCK_US < 1.0:
        lock_run(band, vlock, shift)
        print(f"# slice of {LOCK_US * 1e3:.0f} ns only, no figures")
        return
    # the model's block figures are measured on another core while the transistor loop runs
    with ThreadPoolExecutor(1) as pool:
        model = pool.submit(blocks.measure, WORK / "model", HEADER, NETLIST, CORNER, VDD, TEMP,
                            (N_RATIO,))
        t, clk, ref, supply, vctrl = lock_run(band, vlock, shift)
        try:
            params, cpu = model.result()
        except blocks.FAILURES as error:
            # the transistor figures stand on their own; step_error_pct is left unmeasured
            params = None
            print(f"# model blocks failed, no step_error_pct: {error}", flush=True)
        else:
            print(f"# model blocks: {sum(cpu.values()):.0f} s cpu", flush=True)
            (WORK / "model" / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    out_edges = measure.crossings(t, clk, VDD / 2, "rise")
    ref_edges = measure.crossings(t, ref, VDD / 2, "rise")
    for name, value in figures(t, clk, supply, out_edges, ref_edges).items():
        print(f"{name} = {value:.6g}")
    if params is not None:
        print(f"step_error_pct = {step_error(params, band, vlock, out_edges, ref_edges):.6g}")
    plot(t, vctrl, out_edges, ref_edges, WORK / "lock_transient.png")


if __name__ == "__main__":
    main()
