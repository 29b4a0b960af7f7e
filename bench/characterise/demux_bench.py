#!/usr/bin/env python3
"""Slicer-and-demux block bench: timing slack of every demux flop, output stability and bit check."""
import argparse
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib.corners import POINTS, kit_file, spiceinit  # noqa: E402

# speed factor of the behavioural slicer stand-in
# The stand-in knows the process alone, so at a crossing it ignores the supply and the passives.
STANDIN_SPEED = {"tt": 1.00, "ss_hot": 1.25, "ss_cold": 1.25, "ff_hot": 0.85, "ff_cold": 0.85,
                 "x_ss_cold_rhi": 1.25, "x_ff_hot_low": 0.85, "x_ss_hot_fastrc": 1.25, "x_ff_cold_slowrc": 0.85}

UI = 125.0
FIRST_EDGE = 100.0
RELEASE = 900.0
SEED = 20261
MARGIN = 25.0
OUTPUT_WINDOW = 75.0
LATENCY = 2

STREAMS = ["even_up", "even_lo", "odd_up", "odd_lo", "even_edge", "odd_edge"]
SLICER_PIN = {"even_up": "d0", "even_lo": "d1", "odd_up": "d2", "odd_lo": "d3", "even_edge": "d4", "odd_edge": "d5"}
RANK1 = {"even_up": "ckdb", "even_lo": "ckdb", "odd_up": "ckd", "odd_lo": "ckd", "even_edge": "ckeb_late", "odd_edge": "cke_late"}
RANK2 = {"even_up": "ckd", "even_lo": "ckd", "odd_up": "ckdb", "odd_lo": "ckdb", "even_edge": "ckdb", "odd_edge": "ckeb"}


def node(name):
    return name if re.fullmatch(r"(d\d|q\d+|ck2|ckd|ckdb|cke|ckeb|rstn)", name) else f"xdemux.{name}"


def flop_list():
    flops = [("divider", "ck2d", "ckd"), ("retime", "ck2", "ckdb")]
    for s in STREAMS:
        flops.append((f"{s}_rank1", SLICER_PIN[s], RANK1[s]))
        flops.append((f"{s}_rank2", f"{s}_rank1", RANK2[s]))
        if s in ("even_up", "even_lo"):
            flops.append((f"{s}_early", f"{s}_rank2", "ck2db"))
            flops.append((f"{s}_late", f"{s}_rank2", "ck2d"))
            flops.append((f"{s}_out1", f"{s}_early", "ck2b"))
            flops.append((f"{s}_out2", f"{s}_late", "ck2b"))
        else:
            flops.append((f"{s}_early", f"{s}_rank2", "ck2"))
            flops.append((f"{s}_out1", f"{s}_early", "ck2b"))
            flops.append((f"{s}_out2", f"{s}_rank2", "ck2b"))
    return flops


def pwl(points):
    return " ".join(f"{t:.1f}p {v:.7f}" for t, v in points)


def differential(name, levels, times, cm=0.45):
    """Hold each level for one WCK period centred on its sample time, 20 ps steps between."""
    plus, minus = [(0.0, cm + levels[0] / 2)], [(0.0, cm - levels[0] / 2)]
    for level, t in zip(levels, times):
        start, end = max(t - 115.0, 1.0), t + 115.0
        if start <= plus[-1][0]:
            start = plus[-1][0] + 1.0
        plus += [(start, cm + level / 2), (end, cm + level / 2)]
        minus += [(start, cm - level / 2), (end, cm - level / 2)]
    return [f"V{name}_p {name}_p 0 pwl({pwl(plus)})", f"V{name}_n {name}_n 0 pwl({pwl(minus)})"]


def stimulus(symbols, centre=(0.0, 0.0)):
    # PAM3 at 0 and +-80 mV with +-15 mV spread, against thresholds at +-40 mV
    rng = random.Random(SEED)
    pam = [rng.choice((-1, 0, 1)) for _ in range(symbols)]
    data = [0.080 * p + rng.uniform(-0.015, 0.015) for p in pam]
    edge = [rng.choice((-1, 1)) * rng.choice((1e-4, 1e-4, 1e-4, 1e-4, 3e-4, 1e-3, 1e-2)) for _ in range(symbols)]
    times = [FIRST_EDGE + UI * k for k in range(symbols)]
    lines = []
    lines += differential("even", data[0::2], times[0::2])
    lines += differential("odd", data[1::2], times[1::2])
    lines += differential("edge_even", [centre[0] + e for e in edge[0::2]], [t + UI / 2 for t in times[0::2]])
    lines += differential("edge_odd", [centre[1] + e for e in edge[1::2]], [t + UI / 2 for t in times[1::2]])
    return "\n".join(lines), data, edge


def crossings(t, v, level):
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    rising = above[idx + 1]
    return times, rising


def value_at(t, v, when):
    return float(np.interp(when, t, v))


EDGE_DECK = """* edge slicer threshold search
.include {models}
.include {slicer}
.param vdd={vdd} vddq={vdd} rfac={rfac} cfac={cfac} wire={wire} standin_speed={speed}
.param cm=0.45 vth=20m
.temp {temp}
Vslicer vdds 0 {{vdd}}
Vthp vthp 0 {{cm+vth}}
Vcke cke 0 pulse(0 {{vdd}} 152.5p 20p 20p 105p 250p)
Vckeb ckeb 0 pulse(0 {{vdd}} 277.5p 20p 20p 105p 250p)
{inputs}
Xeven_edge edge_even_p edge_even_n vthp vthp cke d4 d4b vdds 0 0 0 0 0 0 vdds 0 slicer
Xodd_edge edge_odd_p edge_odd_n vthp vthp ckeb d5 d5b vdds 0 0 0 0 0 0 vdds 0 slicer
Cd4 d4 0 {{2f*wire*cfac}}
Cd5 d5 0 {{2f*wire*cfac}}
.tran 1p {tstop}p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data} v(d4) v(d5)
echo "bench finished"
quit
.endc
.end
"""


def edge_thresholds(corner, runfolder, wire, slicer):
    """Find each edge slicer's switching input at trim code 64 with two staircase passes."""
    process, vdd, temp, rfac, cfac = POINTS[corner]
    speed = STANDIN_SPEED[corner]
    centre = [0.0, 0.0]
    for span, step in ((20e-3, 5e-4), (6e-4, 4e-5)):
        count = int(round(2 * span / step)) + 1
        levels = [[c - span + step * j for j in range(count)] for c in centre]
        even_times = [FIRST_EDGE + UI / 2 + 250.0 * j for j in range(count)]
        odd_times = [t + UI for t in even_times]
        inputs = "\n".join(differential("edge_even", levels[0], even_times) + differential("edge_odd", levels[1], odd_times))
        data = runfolder / f"edge_search_{corner}_w{wire}.txt"
        deck = runfolder / f"edge_search_{corner}_w{wire}.sp"
        deck.write_text(EDGE_DECK.format(models=kit_file("models", "ngspice", f"7nm_{process}.pm"), slicer=slicer, vdd=f"{vdd:.3f}", rfac=rfac,
                                         cfac=cfac, wire=wire, speed=speed, temp=temp, inputs=inputs,
                                         tstop=odd_times[-1] + 300.0, data=data))
        if data.exists():
            data.unlink()
        env = dict(os.environ, SPICE_USERINIT_DIR=str(runfolder))
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=runfolder, env=env, capture_output=True, text=True)
        if proc.returncode != 0 or "bench finished" not in proc.stdout + proc.stderr or not data.exists():
            raise RuntimeError(f"{corner}: edge slicer threshold search failed")
        table = np.loadtxt(data, skiprows=1)
        t = table[:, 0] * 1e12
        for i, (pin, times) in enumerate(((1, even_times), (2, odd_times))):
            ones = [value_at(t, table[:, pin], ts + 245.0) > vdd / 2 for ts in times]
            if all(ones) or not any(ones):
                raise RuntimeError(f"{corner}: edge slicer {i} does not switch within {span * 1e3:.1f} mV of its guess")
            # near its threshold a slicer may toggle, so count zeros rather than look for one step
            zeros = ones.count(False)
            centre[i] = levels[i][0] + step * (zeros - 0.5)
    return tuple(centre)


def run_corner(corner, runfolder, wire, slicer, words, centre_edges=False):
    process, vdd, temp, rfac, cfac = POINTS[corner]
    speed = STANDIN_SPEED[corner]

    # deck
    runfolder = Path(runfolder).resolve()
    runfolder.mkdir(parents=True, exist_ok=True)
    (runfolder / ".spiceinit").write_text(spiceinit())

    tstop = RELEASE + 500.0 * (words + 4)
    symbols = int(tstop / UI) + 2
    centre = edge_thresholds(corner, runfolder, wire, slicer) if centre_edges else (0.0, 0.0)
    inputs, data, edge = stimulus(symbols, centre)

    flops = flop_list()
    nets = ["ckd", "ckdb", "cke", "ckeb", "cke_late", "ckeb_late", "ck2", "ck2b", "ck2d", "ck2db", "rstn"] + [f"q{i}" for i in range(12)]
    nets = list(dict.fromkeys(nets + [d for _, d, _ in flops]))
    vectors = " ".join(f"v({node(n)})" for n in nets) + " i(vdemux)"

    tag = f"{corner}_w{wire}"
    datafile = runfolder / f"demux_bench_{tag}.txt"
    deck = (ROOT / "bench" / "parts" / "demux_bench.sp").read_text()
    for key, val in {
        "CORNER": corner, "WIRE": str(wire), "MODELS": str(kit_file("models", "ngspice", f"7nm_{process}.pm")),
        "SLICER": str(slicer), "DEMUX": str(ROOT / "analog" / "demux.sp"),
        "VDD": f"{vdd:.3f}", "RFAC": f"{rfac}", "CFAC": f"{cfac}", "SPEED": f"{speed}", "TEMP": str(temp),
        "RELEASE": f"{RELEASE}p", "RELEASE_END": f"{RELEASE + 20}p", "INPUTS": inputs,
        "TSTOP": f"{tstop}p", "DATA": str(datafile), "VECTORS": vectors,
    }.items():
        deck = deck.replace(f"@{key}@", val)
    deckfile = runfolder / f"demux_bench_{tag}.sp"
    deckfile.write_text(deck)
    if datafile.exists():
        datafile.unlink()

    # run
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(runfolder))
    proc = subprocess.run(["ngspice", "-b", deckfile.name], cwd=runfolder, env=env, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = proc.stdout + proc.stderr
    (runfolder / f"demux_bench_{tag}.log").write_text(log)

    # an aborted ngspice run can still exit 0
    if proc.returncode != 0 or "bench finished" not in log or re.search(r"(?i)timestep too small|aborted|fatal", log):
        raise RuntimeError(f"{corner}: simulation failed, see {runfolder}/demux_bench_{tag}.log")
    if not datafile.exists():
        raise RuntimeError(f"{corner}: no waveform data written")
    table = np.loadtxt(datafile, skiprows=1)
    names = datafile.read_text().split("\n", 1)[0].split()
    col = {n: table[:, i] for i, n in enumerate(names)}
    t = col["time"] * 1e12
    if t[-1] < tstop * 0.999:
        raise RuntimeError(f"{corner}: transient stopped at {t[-1]:.0f} ps of {tstop:.0f} ps")

    def wave(n):
        return col[f"v({node(n)})"]

    # clock edges
    half = vdd / 2
    edges = {}
    for n in ("ckd", "ckdb", "cke", "ckeb", "cke_late", "ckeb_late", "ck2", "ck2b", "ck2d", "ck2db"):
        times, rising = crossings(t, wave(n), half)
        edges[n] = times[rising]

    ck2_rise = edges["ck2"][edges["ck2"] > RELEASE]
    in_reset = (t > 300.0) & (t < RELEASE)
    if wave("ck2")[in_reset].max() > half:
        raise RuntimeError(f"{corner}: ck2 toggles while rstn is low")
    if len(ck2_rise) < words:
        raise RuntimeError(f"{corner}: only {len(ck2_rise)} rising ck2 edges")
    start = ck2_rise[0] + 500.0
    checked = ck2_rise[(ck2_rise >= ck2_rise[0] + 500.0 * (LATENCY + 1)) & (ck2_rise <= tstop - 100.0)]

    # setup and hold at every flop
    results = []
    for name, dnet, clk in flops:
        dtimes, _ = crossings(t, wave(dnet), half)
        setup, hold = [], []
        for edge_time in edges[clk][(edges[clk] > start) & (edges[clk] < tstop - 300.0)]:
            prior = dtimes[dtimes <= edge_time]
            later = dtimes[dtimes > edge_time]
            if len(prior):
                setup.append(edge_time - prior[-1])
            if len(later):
                hold.append(later[0] - edge_time)
        if not setup or not hold:
            raise RuntimeError(f"{corner}: no transitions at the input of {name}")
        results.append((name, clk, min(setup) - MARGIN, min(hold) - MARGIN))

    # output stability around each rising ck2 at the pins
    before_ck2, after_ck2 = [], []
    for i in range(12):
        qt, _ = crossings(t, wave(f"q{i}"), half)
        for edge_time in checked:
            prior = qt[qt <= edge_time]
            later = qt[qt > edge_time]
            if len(prior):
                before_ck2.append(edge_time - prior[-1])
            if len(later):
                after_ck2.append(later[0] - edge_time)
    if not before_ck2 or not after_ck2:
        raise RuntimeError(f"{corner}: q never changes in the check window")

    # slicer decisions read just before each slicer samples again
    def decision(pin, sample):
        return value_at(t, wave(pin), sample + 245.0) > half

    symbol_times = np.array([FIRST_EDGE + UI * k for k in range(symbols)])
    errors = bits = mismatches = 0
    for edge_time in checked:
        raising = edges["ckd"][edges["ckd"] <= edge_time]
        if not len(raising) or edge_time - raising[-1] > 120.0:
            raise RuntimeError(f"{corner}: cannot find the ckd edge under ck2 at {edge_time:.0f} ps")
        s0 = raising[-1] - 500.0 * LATENCY
        k0 = int(round((s0 - FIRST_EDGE) / UI))
        expect = []
        for i in range(4):
            ts = symbol_times[k0 + i]
            up, lo = ("d0", "d1") if i % 2 == 0 else ("d2", "d3")
            expect += [decision(up, ts), decision(lo, ts)]
        for i in range(4):
            expect.append(decision("d4" if i % 2 == 0 else "d5", symbol_times[k0 + i] + UI / 2))
        for i, want in enumerate(expect):
            got = value_at(t, wave(f"q{i}"), edge_time) > half
            if got != want:
                errors += 1
                print(f"  bit error: q{i} at {edge_time:.0f} ps, wanted {int(want)}")
            bits += 1
        for i in range(4):
            k = k0 + i
            level = data[k]
            mismatches += expect[2 * i] != (level > 0.040)
            mismatches += expect[2 * i + 1] != (level > -0.040)
            mismatches += expect[8 + i] != (edge[k] > 0)

    # slicer clock-to-q at the demux pins
    def clock_to_q(pin, clk):
        dt, _ = crossings(t, wave(pin), half)
        ce = edges[clk]
        worst = 0.0
        for x in dt[dt > start]:
            prior = ce[ce < x]
            if len(prior):
                worst = max(worst, x - prior[-1])
        return worst

    c2q_data = max(clock_to_q("d0", "ckd"), clock_to_q("d1", "ckd"), clock_to_q("d2", "ckdb"), clock_to_q("d3", "ckdb"))
    c2q_edge = max(clock_to_q("d4", "cke"), clock_to_q("d5", "ckeb"))

    window = (t >= checked[0]) & (t <= checked[-1])
    current = -col["i(vdemux)"]
    power = np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]) * vdd * 1e3

    return {
        "corner": corner, "wire": wire, "flops": results, "cpu": cpu,
        "setup": min(r[2] for r in results), "hold": min(r[3] for r in results),
        "worst_setup_flop": min(results, key=lambda r: r[2])[0], "worst_hold_flop": min(results, key=lambda r: r[3])[0],
        "q_before": min(before_ck2), "q_after": min(after_ck2), "errors": errors, "bits": bits,
        "mismatches": mismatches, "power_mw": power, "c2q_data": c2q_data, "c2q_edge": c2q_edge,
        "deck": str(deckfile), "centre": centre,
        "devices": sum(1 for line in (ROOT / "analog" / "demux.sp").read_text().splitlines() if line.startswith(("N", "n"))),
    }


def report(r):
    print(f"corner {r['corner']} wire {r['wire']} deck {r['deck']}")
    print(f"{'flop':20s} {'clock':6s} {'setup slack ps':>15s} {'hold slack ps':>14s}")
    for name, clk, setup, hold in r["flops"]:
        print(f"{name:20s} {clk:6s} {setup:15.1f} {hold:14.1f}")
    print(f"demux_setup_slack_ps = {r['setup']:.1f} ({r['worst_setup_flop']})")
    print(f"demux_hold_slack_ps = {r['hold']:.1f} ({r['worst_hold_flop']})")
    print(f"demux_q_stable_before_ck2_ps = {r['q_before']:.1f}")
    print(f"demux_q_stable_after_ck2_ps = {r['q_after']:.1f}")
    print(f"demux_q_stable_slack_ps = {min(r['q_before'], r['q_after']) - OUTPUT_WINDOW:.1f}")
    print(f"demux_bit_errors = {r['errors']}")
    print(f"demux_bits_checked = {r['bits']}")
    print(f"demux_latency_ck2_cycles = {LATENCY}")
    print(f"demux_power_mw = {r['power_mw']:.3f}")
    print(f"slicer_c2q_max_data_ps = {r['c2q_data']:.1f}")
    print(f"slicer_c2q_max_edge_ps = {r['c2q_edge']:.1f}")
    print(f"slicer_decision_mismatches = {r['mismatches']}")
    print(f"edge_inputs_centred_on_mv = {r['centre'][0] * 1e3:.3f} {r['centre'][1] * 1e3:.3f}")
    print(f"demux_devices = {r['devices']}")
    print(f"cpu_seconds = {r['cpu']:.1f}")
    sys.stdout.flush()


def write_table(rows, path, slicer):
    lines = [
        "# Demux bench results",
        "",
        f"These figures come from `bench/characterise/demux_bench.py` with {slicer} at trim code 64, "
        f"fixed seed {SEED} and wire = {rows[0]['wire']}. "
        "Slack is the margin at a flop's input against its capturing clock edge at VDD/2, less 25 ps. "
        f"The q outputs hold the word sampled {LATENCY} ck2 cycles before the rising ck2 at which they are read, "
        "counted from the ckd edge that samples s0 (that edge also raises ck2). "
        "Power is drawn from the demux supply alone, since its clock inputs are charged by the clock buffers.",
        "",
        "| corner | setup slack (ps) | hold slack (ps) | q stable before / after ck2 (ps) | bit errors | bits checked "
        "| power (mW) | edge slicer c2q max (ps) | CPU (s) |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for r in rows:
        lines.append(
            f"| {r['corner']} | {r['setup']:.1f} ({r['worst_setup_flop']}) | {r['hold']:.1f} ({r['worst_hold_flop']}) "
            f"| {r['q_before']:.0f} / {r['q_after']:.0f} | {r['errors']} | {r['bits']} | {r['power_mw']:.3f} "
            f"| {r['c2q_edge']:.0f} | {r['cpu']:.0f} |"
        )
    lines += ["", "## Worst slack of each flop over the corners", "",
              "| flop | clock | setup slack (ps) | hold slack (ps) |", "| --- | --- | --- | --- |"]
    for i, (name, clk, _, _) in enumerate(rows[0]["flops"]):
        setup = min(r["flops"][i][2] for r in rows)
        hold = min(r["flops"][i][3] for r in rows)
        lines.append(f"| {name} | {clk} | {setup:.1f} | {hold:.1f} |")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", choices=sorted(POINTS))
    parser.add_argument("runfolder", nargs="?")
    parser.add_argument("--all", metavar="RUNFOLDER")
    parser.add_argument("--table", metavar="PATH")
    parser.add_argument("--wire", type=int, choices=(1, 2), default=1)
    parser.add_argument("--slicer", default=str(ROOT / "analog" / "slicer.sp"))
    parser.add_argument("--words", type=int, default=20)
    parser.add_argument("--centre-edges", action="store_true",
                        help="centre the +-0.1 mV edge inputs on each edge slicer's own threshold at trim code 64")
    args = parser.parse_args()

    slicer = Path(args.slicer).resolve()
    if not slicer.exists():
        sys.exit(f"slicer netlist {slicer} not found (give one with --slicer)")

    try:
        if args.all:
            rows = []
            for corner in ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"):
                r = run_corner(corner, args.all, args.wire, slicer, args.words, args.centre_edges)
                report(r)
                rows.append(r)
            if args.table:
                if slicer == ROOT / "analog" / "slicer.sp":
                    about = "the slicer netlist `analog/slicer.sp`"
                else:
                    about = f"the slicer stand-in `{slicer.name}` (not the transistor slicer)"
                write_table(rows, args.table, about)
        elif args.corner and args.runfolder:
            report(run_corner(args.corner, args.runfolder, args.wire, slicer, args.words, args.centre_edges))
        else:
            parser.error("give CORNER RUNFOLDER, or --all RUNFOLDER")
    except RuntimeError as err:
        sys.exit(f"demux bench: {err}")


if __name__ == "__main__":
    main()
