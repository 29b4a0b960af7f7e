#!/usr/bin/env python3
"""Block bench for the slicer: offset against trim code, clock-to-q, kickback, power."""

import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "bench"))
from lib.corners import CORNERS, POINTS, kit_file, spiceinit  # noqa: E402

PERIOD = 250e-12
EDGE = 20e-12
WARMUP = 2


class Bench:
    def __init__(self, run_dir, slicer, extra="", wire=1):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        (self.run_dir / ".spiceinit").write_text(spiceinit())
        self.slicer = Path(slicer).resolve()
        self.extra = extra
        self.wire = wire
        self.count = 0
        self.centres = {}

    def header(self, corner, title):
        process, vdd, temp, rfac, cfac = POINTS[corner]
        return "\n".join([
            f"* {title}",
            f".include {kit_file('models', 'ngspice', f'7nm_{process}.pm')}",
            f".include {self.slicer}",
            f".param vdd={vdd} vddq={vdd} rfac={rfac} cfac={cfac} wire={self.wire}",
            self.extra,
            f".temp {temp}",
            ".option method=gear",
            "Vdd vdd 0 {vdd}",
            "Vss vss 0 0",
            f"Vclk clk 0 PULSE(0 {{vdd}} {PERIOD / 2:.4g} {EDGE:.4g} {EDGE:.4g} "
            f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
        ])

    @staticmethod
    def trim_sources(code, vdd):
        lines = []
        for bit in range(7):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"Vtrim{bit} trim{bit} 0 {level}")
        return lines

    @staticmethod
    def slicer_instance():
        bits = " ".join(f"trim{bit}" for bit in range(6, -1, -1))
        return f"Xdut inp inn refp refn clk q qb {bits} vdd vss slicer"

    @staticmethod
    def output_load():
        return [
            "Cq q 0 {1f + 2f*wire*cfac}",
            "Cqb qb 0 {1f + 2f*wire*cfac}",
        ]

    def run(self, deck, vectors, stop):
        self.count += 1
        name = f"deck{self.count:04d}"
        deck_path = self.run_dir / f"{name}.sp"
        data_path = self.run_dir / f"{name}.dat"
        body = deck + "\n" + "\n".join([
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 0.5p {stop:.4g} 0 1p",
            f"wrdata {data_path} {' '.join(vectors)}",
            ".endc",
            ".end",
        ]) + "\n"
        deck_path.write_text(body)
        data_path.unlink(missing_ok=True)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.run_dir))
        result = subprocess.run(["ngspice", "-b", str(deck_path)], env=env,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.run_dir / f"{name}.log").write_text(log)
        if not data_path.exists():
            raise RuntimeError(f"{deck_path}: simulation failed")
        data = np.loadtxt(data_path, skiprows=1)
        if data[-1, 0] < stop * 0.999:
            raise RuntimeError(f"{deck_path}: transient stopped at {data[-1, 0]:.4g}")
        data_path.unlink()
        names = ["time"] + vectors
        return {key: data[:, index] for index, key in enumerate(names)}

    def decisions(self, corner, code, levels, cm, vref=0.0, before=None):
        """Decision for every level; with before set, each level follows one cycle at that input."""
        vdd = POINTS[corner][1]
        if before is None:
            steps = [levels[0]] * WARMUP + list(levels)
            tested = list(range(WARMUP, len(steps)))
        else:
            steps = [before] * WARMUP
            tested = []
            for level in levels:
                steps += [before, level]
                tested.append(len(steps) - 1)
        points = [f"0 {steps[0]:.6g}"]
        for index, level in enumerate(steps[1:], start=1):
            start = index * PERIOD + 0.05 * PERIOD
            points.append(f"{start:.5g} {steps[index - 1]:.6g}")
            points.append(f"{start + EDGE:.5g} {level:.6g}")
        stop = (len(steps) + 0.5) * PERIOD
        deck = "\n".join([
            self.header(corner, f"slicer offset {corner} code {code}"),
            f"Vcm cm 0 {cm}",
            f"Vvd vd 0 PWL({' '.join(points)})",
            "Einp inp cm vd 0 0.5",
            "Einn inn cm vd 0 -0.5",
            f"Vvr vr 0 {vref}",
            "Erefp refp cm vr 0 0.5",
            "Erefn refn cm vr 0 -0.5",
            *self.trim_sources(code, vdd),
            self.slicer_instance(),
            *self.output_load(),
        ])
        wave = self.run(deck, ["v(q)", "v(qb)"], stop)
        result = []
        for index in tested:
            t_sample = (index + 1) * PERIOD + 0.45 * PERIOD
            q = np.interp(t_sample, wave["time"], wave["v(q)"])
            qb = np.interp(t_sample, wave["time"], wave["v(qb)"])
            if abs(q - qb) < 0.5 * vdd:
                raise RuntimeError(f"{corner} code {code}: q and qb not resolved")
            result.append(1 if q > qb else 0)
        return result

    def threshold(self, corner, code, cm, vref, before, span, rounds=3, count=16):
        low, high = vref - span, vref + span
        for _ in range(rounds):
            step = (high - low) / count
            for _attempt in range(4):
                levels = list(np.linspace(low, high, count + 1))
                flags = self.decisions(corner, code, levels, cm, vref, before)
                if flags[0] == 0 and flags[-1] == 1:
                    break
                # Near-threshold decisions can differ by a fraction of a step between
                # decks, so a window that misses is widened and run again.
                low, high = low - 2 * step, high + 2 * step
            else:
                raise RuntimeError(f"{corner} code {code}: threshold outside "
                                   f"{low * 1e3:.1f}..{high * 1e3:.1f} mV")
            first = flags.index(1)
            low, high = levels[first - 1], levels[first]
        return 0.5 * (low + high)

    def pattern(self, corner, code, cycles, cm, title, vref=0.0, source_resistance=None,
                vectors=("v(q)", "v(qb)"), inputs=None):
        """Run a bench whose differential input is a PWL list of (time, volts)."""
        vdd = POINTS[corner][1]
        stop = (cycles + 0.5) * PERIOD
        lines = [
            self.header(corner, title),
            f"Vcm cm 0 {cm}",
            f"Vvd vd 0 PWL({' '.join(f'{t:.6g} {v:.6g}' for t, v in inputs)})",
        ]
        if source_resistance is None:
            lines += ["Einp inp cm vd 0 0.5", "Einn inn cm vd 0 -0.5"]
        else:
            lines += [
                "Einp sinp cm vd 0 0.5",
                "Einn sinn cm vd 0 -0.5",
                f"Rsinp sinp inp {{{source_resistance}*rfac}}",
                f"Rsinn sinn inn {{{source_resistance}*rfac}}",
                "Croutp inp 0 {3f*wire*cfac}",
                "Croutn inn 0 {3f*wire*cfac}",
            ]
        lines += [
            f"Vvr vr 0 {vref}",
            "Erefp refp cm vr 0 0.5",
            "Erefn refn cm vr 0 -0.5",
            *self.trim_sources(code, vdd),
            self.slicer_instance(),
            *self.output_load(),
        ]
        return self.run("\n".join(lines), list(vectors), stop)

    @staticmethod
    def square(levels):
        points = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            start = index * PERIOD + 0.05 * PERIOD
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
        return points

    @staticmethod
    def crossings(time, wave, level, rising):
        above = wave > level
        if rising:
            idx = np.where(~above[:-1] & above[1:])[0]
        else:
            idx = np.where(above[:-1] & ~above[1:])[0]
        return time[idx] + (level - wave[idx]) * (time[idx + 1] - time[idx]) / (wave[idx + 1] - wave[idx])

    def clock_to_q(self, corner, amplitude, cm, cycles=8):
        """Worst clock-to-q with q toggling every cycle, amplitude beyond the threshold."""
        vdd = POINTS[corner][1]
        key = (corner, cm)
        if key not in self.centres:
            self.centres[key] = (self.threshold(corner, 64, cm, 0.0, -0.256, 0.256, rounds=4),
                                 self.threshold(corner, 64, cm, 0.0, 0.256, 0.256, rounds=4))
        after_zero, after_one = self.centres[key]
        levels = [after_zero + amplitude if k % 2 else after_one - amplitude for k in range(cycles)]
        wave = self.pattern(corner, 64, cycles, cm, f"slicer clock-to-q {corner}",
                            inputs=self.square(levels), vectors=("v(clk)", "v(q)", "v(qb)"))
        time = wave["time"]
        clock_edges = self.crossings(time, wave["v(clk)"], vdd / 2, True)
        worst = 0.0
        for edge in clock_edges[2:]:
            for name in ("v(q)", "v(qb)"):
                later = [t for rising in (True, False)
                         for t in self.crossings(time, wave[name], vdd / 2, rising) if t > edge]
                if not later or min(later) - edge > PERIOD:
                    raise RuntimeError(f"{corner}: {name} missed the edge at {edge:.4g}")
                worst = max(worst, min(later) - edge)
        return worst

    def kickback(self, corner, cm, source_resistance=1000.0, cycles=8):
        """Peak disturbance at the pins, inputs driven through a source resistance."""
        wave = self.pattern(corner, 64, cycles, cm, f"slicer kickback {corner}",
                            source_resistance=source_resistance, inputs=[(0.0, 0.01)],
                            vectors=("v(inp)", "v(inn)", "v(sinp)", "v(sinn)"))
        keep = wave["time"] > 2 * PERIOD
        single = max(np.max(np.abs(wave["v(inp)"] - wave["v(sinp)"])[keep]),
                     np.max(np.abs(wave["v(inn)"] - wave["v(sinn)"])[keep]))
        differential = np.max(np.abs((wave["v(inp)"] - wave["v(inn)"])
                                     - (wave["v(sinp)"] - wave["v(sinn)"]))[keep])
        return single, differential

    def power(self, corner, cm, code=64, cycles=10):
        """Supply power with q toggling every cycle."""
        vdd = POINTS[corner][1]
        levels = [0.01 if k % 2 else -0.01 for k in range(cycles)]
        wave = self.pattern(corner, code, cycles, cm, f"slicer power {corner}",
                            inputs=self.square(levels), vectors=("i(vdd)",))
        start, stop = 2 * PERIOD, cycles * PERIOD
        keep = (wave["time"] >= start) & (wave["time"] <= stop)
        charge = -np.trapezoid(wave["i(vdd)"][keep], wave["time"][keep])
        return charge * vdd / (stop - start)

    def input_cap(self, corner, cm, cycles=8, slope=0.05e9):
        """Mean capacitance at inp while inp ramps slowly and the clock runs."""
        vdd = POINTS[corner][1]
        stop = cycles * PERIOD
        start_level = cm - 0.5 * slope * stop
        deck = "\n".join([
            self.header(corner, f"slicer input capacitance {corner}"),
            f"Vinp sinp 0 PWL(0 {start_level:.6g} {stop:.6g} {start_level + slope * stop:.6g})",
            "Vmeas sinp inp 0",
            f"Vinn inn 0 {cm}",
            f"Vrefp refp 0 {cm}",
            f"Vrefn refn 0 {cm}",
            *self.trim_sources(64, vdd),
            self.slicer_instance(),
            *self.output_load(),
        ])
        wave = self.run(deck, ["i(vmeas)"], stop)
        keep = wave["time"] >= 2 * PERIOD
        charge = np.trapezoid(wave["i(vmeas)"][keep], wave["time"][keep])
        return charge / (slope * (stop - 2 * PERIOD))

    def aperture(self, corner, cm, amplitude=0.01, span=0.03, rounds=2, count=16):
        """10 to 90 % width of the sampling window, from a step moved across the clock edge."""
        vdd = POINTS[corner][1]
        shifts = np.arange(-12e-12, 12.1e-12, 2e-12)
        shifts = np.concatenate([[-40e-12], shifts, [40e-12]])
        balance = []
        for shift in shifts:
            low, high = -span, span
            for _ in range(rounds):
                levels = list(np.linspace(low, high, count + 1))
                steps = [-span] * WARMUP + levels
                points = [(0.0, -span - amplitude)]
                for index, level in enumerate(steps):
                    begin = index * PERIOD + 0.05 * PERIOD
                    previous = points[-1][1]
                    edge = index * PERIOD + PERIOD / 2 + EDGE / 2 + shift
                    points += [(begin, previous), (begin + EDGE, level - amplitude),
                               (edge, level - amplitude), (edge + 1e-12, level + amplitude)]
                wave = self.pattern(corner, 64, len(steps), cm, f"slicer aperture {corner}",
                                    inputs=points)
                flags = []
                for index in range(WARMUP, len(steps)):
                    t_sample = (index + 1) * PERIOD + 0.45 * PERIOD
                    q = np.interp(t_sample, wave["time"], wave["v(q)"])
                    flags.append(1 if q > vdd / 2 else 0)
                if flags[0] == 1 or flags[-1] == 0 or 1 not in flags:
                    raise RuntimeError(f"{corner}: aperture search left the window")
                first = flags.index(1)
                low, high = levels[first - 1], levels[first]
            balance.append(0.5 * (low + high))
        balance = np.array(balance)
        share = (balance - balance[0]) / (balance[-1] - balance[0])
        inner = share[1:-1]
        times = shifts[1:-1]
        t10 = np.interp(0.1, inner, times)
        t90 = np.interp(0.9, inner, times)
        return t90 - t10, list(zip(times, inner))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slicer", default=str(REPO / "analog" / "slicer.sp"))
    parser.add_argument("--run", default="/work/runs/slicer/bench")
    parser.add_argument("--extra", default="")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help=f"comma list of: {','.join(POINTS)}")
    parser.add_argument("--codes", default="0,31,32,63,64,65,95,96,127")
    parser.add_argument("--cm", type=float, default=0.45)
    parser.add_argument("--skip", default="", help="comma list of: offset,timing,aperture,kickback,power,cap")
    args = parser.parse_args()
    bench = Bench(args.run, args.slicer, args.extra)
    skip = set(filter(None, args.skip.split(",")))
    corners = args.corners.split(",")
    codes = [int(c) for c in args.codes.split(",")]

    def show(name, value, unit=""):
        print(f"{name} = {value:.3f}{(' ' + unit) if unit else ''}", flush=True)

    # offset against trim code
    if "offset" not in skip:
        for corner in corners:
            offsets = {}
            for code in codes:
                offsets[code] = bench.threshold(corner, code, args.cm, 0.0, -0.256, 0.256)
                show(f"offset_{corner}_code{code}", offsets[code] * 1e3, "mV")
            after_one = bench.threshold(corner, 64, args.cm, 0.0, 0.256, 0.256)
            show(f"hysteresis_{corner}_code64", (offsets[64] - after_one) * 1e3, "mV")
            pairs = [(a, b) for a, b in zip(codes, codes[1:]) if b == a + 1]
            if pairs:
                show(f"step_max_{corner}", max(abs(offsets[b] - offsets[a]) for a, b in pairs) * 1e3, "mV")
            if 0 in offsets and 127 in offsets and 64 in offsets:
                show(f"step_mean_{corner}", (offsets[127] - offsets[0]) / 127 * 1e3, "mV")
                show(f"range_low_{corner}", (offsets[0] - offsets[64]) * 1e3, "mV")
                show(f"range_high_{corner}", (offsets[127] - offsets[64]) * 1e3, "mV")
            for low, high in ((0, 31), (32, 63), (96, 127)):
                if low in offsets and high in offsets:
                    show(f"step_bits_{corner}_{low}_{high}",
                         (offsets[high] - offsets[low]) / (high - low) * 1e3, "mV")

    # clock-to-q
    if "timing" not in skip:
        for corner in ("ss_hot", "ss_cold"):
            for amplitude, label in ((0.01, "10mv"), (0.0001, "0p1mv")):
                for cm in (args.cm, 0.35, 0.55):
                    delay = bench.clock_to_q(corner, amplitude, cm)
                    show(f"clk_to_q_{corner}_{label}_cm{int(round(cm * 100)):02d}", delay * 1e12, "ps")

    if "aperture" not in skip:
        width, _ = bench.aperture("tt", args.cm)
        show("aperture_tt", width * 1e12, "ps")

    if "kickback" not in skip:
        for corner in ("tt", "ff_cold"):
            for resistance in (1000.0, 500.0):
                single, differential = bench.kickback(corner, args.cm, resistance)
                show(f"kickback_{corner}_rs{int(resistance)}", single * 1e3, "mV")
                show(f"kickback_diff_{corner}_rs{int(resistance)}", differential * 1e3, "mV")

    if "power" not in skip:
        for corner in ("tt", "ff_hot", "ff_cold"):
            show(f"power_{corner}", bench.power(corner, args.cm) * 1e6, "uW")
        show("power_tt_code127", bench.power("tt", args.cm, code=127) * 1e6, "uW")

    if "cap" not in skip:
        show("input_cap_tt", bench.input_cap("tt", args.cm) * 1e15, "fF")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    show("cpu_seconds", usage.ru_utime + usage.ru_stime, "s")
    show("decks", bench.count)


if __name__ == "__main__":
    main()
