"""The demux on the interpolator's own clocks: the lane's clock path, slicers and demux with seed-1 mismatch through
every code and the wrap in one transient, each slicer fed its own PRBS, ck2 and q loaded by the logic's input stage."""

import argparse
import functools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib import hand_corner, tables  # noqa: E402
from lib.common import BenchError, cpu_seconds  # noqa: E402
from lib.flop_timing import crossings, demux_flops, flop_slack, rising, worst_slack, write_slack_table  # noqa: E402
from lib.lane_constants import CODES, STOP_SKEW, T_RESET, T_WCK0, WCK_PERIOD  # noqa: E402
from lib.lane_deck import control_sources, sel_from_code  # noqa: E402
from lib.simulation import read_wrdata, run_ngspice  # noqa: E402
from parts import logic_load, sources  # noqa: E402

LANE_SEED = 1
FIRST_HOLD = tables.PI_FIRST_HOLD
HOLD = tables.PI_HOLD
CK2_PERIOD = 2 * WCK_PERIOD
# A code step moves ck2 by one interpolator step, under 10 ps at every corner, and a dropped or extra toggle by a
# whole WCK period, so a period further than this from 500 ps is a divider fault.
CK2_TOLERANCE = 12.5e-12

# Each slicer's data changes half a WCK period after its clock's expected rising edge: its edge at code 0, found by a
# short deck, moved 3.9 ps a code. The run checks that no sampling edge came closer to a data change than
# SAMPLE_CLEARANCE, which leaves 85 ps for the interpolator's nonlinearity.
PHASE_STOP = 1.5e-9 + STOP_SKEW
PHASE_SETTLE = 0.9e-9
DATA_EDGE = 20e-12
DATA_SWING = 0.2
SAMPLE_CLEARANCE = 40e-12

# slicer, its clock pin in the lane, the sign of its threshold
SLICERS = [(0, "ckd_s0", 1), (1, "ckd_s1", -1), (2, "ckdb_s0", 1), (3, "ckdb_s1", -1),
           (4, "cke_s", 0), (5, "ckeb_s", 0)]


def sweep_codes():
    return list(range(CODES)) + [0]


def hold_starts(count, first=FIRST_HOLD, hold=HOLD):
    """Start of each code's hold: the first code from t = 0, the rest one hold apart after the first hold."""
    return [0.0] + [first + hold * (index - 1) for index in range(1, count)]


def data_changes(first_edge, codes, starts, stop):
    """The instants at which one slicer's input changes: half a period after each expected rising edge of its clock,
    at the code held then, from the clock's rising edge at code 0."""
    changes = []
    ends = list(starts[1:]) + [stop]
    for code, start, end in zip(codes, starts, ends):
        phase = first_edge + (code / CODES + 0.5) * WCK_PERIOD
        first = phase + np.ceil((start - phase) / WCK_PERIOD) * WCK_PERIOD
        changes += list(np.arange(first, end, WCK_PERIOD))
    return np.array(changes)


def settled_phase(edges, settle=PHASE_SETTLE, period=WCK_PERIOD):
    """The phase within one period of a clock's rising edges after `settle`, which must agree within 1 ps."""
    edges = np.asarray(edges, float)
    edges = edges[edges > settle]
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise BenchError("a slicer clock has fewer than two settled rising edges at code 0")
    phases = edges % period
    phases = phases[0] + (phases - phases[0] + period / 2) % period - period / 2
    if np.ptp(phases) > 1e-12:
        raise BenchError(f"a slicer clock's phase at code 0 spreads {np.ptp(phases) * 1e12:.2f} ps")
    return float(np.mean(phases) % period)


def data_pwl(name, node, changes, values, edge=DATA_EDGE):
    """A PWL source holding values[i] after changes[i - 1], each change a ramp of `edge` centred on its instant."""
    if len(values) != len(changes) + 1:
        raise BenchError(f"{name}: {len(values)} values for {len(changes)} changes")
    points = [(0.0, values[0])]
    for when, before, after in zip(changes, values, values[1:]):
        points += [(when - edge / 2, before), (when + edge / 2, after)]
    return f"V{name} {node} vss PWL(" + " ".join(f"{when * 1e12:.3f}p {value:.6g}" for when, value in points) + ")"


def slicer_inputs(levels, changes):
    """PWL sources for each slicer's own input pair: its PRBS7 bits put DATA_SWING either side of its own threshold
    about the CTLE output's common mode, so every slicer decides both ways despite its offset."""
    common = (levels["outp"] + levels["outn"]) / 2
    threshold = levels["vthp"] - levels["vthn"]
    lines = []
    for slicer, _, sign in SLICERS:
        bits = sources.prbs7(len(changes[slicer]) + 1, state=(0x7F - 9 * slicer) & 0x7F or 1)
        wanted = [sign * threshold + (DATA_SWING if bit else -DATA_SWING) for bit in bits]
        lines.append(data_pwl(f"in{slicer}p", f"slicer_in{slicer}p", changes[slicer],
                              [common + value / 2 for value in wanted]))
        lines.append(data_pwl(f"in{slicer}n", f"slicer_in{slicer}n", changes[slicer],
                              [common - value / 2 for value in wanted]))
    return lines


def with_own_inputs(subcircuit, inputs):
    """The clock lane with each slicer's inputs on nets of its own, driven by `inputs` inside the subcircuit."""
    lines = subcircuit.splitlines()
    for slicer, _, _ in SLICERS:
        head = f"Xslicer{slicer} outp outn "
        found = [index for index, line in enumerate(lines) if line.startswith(head)]
        if len(found) != 1:
            raise BenchError(f"the clock lane has {len(found)} lines starting {head.strip()!r}, not one")
        lines[found[0]] = f"Xslicer{slicer} slicer_in{slicer}p slicer_in{slicer}n " + lines[found[0]][len(head):]
    if not lines[-1].startswith(".ends"):
        raise BenchError("the clock lane does not end its subcircuit")
    return "\n".join(lines[:-1] + inputs + lines[-1:])


@functools.lru_cache(maxsize=None)
def lane_nets(lane=ROOT / "analog" / "lane.sp", block=ROOT / "analog" / "demux.sp"):
    """The lane's ports, and the lane's net on each port of the demux, read from the two netlists."""
    lines = [line.split() for line in tables.logical_lines(Path(lane).read_text())]
    instances = [fields for fields in lines if fields[0][:1].lower() == "x" and fields[-1] == "demux"]
    ports = [fields[2:] for fields in map(str.split, tables.logical_lines(Path(block).read_text()))
             if fields[:2] == [".subckt", "demux"]]
    if not lines or lines[0][:2] != [".subckt", "lane"] or len(instances) != 1 or len(ports) != 1 \
            or len(instances[0]) != len(ports[0]) + 2:
        raise BenchError(f"{lane} and {block} do not hold one lane with one demux on the demux's own ports")
    return frozenset(lines[0][2:]), dict(zip(ports[0], instances[0][1:-1]))


def probe(net):
    """A net of the deck as wrdata names it: the lane's ports at the top, the rest inside Xlane."""
    return net if net in lane_nets()[0] else f"xlane.{net}"


def demux_net(net):
    """A demux net as the clock lane names it: its ports by the lane's nets, the rest inside Xdemux."""
    return lane_nets()[1].get(net, f"xdemux.{net}")


def divider_faults(ck2_edges, period=CK2_PERIOD, tolerance=CK2_TOLERANCE):
    """Periods of ck2 and how many of them lie further than the tolerance from twice the WCK period."""
    edges = np.asarray(ck2_edges, float)
    if edges.size < 2 or not np.all(np.isfinite(edges)):
        raise BenchError("ck2 has fewer than two rising edges to time")
    periods = np.diff(edges)
    return periods, int(np.count_nonzero(np.abs(periods - period) > tolerance))


def clearance(edges, changes):
    """The closest approach of a slicer's sampling edge to a change of its input."""
    edges, changes = np.asarray(edges, float), np.sort(np.asarray(changes, float))
    if edges.size == 0 or changes.size == 0:
        raise BenchError("no sampling edge or no data change to compare")
    index = np.clip(np.searchsorted(changes, edges), 1, changes.size - 1)
    return float(np.min(np.minimum(np.abs(edges - changes[index - 1]), np.abs(edges - changes[index]))))


def clock_spacing(ckd, ckdb):
    """Each rising ckdb minus the rising ckd before it, at the demux's pins."""
    ckd, ckdb = np.asarray(ckd, float), np.asarray(ckdb, float)
    index = np.searchsorted(ckd, ckdb) - 1
    keep = index >= 0
    if not np.any(keep):
        raise BenchError("no ckdb edge follows a ckd edge")
    return ckdb[keep] - ckd[index[keep]]


def supplies(corner):
    return [f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}", sources.wck_spice(T_WCK0),
            f"Vrstn rstn 0 PWL(0 0 {T_RESET:.4g} 0 {T_RESET + 20e-12:.4g} {corner.vdd})"]


def code0_edges(corner, subcircuit, instance):
    """Each slicer clock's rising edge at code 0 within one period, from a short deck with sel held."""
    pins = [pin for _, pin, _ in SLICERS]
    body = "\n".join([
        subcircuit, *supplies(corner), control_sources(corner.vdd, start_code_sel=sel_from_code(0)), instance,
        logic_load.logic_load(vdd=corner.vdd),
        ".control", "optran 0 0 0 2p 2n 1n", f"tran 1p {PHASE_STOP:.4g} 0 2p", "set wr_singlescale", "set wr_vecnames",
        "wrdata demux_phases.txt " + " ".join(f"v(xlane.{pin})" for pin in pins), "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "demux_phases", body)
    waves = read_wrdata(corner.folder / "demux_phases.txt", pins, stop=PHASE_STOP)
    return [settled_phase(rising(waves["time"], waves[pin], corner.vdd / 2, pin)) for pin in pins]


def run_sweep(corner, codes=None, stop=None, hold=HOLD):
    codes = sweep_codes() if codes is None else list(codes)
    starts = hold_starts(len(codes), hold=hold)
    if stop is None:
        stop = starts[-1] + hold + STOP_SKEW
    words = [sel_from_code(code) for code in codes]
    levels = tables.pi_levels(corner)
    subcircuit, instance = tables.clock_lane(levels)
    changes = [data_changes(edge, codes, starts, stop) for edge in code0_edges(corner, subcircuit, instance)]
    flops = demux_flops()
    nets = ["ck2", "ckd_m", "ckdb_m", *[pin for _, pin, _ in SLICERS]]
    nets += [demux_net(net) for _, data, clock in flops for net in (data, clock)]
    nets = list(dict.fromkeys(nets))
    body = "\n".join([
        with_own_inputs(subcircuit, slicer_inputs(levels, changes)),
        *supplies(corner),
        control_sources(corner.vdd),
        "* sel in the logic's own code order",
        *tables.pwl_bits("sel", 32, words, starts, corner.vdd),
        instance,
        logic_load.logic_load(vdd=corner.vdd),
        "* With WCK and rstn low at t = 0 the demux's TSPC nodes float, so optran's supply ramp finds the"
        " operating point.",
        ".control", "optran 0 0 0 2p 2n 1n", f"tran 1p {stop:.4g} 0 2p", "set wr_singlescale", "set wr_vecnames",
        "wrdata demux_sweep.txt " + " ".join(f"v({probe(net)})" for net in nets),
        "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "demux_sweep", body)
    waves = read_wrdata(corner.folder / "demux_sweep.txt", nets, stop=stop)
    return waves, flops, changes, stop


def measure(waves, flops, changes, stop, vdd, settle=FIRST_HOLD):
    level = vdd / 2
    time = waves["time"]
    ck2 = rising(time, waves["ck2"], level, "ck2")
    ck2 = ck2[ck2 > settle]
    periods, faults = divider_faults(ck2)
    figures = {"ck2_periods": int(periods.size), "ck2_lost_cycles": faults,
               "ck2_period_min_ps": float(periods.min() * 1e12), "ck2_period_max_ps": float(periods.max() * 1e12)}

    ckd = rising(time, waves["ckd_m"], level, "ckd_m")
    spacing = clock_spacing(ckd[ckd > settle], rising(time, waves["ckdb_m"], level, "ckdb_m"))
    figures["ckd_to_ckdb_min_ps"] = float(spacing.min() * 1e12)
    figures["ckd_to_ckdb_max_ps"] = float(spacing.max() * 1e12)

    nearest = min(clearance(sampling[sampling > settle], changes[slicer]) for slicer, sampling in
                  ((slicer, rising(time, waves[pin], level, pin)) for slicer, pin, _ in SLICERS))
    if nearest < SAMPLE_CLEARANCE:
        raise BenchError(f"a slicer sampled {nearest * 1e12:.1f} ps from a change of its input, inside the "
                         f"{SAMPLE_CLEARANCE * 1e12:.0f} ps that the run keeps clear")
    figures["sample_clearance_ps"] = nearest * 1e12

    start, end = ck2[0], stop - WCK_PERIOD
    slacks = {}
    for name, data, clock in flops:
        edges = rising(time, waves[demux_net(clock)], level, clock)
        edges = edges[(edges >= start) & (edges <= end)]
        moves, _ = crossings(time, waves[demux_net(data)], level, data)
        slacks[name] = flop_slack(moves[(moves >= start - WCK_PERIOD) & (moves <= stop)], edges, what=name)
    (setup, setup_flop), (hold, hold_flop) = worst_slack(slacks)
    figures["setup_slack_ps"] = setup * 1e12
    figures["hold_slack_ps"] = hold * 1e12
    return figures, slacks, (setup_flop, hold_flop)


def bench_demux(corner, codes=None, stop=None, seed=LANE_SEED, hold=HOLD):
    started = cpu_seconds()
    corner.seed = seed
    codes = sweep_codes() if codes is None else list(codes)
    waves, flops, changes, stop = run_sweep(corner, codes, stop, hold)
    figures, slacks, worst = measure(waves, flops, changes, stop, corner.vdd)
    figures = {"mismatch_seed": -1 if seed is None else seed, "codes": len(set(codes)), **figures,
               "cpu_seconds": cpu_seconds() - started}

    write_slack_table(corner.folder / "flops.txt", slacks)
    print(f"demux: worst setup at {worst[0]}, worst hold at {worst[1]} (flops.txt)", file=sys.stderr)
    hand_corner.write_figures(corner.folder, figures)
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The demux on the interpolator's own clocks at one corner, by hand.")
    parser.add_argument("run", type=Path, help="folder for the deck, waveforms and log")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(tables.CORNERS)}")
    parser.add_argument("--wire", type=float, choices=(1.0, 2.0), default=1.0, help="wire-load factor")
    parser.add_argument("--codes", type=int, nargs="+", help="codes to hold in turn, in place of the whole sweep")
    parser.add_argument("--nominal", action="store_true", help="devices without mismatch")
    parser.add_argument("--hold", type=int, default=2, help="WCK periods each code is held after the first")
    options = parser.parse_args(arguments)
    try:
        bench_demux(hand_corner.corner_at(options.corner, options.run.resolve(), options.wire), options.codes,
                    seed=None if options.nominal else LANE_SEED, hold=options.hold * WCK_PERIOD)
    except BenchError as error:
        print(f"demux.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
