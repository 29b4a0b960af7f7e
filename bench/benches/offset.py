"""The offset bench: the lane's six slicers at fixed mismatch seeds, trimmed by the real calibration logic."""

import argparse
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib import hand_corner, tables  # noqa: E402
from lib.common import BenchError, compile_run, cpu_seconds  # noqa: E402
from lib.lane_constants import TRIM_ZERO  # noqa: E402

# Seed 1 is the lane's own sample.
SEEDS = range(1, 9)
SLICERS = tables.SLICERS
CODES = tables.TRIM_CODES

# Both searches stop where their last move before a decision is 0.5 mV, so each trip is bracketed within 0.5 mV
# and taken at the bracket's middle, 0.25 mV at worst from the true trip. The raw search keeps the trip deck's
# reach of 128 mV either side of its start. The residual search starts at the trip that the model predicts for
# the chosen code and reaches 31.5 mV either side of it.
RAW_STEPS = tables.SLICER_STEPS[:9]
RESIDUAL_STEPS = [16e-3 / 2 ** index for index in range(7)]

CAL_LINE = re.compile(r"^CAL (?P<sample>\d+) codes(?P<codes>(?: \d+){6}) fail(?P<fails>(?: [01]){6}) words \d+$")
VERDICT = re.compile(r"^VERDICT offset_bench samples=(?P<samples>\d+) checks=(?P<checks>\d+) failed=(?P<failed>\d+)$")


def worst(values):
    """The value of largest magnitude with its sign, and where it is (the first of equals)."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no offsets to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values.flat[index]), tuple(int(axis) for axis in np.unravel_index(index, values.shape))


def trim_shape(codes, trips):
    """Smallest and largest step a code, and the trim's reach below and above code 64, from the measured codes.

    Between measured codes some codes apart the step is their mean. Trips in volts, figures in mV."""
    codes, trips = np.asarray(codes, int), np.asarray(trips, float)
    if codes.size != trips.size or np.any(np.diff(codes) <= 0):
        raise BenchError("trim shape: the codes must rise and pair up with the trips")
    needed = {0, TRIM_ZERO, CODES - 1}
    if not needed <= set(codes.tolist()):
        raise BenchError(f"trim shape: codes {sorted(needed)} must be measured")
    steps = np.diff(trips) / np.diff(codes)
    middle = trips[codes == TRIM_ZERO][0]
    return {"trim_step_min_mv": float(steps.min()) * 1e3, "trim_step_max_mv": float(steps.max()) * 1e3,
            "trim_range_low_mv": float(trips[0] - middle) * 1e3, "trim_range_high_mv": float(trips[-1] - middle) * 1e3}


def predicted_trips(trim, raw):
    """Each slicer's trip at every code as the model holds it: the nominal table moved so that it passes
    through the slicer's own trip at code 64."""
    trim, raw = np.asarray(trim, float), np.asarray(raw, float)
    if trim.shape != (CODES,) or raw.ndim != 1:
        raise BenchError(f"need a trim table of {CODES} codes and one raw trip a slicer")
    return trim[None, :] + (raw - trim[TRIM_ZERO])[:, None]


def write_trips(path, samples):
    """The calibration bench's input: the count of samples, then six rows of trips in mV for each."""
    lines = [str(len(samples))]
    for trips in samples:
        trips = np.asarray(trips, float)
        if trips.shape != (SLICERS, CODES) or not np.all(np.isfinite(trips)):
            raise BenchError(f"a sample's trips must be {SLICERS} rows of {CODES} numbers")
        lines += [" ".join(f"{value * 1e3:.6f}" for value in row) for row in trips]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_calibration(text, samples):
    """Codes and cal_fail of every slicer of every sample from the calibration bench's output.

    Every sample must print exactly one well-formed line, in order, and the bench's own checks must all pass."""
    lines = [line.strip() for line in text.splitlines()]
    verdicts = [match for match in map(VERDICT.match, lines) if match]
    if len(verdicts) != 1:
        raise BenchError(f"the calibration bench printed {len(verdicts)} verdict lines, not one")
    verdict = verdicts[0]
    failures = [line for line in lines if line.startswith("FAIL")]
    if int(verdict["failed"]) or failures:
        raise BenchError(f"the calibration bench failed {verdict['failed']} of {verdict['checks']} checks: "
                         + "; ".join(failures[:3]))
    if int(verdict["samples"]) != samples:
        raise BenchError(f"the calibration bench read {verdict['samples']} samples, not {samples}")
    found = [line for line in lines if line.startswith("CAL")]
    if len(found) != samples:
        raise BenchError(f"the calibration bench printed {len(found)} results for {samples} samples")
    codes, fails = [], []
    for expected, line in enumerate(found):
        match = CAL_LINE.match(line)
        if not match:
            raise BenchError(f"the calibration bench printed a garbled result: {line[:80]!r}")
        if int(match["sample"]) != expected:
            raise BenchError(f"the calibration bench printed sample {match['sample']} where {expected} was due")
        row = [int(word) for word in match["codes"].split()]
        if any(code >= CODES for code in row):
            raise BenchError(f"sample {expected}: a code beyond {CODES - 1}")
        codes.append(row)
        fails.append([word == "1" for word in match["fails"].split()])
    return np.array(codes, int), np.array(fails, bool)


def calibrate(folder, samples):
    """The codes that offset_cal finds for each sample's six slicers, and its cal_fail flags."""
    folder = Path(folder)
    write_trips(folder / "offset_trips.txt", samples)
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(ROOT / "tb" / "offset_bench.sv")]
    compile_run(["iverilog", "-g2012", "-s", "offset_bench", "-o", "offset_bench.vvp", *sources], folder,
                "offset_bench_compile.log")
    text = compile_run(["vvp", "-n", "offset_bench.vvp", "+trips=offset_trips.txt"], folder, "offset_bench.log")
    return parse_calibration(text, len(samples))


def write_offsets(path, rows):
    header = "# seed slicer raw_mv code cal_fail predicted_mv trimmed_mv"
    lines = [header] + [f"{seed} {slicer} {raw * 1e3:.3f} {code} {int(fail)} {predicted * 1e3:.3f} {trimmed * 1e3:.3f}"
                        for seed, slicer, raw, code, fail, predicted, trimmed in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def bench_offset(corner, seeds=SEEDS):
    started = cpu_seconds()
    cpu = {}

    # trim shape on nominal devices
    corner = replace(corner, seed=None)
    mark = cpu_seconds()
    codes, after_zero, after_one, _ = tables.measure_trim(corner)
    measured = (after_zero + after_one) / 2
    trim = tables.fill_trim(codes, measured)
    cpu["trim"] = cpu_seconds() - mark

    # raw trips at code 64
    # Both trip decks load q and qb as the lane does, not with the trim table's 1f + 2f*wire*cfac on each. On
    # nominal devices at tt that moved the trip by 0.5 mV and the decision memory from 3.5 to 1.2 mV.
    seeds = list(seeds)
    folders, raw = {}, {}
    mark = cpu_seconds()
    for seed in seeds:
        folders[seed] = corner.folder / f"seed{seed}"
        for kind in ("raw", "trimmed"):
            (folders[seed] / kind).mkdir(parents=True, exist_ok=True)
        raw[seed], _, _ = tables.measure_slicer_trips(replace(corner, seed=seed, folder=folders[seed] / "raw"),
                                                      TRIM_ZERO, steps=RAW_STEPS, lane_loads=True)
    cpu["raw"] = cpu_seconds() - mark

    # calibration by the logic on the model
    mark = cpu_seconds()
    model = {seed: predicted_trips(trim, raw[seed]) for seed in seeds}
    chosen, fails = calibrate(corner.folder, [model[seed] for seed in seeds])
    cpu["calibration"] = cpu_seconds() - mark

    # residual at the chosen codes
    mark = cpu_seconds()
    predicted, trimmed = {}, {}
    for index, seed in enumerate(seeds):
        predicted[seed] = model[seed][np.arange(SLICERS), chosen[index]]
        trimmed[seed], _, _ = tables.measure_slicer_trips(
            replace(corner, seed=seed, folder=folders[seed] / "trimmed"), chosen[index].tolist(),
            starts=predicted[seed], steps=RESIDUAL_STEPS, lane_loads=True)
    cpu["trimmed"] = cpu_seconds() - mark

    raw_all = np.array([raw[seed] for seed in seeds])
    trimmed_all = np.array([trimmed[seed] for seed in seeds])
    predicted_all = np.array([predicted[seed] for seed in seeds])
    write_offsets(corner.folder / "offsets.txt",
                  [(seed, slicer, raw[seed][slicer], chosen[index][slicer], fails[index][slicer],
                    predicted[seed][slicer], trimmed[seed][slicer])
                   for index, seed in enumerate(seeds) for slicer in range(SLICERS)])

    raw_worst, (raw_seed, raw_slicer) = worst(raw_all)
    trimmed_worst, (trimmed_seed, trimmed_slicer) = worst(trimmed_all)
    model_miss, _ = worst(trimmed_all - predicted_all)
    figures = {
        "seeds": len(seeds),
        "draws": int(trimmed_all.size),
        "raw_mv": abs(raw_worst) * 1e3,
        "raw_worst_mv": raw_worst * 1e3,
        "raw_worst_seed": seeds[raw_seed],
        "raw_worst_slicer": raw_slicer,
        "raw_mean_mv": float(raw_all.mean()) * 1e3,
        "raw_sigma_mv": float(raw_all.std(ddof=1)) * 1e3,
        "trimmed_mv": abs(trimmed_worst) * 1e3,
        "trimmed_worst_mv": trimmed_worst * 1e3,
        "trimmed_worst_seed": seeds[trimmed_seed],
        "trimmed_worst_slicer": trimmed_slicer,
        "trimmed_sigma_mv": float(trimmed_all.std(ddof=1)) * 1e3,
        "cal_fail_slicers": int(fails.sum()),
        "model_miss_mv": model_miss * 1e3,
        **trim_shape(codes, measured),
        **{f"cpu_{kind}_s": seconds for kind, seconds in cpu.items()},
        "cpu_seconds": cpu_seconds() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The offset bench at one corner, run by hand.")
    parser.add_argument("run", type=Path, help="folder for the decks, waveforms and logs")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(tables.CORNERS)}")
    parser.add_argument("--wire", type=float, choices=(1.0, 2.0), default=1.0, help="wire-load factor")
    options = parser.parse_args(arguments)
    try:
        bench_offset(hand_corner.corner_at(options.corner, options.run.resolve(), options.wire))
    except BenchError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
