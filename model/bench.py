"""Model bench: block figures at one corner, then the behavioural loop at N = 10 to 14."""

import argparse
import json
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks  # noqa: E402

# N = 11 and 13 take K_PD and T_P interpolated between the measured ratios
LOOP_RATIOS = (10, 11, 12, 13, 14)
GENERATED = "written by model/bench.py --write-params from the transistor blocks at this corner; do not edit"


def block_figures(params):
    """Scalar block figures, printed so that a run shows them beside the loop figures."""
    detector = params["detector"]
    vi = params["vi"]
    figures = {}
    for n in blocks.RATIOS:
        key = str(n)
        figures[f"kvco_mhz_per_v_n{n}"] = detector["kvco_hz_per_v"][key] / 1e6
        figures[f"kpd_v_per_rad_n{n}"] = detector["kpd_v_per_rad"][key]
        figures[f"tp_ns_n{n}"] = detector["tp_s"][key] * 1e9
    figures.update({
        "detector_k": detector["k"],
        "detector_pole_mhz": detector["pole_hz"] / 1e6,
        "r0_kohm": detector["r0_ohm"] / 1e3,
        "gvi_ua_per_v": vi["gm_a_per_v"] * 1e6,
        "vi_zero_mhz": vi["zero_hz"] / 1e6,
        "vi_pole_mhz": vi["poles_hz"][0] / 1e6,
        "steer_up_ua": vi["steer_up_a"] * 1e6,
        "steer_dn_ua": vi["steer_dn_a"] * 1e6,
        "regulator_pole_mhz": params["regulator"]["pole_hz"] / 1e6,
        "filter_r_kohm": params["filter"]["r_ohm"] / 1e3,
        "filter_c1_pf": params["filter"]["c1_f"] * 1e12,
        "filter_c2_pf": params["filter"]["c2_f"] * 1e12,
        "rc_tau_us": params["rccal"]["tau_s"] * 1e6,
        "rc_count": params["rccal"]["count"],
        "cs_code": params["rccal"]["cs"],
        "preset_settle_us": params["preset"]["settle_s"] * 1e6,
        "divider_max_mhz": params["divider"]["max_hz"] / 1e6,
    })
    for name in ("narrow_lo_v", "narrow_hi_v", "wide_lo_v", "wide_hi_v", "tap_lo_v", "tap_mid_v", "tap_hi_v"):
        figures[f"window_{name}"] = params["window"][name]
    return figures


def loop_figures(params, work):
    """Lock time and the linear loop at the codes the logic chose, for every N.

    Returns the rows and the problems found: a cold start that fails, or codes that
    leave the trim's. None while the loop model is missing."""
    if not (ROOT / "model" / "loopmodel.py").is_file():
        return None
    from model import loopmodel

    def cold_start(n):
        try:
            trim = loopmodel.trim(params, n)
            run = loopmodel.lock_run(params, n, Path(work) / f"loop_n{n}")
            linear = loopmodel.linear_at(params, n, run["codes"])
        except (RuntimeError, ValueError, KeyError) as error:
            return None, [f"N = {n}: {error}"]
        row = {"trim": trim, "chosen": run["codes"], "linear": linear, "lock_time_us": run["lock_time_us"]}
        return row, [f"N = {n}: the logic chose {text}" for text in loopmodel.code_mismatches(run["codes"], trim)]

    # the cold starts are independent runs, a few at once
    begin, start = child_cpu(), time.time()
    with ThreadPoolExecutor(blocks.WORKERS) as pool:
        results = list(pool.map(cold_start, LOOP_RATIOS))
    print(f"# cold starts at N = {LOOP_RATIOS[0]} to {LOOP_RATIOS[-1]}: {child_cpu() - begin:.0f} s cpu, "
          f"{time.time() - start:.0f} s wall", flush=True)
    rows, problems = {}, []
    for n, (row, found) in zip(LOOP_RATIOS, results):
        if row is not None:
            rows[n] = row
        problems += found
    return rows, problems


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def described(values):
    if isinstance(values, dict):
        return ", ".join(f"{key} {described(value)}" for key, value in values.items())
    if isinstance(values, (list, tuple)):
        return "(" + ", ".join(described(value) for value in values) + ")"
    if isinstance(values, float):
        return f"{values:.4g}"
    return str(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-params", action="store_true",
                        help="also write model/params/CORNER.json (MODEL_WRITE_PARAMS=1 does the same "
                             "under signoff sim)")
    options = parser.parse_args()
    options.write_params |= os.environ.get("MODEL_WRITE_PARAMS") == "1"
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / corner))
    work.mkdir(parents=True, exist_ok=True)

    begin = time.time()
    try:
        params, cpu = blocks.measure(work, header, netlist, corner, vdd, temp)
    except blocks.FAILURES as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)
    print(f"# blocks at {corner}: {sum(cpu.values()):.0f} s cpu in {len(cpu)} ngspice runs, "
          f"{time.time() - begin:.0f} s wall", flush=True)
    for name, seconds in sorted(cpu.items(), key=lambda item: -item[1])[:6]:
        print(f"#   {name}: {seconds:.1f} s cpu")

    text = json.dumps(params, indent=1) + "\n"
    (work / "params.json").write_text(text)
    if options.write_params:
        stored = dict(params, generated=GENERATED)
        path = ROOT / "model" / "params" / f"{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(stored, indent=1) + "\n")

    for name, value in block_figures(params).items():
        print(f"{name} = {value:.6g}")

    loop = loop_figures(params, work)
    if loop is None:
        print("# model/loopmodel.py is not there yet: block figures only")
        return
    rows, problems = loop
    print_loop(params, rows)
    if problems:
        for problem in problems:
            print(f"error: {problem}", file=sys.stderr)
        raise SystemExit(1)


def print_loop(params, rows):
    detector = params["detector"]
    for n, row in rows.items():
        key = str(n)
        if key in detector["kpd_v_per_rad"]:
            print(f"# N = {n}: measured K_VCO {detector['kvco_hz_per_v'][key] / 1e6:.0f} MHz/V in band "
                  f"{detector['band'][key]}, K_PD {detector['kpd_v_per_rad'][key]:.4g} V/rad at rd "
                  f"{detector['rd_code']}, cs {detector['cs']}")
        else:
            print(f"# N = {n}: K_PD and T_P interpolated in N*K_PD and N*T_P between the measured ratios")
        print(f"#   trim: {described(row['trim'])}")
        print(f"#   chosen by the logic: {described(row['chosen'])}")
        extra = {k: v for k, v in row["linear"].items() if k not in ("bandwidth_mhz", "phase_margin_deg")}
        print(f"#   loop at the chosen codes: {described(extra)}")
        print(f"bandwidth_mhz = {row['linear']['bandwidth_mhz']:.6g}")
        print(f"phase_margin_deg = {row['linear']['phase_margin_deg']:.6g}")
        print(f"lock_time_us = {row['lock_time_us']:.6g}")


if __name__ == "__main__":
    main()
