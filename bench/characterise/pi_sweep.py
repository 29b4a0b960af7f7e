#!/usr/bin/env python3
"""Clock path sweep: wck_rx, pi and clkbuf through all 64 codes and the wrap."""

import argparse
import json
import os
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ANALOG = ROOT / "analog"
TEMPLATE = ROOT / "bench" / "parts" / "pi_sweep.sp.in"

sys.path.insert(0, str(ROOT / "bench"))
from lib.corners import POINTS, kit_file, spiceinit  # noqa: E402

PERIOD = 250e-12
SEL_EDGE = 20e-12
SETTLE = 1e-9
WCK_DELAY = {"0": 0.0, "90": 62.5e-12, "180": 125e-12, "270": 187.5e-12}
GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}

OUTPUTS = ["ckd_s0", "ckd_s1", "ckd_m", "ckdb_s0", "ckdb_s1", "ckdb_m",
           "cke_s", "cke_m", "ckeb_s", "ckeb_m"]
PHASES = {"ckd": ["ckd_s0", "ckd_s1", "ckd_m"], "ckdb": ["ckdb_s0", "ckdb_s1", "ckdb_m"],
          "cke": ["cke_s", "cke_m"], "ckeb": ["ckeb_s", "ckeb_m"]}
LINES = ["ck0", "ck90", "ck180", "ck270"]
WAVES = ["wck0"] + LINES + OUTPUTS
SUPPLIES = {"wck_rx": "vrx", "pi": "vpi", "clkbuf": "vcb"}

# limits the sweep is judged on
MAX_STEP = 6e-12
DATA_TO_EDGE = (62.5e-12 - 4e-12, 62.5e-12 + 4e-12)
PERIOD_WINDOW = (225e-12, 275e-12)


def sel_bits(code):
    """sel[31:0] for one code, index k is sel<k>."""
    quadrant, remainder = divmod(code, 16)
    bits = [0] * 32
    for unit in range(16):
        phase = (quadrant + (1 if unit < remainder else 0)) % 4
        bits[2 * unit + 1], bits[2 * unit] = GRAY[phase]
    return bits


def code_sequence():
    return list(range(64)) + [0]


def sel_sources(codes, hold, vdd):
    starts = [0.0] + [SETTLE + hold * (k - 1) for k in range(1, len(codes))]
    history = [sel_bits(c) for c in codes]
    for k in range(1, len(codes)):
        changed = sum(a != b for a, b in zip(history[k - 1], history[k]))
        if changed != 1:
            raise SystemExit(f"code {codes[k - 1]} -> {codes[k]} toggles {changed} sel wires")
    lines = []
    for wire in range(31, -1, -1):
        level = history[0][wire]
        points = [(0.0, level * vdd)]
        for k in range(1, len(codes)):
            new = history[k][wire]
            if new != level:
                points.append((starts[k], level * vdd))
                points.append((starts[k] + SEL_EDGE, new * vdd))
                level = new
        pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines.append(f"vsel{wire} sel{wire} 0 pwl({pwl})")
    return "\n".join(lines), starts


def slicer_loads(mode):
    pins = ["ckd_s0", "ckd_s1", "ckdb_s0", "ckdb_s1", "cke_s", "ckeb_s"]
    if mode == "slicer":
        lines = ["vcm_p slp 0 0.47", "vcm_n sln 0 0.43", "vcm_r slr 0 0.45"]
        trim = " ".join(["vdd_sl"] + ["vss"] * 6)
        for k, pin in enumerate(pins):
            lines.append(f"Xsl{k} slp sln slr slr {pin} slq{k} slqb{k} {trim} vdd_sl vss slicer")
        return "\n".join(lines), f".include {ANALOG}/slicer.sp"
    return "\n".join(f"csl_{p} {p} vss {{2f*cfac}}" for p in pins), ""


def read_waves(path, names):
    columns = {n: [] for n in ["time"] + names}
    with open(path) as handle:
        for row in handle:
            fields = row.split()
            if len(fields) != 2 * len(names):
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                continue
            columns["time"].append(values[0])
            for k, name in enumerate(names):
                columns[name].append(values[2 * k + 1])
    return columns


def crossings(time, wave, level, rising):
    found = []
    for k in range(1, len(wave)):
        a, b = wave[k - 1], wave[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            found.append(time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a))
    return found


def clean_edges(time, wave, vdd):
    """Mid-rail edges, each confirmed by a full 20/80 swing, plus the raw counts."""
    low, high = 0.2 * vdd, 0.8 * vdd
    rises, falls = [], []
    state = None
    last_mid = None
    for k in range(1, len(wave)):
        a, b = wave[k - 1], wave[k]
        if (a < vdd / 2 <= b) or (a > vdd / 2 >= b):
            last_mid = time[k - 1] + (vdd / 2 - a) * (time[k] - time[k - 1]) / (b - a)
        if b >= high and state != "high":
            if state == "low" and last_mid is not None:
                rises.append(last_mid)
            state = "high"
        elif b <= low and state != "low":
            if state == "high" and last_mid is not None:
                falls.append(last_mid)
            state = "low"
    raw_rises = len(crossings(time, wave, vdd / 2, True))
    raw_falls = len(crossings(time, wave, vdd / 2, False))
    return rises, falls, raw_rises, raw_falls


def first_after(edges, t):
    for e in edges:
        if e >= t:
            return e
    return None


def transition_time(time, wave, vdd, start, low=0.1, high=0.9):
    """Rise time of the first rising edge after start, between two fractions of vdd."""
    t_low = first_after(crossings(time, wave, low * vdd, True), start)
    if t_low is None:
        return None
    t_high = first_after(crossings(time, wave, high * vdd, True), t_low)
    return None if t_high is None else t_high - t_low


def wrap(delta):
    return (delta + PERIOD / 2) % PERIOD - PERIOD / 2


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(POINTS))
    parser.add_argument("--wire", type=float, default=1.0)
    parser.add_argument("--hold", type=float, default=1.0, help="ns a code is held")
    parser.add_argument("--max-step", type=float, default=2.0, help="ps, transient max step")
    parser.add_argument("--load", choices=["auto", "cap", "slicer"], default="auto",
                        help="slicer clock pins as 2 fF or as the real slicer (auto: slicer if present)")
    parser.add_argument("--workdir", type=Path, default=None)
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveforms already in workdir, do not simulate")
    args = parser.parse_args()

    process, vdd, temp, rfac, cfac = POINTS[args.corner]
    model = kit_file("models", "ngspice", f"7nm_{process}.pm")
    load = args.load
    if load == "auto":
        load = "slicer" if (ANALOG / "slicer.sp").exists() else "cap"
    workdir = args.workdir or Path(tempfile.mkdtemp(prefix=f"pi_sweep_{args.corner}_"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit())

    hold = args.hold * 1e-9
    codes = code_sequence()
    sources, starts = sel_sources(codes, hold, vdd)
    stop = starts[-1] + hold
    loads, slicer_include = slicer_loads(load)
    waves_file = workdir / f"pi_sweep_{args.corner}.dat"

    deck = TEMPLATE.read_text()
    fills = {
        "MODEL": str(model), "ANALOG": str(ANALOG), "VDD": f"{vdd:.3f}", "RFAC": f"{rfac:.2f}",
        "CFAC": f"{cfac:.2f}", "WIRE": f"{args.wire:g}", "TEMP": str(temp),
        "SLICER_INCLUDE": slicer_include, "SLICER_LOADS": loads, "SEL_SOURCES": sources,
        "SEL_PORTS": " ".join(f"sel{k}" for k in range(31, -1, -1)),
        "TSTOP": f"{stop:.4e}", "TMAX": f"{args.max_step:g}p", "WAVES": str(waves_file),
    }
    for phase, delay in WCK_DELAY.items():
        fills[f"T{phase}"] = f"{delay:.4e}"
    for key, value in fills.items():
        deck = deck.replace(f"@{key}@", value)
    deck_file = workdir / f"pi_sweep_{args.corner}.sp"
    deck_file.write_text(deck)

    # simulate
    env = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_file = workdir / f"pi_sweep_{args.corner}.log"
    if not args.reuse:
        with open(log_file, "w") as log:
            subprocess.run(["ngspice", "-b", str(deck_file)], cwd=workdir, env=env,
                           stdout=log, stderr=subprocess.STDOUT, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if "sweep finished" not in log_file.read_text() or not waves_file.exists():
        print(f"simulation did not finish, see {log_file}")
        return 1

    names = WAVES + [f"i_{s}" for s in SUPPLIES]
    data = read_waves(waves_file, names)
    time = data["time"]
    if not time or time[-1] < 0.99 * stop:
        print(f"waveform ends early, see {log_file}")
        return 1

    wck_rises = crossings(time, data["wck0"], vdd / 2, True)
    edges = {n: clean_edges(time, data[n], vdd) for n in OUTPUTS}
    # the shaped phases never reach the rails, so take their plain mid-rail crossings
    for name in LINES:
        edges[name] = (crossings(time, data[name], vdd / 2, True),
                       crossings(time, data[name], vdd / 2, False), 0, 0)
    failures = []

    # edge counts over the whole sweep
    for name in OUTPUTS:
        rises, falls, raw_rises, raw_falls = edges[name]
        if raw_rises != len(rises) or raw_falls != len(falls):
            failures.append(f"{name}: runt or glitch ({raw_rises} mid rises, {len(rises)} full)")
        late = [t for t in rises if t > SETTLE / 2]
        gaps = [b - a for a, b in zip(late, late[1:])]
        bad = [g for g in gaps if not PERIOD_WINDOW[0] <= g <= PERIOD_WINDOW[1]]
        if bad:
            failures.append(f"{name}: {len(bad)} rising-edge gaps outside 225-275 ps "
                            f"(worst {max(bad, key=lambda g: abs(g - PERIOD)) * 1e12:.1f} ps)")

    # per-code timing
    table = []
    for k, code in enumerate(codes):
        end = starts[k + 1] if k + 1 < len(codes) else stop
        refs = [t for t in wck_rises if t <= end - PERIOD - 20e-12]
        if not refs or refs[-1] < starts[k]:
            failures.append(f"code {code}: no wck0 edge to measure from")
            continue
        ref = refs[-1]
        row = {"code": code, "ref": ref}
        for name in OUTPUTS + LINES:
            rises, falls, _, _ = edges[name]
            rise = first_after(rises, ref)
            fall = first_after(falls, rise) if rise is not None else None
            row[name] = None if rise is None else rise - ref
            row[name + "_high"] = None if fall is None else fall - rise
        missing = [n for n in OUTPUTS + LINES if row[n] is None or row[n + "_high"] is None]
        if missing:
            failures.append(f"code {code}: no edge on {' '.join(missing)}")
            continue
        table.append(row)

    if len(table) != len(codes):
        for line in failures:
            print("FAIL", line)
        return 1

    # steps, unwrapped against the previous code
    for k, row in enumerate(table):
        row["step"] = None if k == 0 else wrap(row["ckd_s0"] - table[k - 1]["ckd_s0"])
        row["estep"] = None if k == 0 else wrap(row["cke_s"] - table[k - 1]["cke_s"])
        row["d2e"] = wrap(row["cke_s"] - row["ckd_s0"])
        row["odd"] = wrap(row["ckdb_s0"] - row["ckd_s0"] - PERIOD / 2)
        row["duty"] = row["ckd_s0_high"] - PERIOD / 2
    steps = [r["step"] for r in table[1:]] + [r["estep"] for r in table[1:]]
    monotonic = all(s > 0 for s in steps)
    unwrapped, phase = [], 0.0
    for row in table[1:]:
        phase += row["step"]
        unwrapped.append(phase)
    total = unwrapped[-1]

    # every output edge belongs to exactly one wck0 edge, counting the one-period slip
    start_delay = table[0]["ckd_s0"]
    counts = {}
    for name in OUTPUTS:
        late = [t for t in edges[name][0] if t > SETTLE / 2]
        offset = table[0][name] - start_delay
        window = (late[0] - start_delay - offset - 20e-12,
                  late[-1] - start_delay - offset - total + 20e-12)
        expected = sum(1 for t in wck_rises if window[0] <= t <= window[1])
        counts[name] = len(late)
        if len(late) != expected:
            failures.append(f"{name}: {len(late)} rising edges, expected {expected}")
    inl = max(abs(p - (k + 1) * total / len(unwrapped)) for k, p in enumerate(unwrapped))

    print(f"corner {args.corner}, wire {args.wire:g}, hold {args.hold:g} ns, slicer pins: {load}")
    print(f"{'code':>4} {'sel':>10} {'ckd_s0':>8} {'step':>6} {'cke_s':>8} {'step':>6} "
          f"{'d2e':>6} {'odd':>6} {'duty':>6}")
    for row in table:
        sel = int("".join(str(b) for b in reversed(sel_bits(row["code"]))), 2)
        step = "" if row["step"] is None else f"{row['step'] * 1e12:6.2f}"
        estep = "" if row["estep"] is None else f"{row['estep'] * 1e12:6.2f}"
        print(f"{row['code']:4d} {sel:#010x} {row['ckd_s0'] * 1e12:8.2f} {step:>6} "
              f"{row['cke_s'] * 1e12:8.2f} {estep:>6} {row['d2e'] * 1e12:6.2f} "
              f"{row['odd'] * 1e12:6.2f} {row['duty'] * 1e12:6.2f}")

    # skew, transition times and quadrature
    skew = {}
    for phase_name, pins in PHASES.items():
        spread = []
        for r in table:
            offsets = [wrap(r[p] - r[pins[0]]) for p in pins]
            spread.append(max(offsets) - min(offsets))
        skew[phase_name] = max(spread)
    slowest = {}
    probe = table[-1]["ref"]
    for name in OUTPUTS:
        slowest[name] = transition_time(time, data[name], vdd, probe)
    # the ramps stop short of the rails, so they are timed from 20 to 80 %
    slowest["ck0"] = transition_time(time, data["ck0"], vdd, probe, 0.2, 0.8)
    quadrature = []
    for row in table:
        times = [row[n] for n in LINES]
        for a, b in zip(times, times[1:] + [times[0] + PERIOD]):
            quadrature.append(wrap(b - a - PERIOD / 4))

    power = {}
    span = [k for k, t in enumerate(time) if t >= SETTLE]
    for block in SUPPLIES:
        current = data[f"i_{block}"]
        charge = sum(0.5 * (current[k] + current[k - 1]) * (time[k] - time[k - 1])
                     for k in span[1:])
        power[block] = -charge * vdd / (time[span[-1]] - time[span[0]])

    results = {
        "pi_codes": len(table) - 1,
        "pi_max_step_ps": max(steps) * 1e12,
        "pi_min_step_ps": min(steps) * 1e12,
        "pi_monotonic": int(monotonic),
        "pi_total_ps": total * 1e12,
        "pi_inl_ps": inl * 1e12,
        "data_to_edge_min_ps": min(r["d2e"] for r in table) * 1e12,
        "data_to_edge_max_ps": max(r["d2e"] for r in table) * 1e12,
        "duty_error_ps": max((r["duty"] for r in table), key=abs) * 1e12,
        "odd_spacing_error_ps": max((r["odd"] for r in table), key=abs) * 1e12,
        "quadrature_error_ps": max(quadrature, key=abs) * 1e12,
        "ck0_rise_20_80_ps": (slowest["ck0"] or 0) * 1e12,
        "clkbuf_rise_max_ps": max(slowest[n] or 0 for n in OUTPUTS) * 1e12,
        "edges_ckd_s0": counts["ckd_s0"],
        "cpu_s": cpu,
    }
    for phase_name, value in skew.items():
        results[f"skew_{phase_name}_ps"] = value * 1e12
    for block, value in power.items():
        results[f"power_{block}_mw"] = value * 1e3

    if max(steps) > MAX_STEP:
        failures.append(f"largest step {max(steps) * 1e12:.2f} ps")
    if not monotonic:
        failures.append("not monotonic")
    if not DATA_TO_EDGE[0] <= min(r["d2e"] for r in table) <= max(r["d2e"] for r in table) <= DATA_TO_EDGE[1]:
        failures.append("data-to-edge outside 62.5 +- 4 ps")

    print()
    for key, value in results.items():
        print(f"{key} {value:.3f}" if isinstance(value, float) else f"{key} {value}")
    (workdir / f"pi_sweep_{args.corner}.json").write_text(json.dumps(results, indent=1))
    print(f"deck {deck_file}")
    for line in failures:
        print("FAIL", line)
    print("PASS" if not failures else "FAILED")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
