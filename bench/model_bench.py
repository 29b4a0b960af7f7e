"""The model bench: the model's tables measured on transistors at this corner with seed-1 mismatch, the CTLE's
peaking, then training, the loop at rest, the jitter-tolerance search and the long run on the model."""

import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import jtol  # noqa: E402
import tables  # noqa: E402
from common import NUMBER, BenchError, children_cpu, compile_run, cpu_seconds  # noqa: E402
from measure import run_ngspice, read_wrdata  # noqa: E402

LANE_SEED = 1
JTOL_HZ = {"2mhz": 2e6, "100mhz": 100e6}
LONG_RUN = {"hz": 2e6, "uipp": 1.0, "placements": 8}
REST_WORDS = 2000


# ---------------------------------------------------------------- CTLE peaking

AC_POINTS = 50
AC_START, AC_STOP = 10e6, 60e9


def measure_ctle_ac(corner):
    """CTLE gain from a 40 ohm source at the far end's middle level, through the pad, to outp - outn.

    The front end is loaded as in the lane (six slicers, routes), with vref and scale at their design defaults."""
    body = "\n".join([
        *tables.front_end(corner, f"Vsrc src 0 dc {corner.vddq - 0.35} ac 1"),
        "Rsource src pad 40", "Xpad pad avddq 0 pad", "Croute_pad pad 0 {0.2f*20*wire*cfac}",
        *tables.bit_sources("vref_code", 6, tables.VREF_CODE_DEFAULT, corner.vdd),
        *tables.bit_sources("scale", 4, tables.SCALE_CODE_DEFAULT, corner.vdd),
        ".control", f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}", "set wr_singlescale", "set wr_vecnames",
        "let gain = mag(v(outp) - v(outn))", "wrdata ctle_ac.txt gain", "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "ctle_ac", body)
    waves = read_wrdata(corner.folder / "ctle_ac.txt", ["gain"])
    return peaking(waves["time"], waves["gain"])


def peaking(frequency, gain):
    """Peak gain over the gain at the lowest frequency, in dB, with the peak's frequency."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if frequency.size < 10 or frequency.size != gain.size or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise BenchError("the CTLE's AC response is missing or garbled")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the CTLE's AC frequencies do not rise")
    peak = int(np.argmax(gain))
    if peak == frequency.size - 1:
        raise BenchError("the CTLE's gain still rises at the end of the sweep")
    dc = 20 * np.log10(gain[0])
    return {"ctle_peaking_db": 20 * np.log10(gain[peak]) - dc, "ctle_peak_ghz": frequency[peak] / 1e9,
            "ctle_dc_gain_db": dc}


# ---------------------------------------------------------------- model runs

TRAINED = re.compile(r"^TRAINED (?P<fields>.*)$")
REST = re.compile(rf"^REST words=(\d+) symbols=(\d+) errors=(\d+) peak_error_ps=({NUMBER}) "
                  rf"ckd_phase_ps=({NUMBER}) ckdb_phase_ps=({NUMBER}) code_low=(-?\d+) code_high=(-?\d+)$")
LONGRUN = re.compile(rf"^LONGRUN boundaries=(\d+) placements=(\d+) errors=(\d+) peak_error_ps=({NUMBER}) "
                     rf"rest_peak_ps=({NUMBER}) fewest_words_after_step=(-?\d+)$")
TRAINED_KEYS = ["reached", "words", "code", "vref_code", "scale", "flags", "cal_fail",
                *[f"trim{s}" for s in range(6)], *[f"residual{s}_mv" for s in range(6)], "vref_error_mv"]


def verdict(text, job):
    """The log's own verdict, which must be for this job: the count of its failed checks and the first failure."""
    found = re.findall(r"^VERDICT model_bench job=(\w+) checks=(\d+) failed=(\d+)$", text, re.M)
    if len(found) != 1 or found[0][0] != job:
        raise BenchError(f"the model's {job} run printed no verdict of its own")
    failed = int(found[0][2])
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    if failed and not failures:
        raise BenchError(f"the model's {job} run counts {failed} failed checks but prints none")
    return failed, failures[0] if failures else ""


def passed(text, job):
    """The verdict, which must have no failed check."""
    failed, first = verdict(text, job)
    if failed:
        raise BenchError(f"the model's {job} run failed {failed} checks: {first}")


def parse_trained(text):
    lines = [match for match in map(TRAINED.match, text.splitlines()) if match]
    if len(lines) != 1:
        raise BenchError(f"the model printed {len(lines)} TRAINED lines, not one")
    fields = {}
    for word in lines[0]["fields"].split():
        key, _, value = word.partition("=")
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"TRAINED field {word!r} cannot be read")
        fields[key] = float(value)
    if list(fields) != TRAINED_KEYS:
        raise BenchError(f"the TRAINED line holds {list(fields)}, expected {TRAINED_KEYS}")
    return fields


def parse_one(pattern, text, what):
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"the model printed {len(found)} {what} lines, not one")
    return [float(value) for value in found[0].groups()]


class Model:
    """The model bench's Verilator image and its runs on one table set."""

    def __init__(self, folder, table_folder):
        self.folder = Path(folder)
        self.tables = Path(table_folder)
        self.runs = 0
        self.symbols = 0
        self.cpu = 0.0
        sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
        compile_run(["verilator", "--binary", "--timing", "--top-module", "model_bench", f"-I{ROOT / 'tb'}", "-Mdir", "model_bench_obj",
                     "-o", "model_bench", *map(str, sources), str(ROOT / "tb" / "model_bench.sv")], self.folder,
                    "model_bench_build.log")

    def run(self, job, name, **settings):
        arguments = [str(self.folder / "model_bench_obj" / "model_bench"), f"+tables={self.tables}", f"+job={job}"]
        arguments += [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                      for key, value in settings.items()]
        started = children_cpu()
        text = compile_run(arguments, self.folder, f"{name}.log")
        self.cpu += children_cpu() - started
        simulated = re.findall(r"^symbols simulated: (\d+)$", text, re.M)
        if len(simulated) != 1:
            raise BenchError(f"the model's {name} run printed no symbol count")
        self.runs += 1
        self.symbols += int(simulated[0])
        return text

    def trial(self, hz, uipp, words, hz_end, uipp_end):
        name = f"trial_{self.runs:03d}"
        return jtol.parse_trial(self.run("trial", name, sj_hz=float(hz), sj_uipp=float(uipp), words=int(words),
                                         sj_hz_end=float(hz_end), sj_uipp_end=float(uipp_end)))


def write_curve(path, ramps, dips, results):
    lines = ["# Jitter tolerance on the lane model (bench/model_bench.py): ramps, chirps and the narrowed points",
             "# kind hz uipp (ramp: first error of an amplitude ramp, or the ceiling with none; chirp: first error of",
             "# a frequency chirp at that amplitude; narrowed: largest amplitude that held)"]
    for hz, uipp in ramps.items():
        lines.append(f"ramp {hz:.6g} {jtol.CEILING_UIPP if uipp is None else uipp:.4f}")
    for hz, uipp in dips:
        lines.append(f"chirp {hz:.6g} {uipp:.4f}")
    for result in results:
        lines.append(f"narrowed {result.hz:.6g} {result.uipp:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


class Figures(dict):
    """Figures printed as they are made, so that a later failure still leaves them in the log."""

    def __setitem__(self, name, value):
        super().__setitem__(name, value)
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)

    def update(self, values):
        for name, value in values.items():
            self[name] = value


def bench_model(corner):
    started = cpu_seconds()
    corner.seed = LANE_SEED
    folder = corner.folder
    figures = Figures()
    figures["mismatch_seed"] = LANE_SEED

    # tables and peaking, transistors
    table_folder = folder / "tables"
    table_figures = tables.write_tables(corner, table_folder)
    figures.update(measure_ctle_ac(corner))
    figures["cpu_tables_s"] = cpu_seconds() - started

    # training and the loop at rest
    model_started = cpu_seconds()
    model = Model(folder, table_folder)
    text = model.run("rest", "rest", words=REST_WORDS, trace=folder / "trace.txt")
    failed, first = verdict(text, "rest")
    trained = parse_trained(text)
    figures["train_reached"] = trained["reached"]
    figures["rest_failed_checks"] = failed
    if failed:
        # A lane that does not train or rest is a result, and its CTLE and tables are still worth printing. The
        # rows that need the trained loop get no figure, which fails them.
        print(f"model bench: {first}; the loop at rest, the jitter tolerance and the long run are not measured",
              file=sys.stderr)
        figures["cpu_seconds"] = cpu_seconds() - started
        (folder / "figures.json").write_text(json.dumps({"corner": corner.name, "tables": table_figures,
                                                         "model": figures}, indent=1, default=float))
        return figures
    if trained["reached"] != 1:
        raise BenchError("training did not reach data, yet the rest run failed no check")
    words, symbols, errors, peak, ckd, ckdb, low, high = parse_one(REST, text, "REST")
    figures.update({"train_words": trained["words"], "code": trained["code"], "vref_code": trained["vref_code"],
                    "scale": trained["scale"], **{f"trim{s}": trained[f"trim{s}"] for s in range(6)},
                    "residual_max_mv": max(abs(trained[f"residual{s}_mv"]) for s in range(6)),
                    "vref_error_mv": trained["vref_error_mv"], "rest_symbols": symbols, "rest_errors": errors,
                    "loop_error_rest_ps": peak, "rest_code_span": high - low,
                    "data_phase_ckd_ps": ckd, "data_phase_ckdb_ps": ckdb})

    # jitter tolerance
    search = jtol.Search(model.trial, log=lambda line: print(f"jtol: {line}", file=sys.stderr))
    ramps, dips = search.curve()
    results = []
    for label, hz in JTOL_HZ.items():
        result = search.tolerance(hz, ramps, dips)
        results.append(result)
        figures[f"jtol_{label}_uipp"] = result.uipp
        figures[f"jtol_{label}_failing_uipp"] = result.failing_uipp if result.failing_uipp is not None else -1
    for label, hz, uipp in [("2mhz", 2e6, 1.0), ("100mhz", 100e6, 0.15)]:
        held, peak = search.holds(hz, uipp)
        figures[f"row_point_{label}_held"] = int(held)
        figures[f"loop_error_{label}_at_row_ps"] = peak
    figures["jtol_trials"] = search.trials
    figures["jtol_symbols"] = search.symbols
    write_curve(folder / "jtol.txt", ramps, dips, results)

    # long run
    text = model.run("longrun", "longrun", sj_hz=LONG_RUN["hz"], sj_uipp=LONG_RUN["uipp"],
                     placements=LONG_RUN["placements"])
    passed(text, "longrun")
    boundaries, placements, errors, peak, _, fewest = parse_one(LONGRUN, text, "LONGRUN")
    figures.update({"longrun_boundaries": boundaries, "longrun_errors": errors, "longrun_peak_error_ps": peak,
                    "longrun_words_after_step": fewest})
    figures["model_symbols"] = model.symbols
    figures["model_symbols_per_cpu_s"] = model.symbols / model.cpu if model.cpu > 0 else 0.0
    figures["cpu_model_s"] = cpu_seconds() - model_started

    # budget
    record = {"corner": corner.name, "tables": table_figures, "model": figures}
    (folder / "figures.json").write_text(json.dumps(record, indent=1, default=float))
    budget = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(folder / "figures.json")],
                            capture_output=True, text=True)
    (folder / "budget.txt").write_text(budget.stdout + budget.stderr)
    if budget.returncode != 0:
        raise BenchError(f"model/budget.py failed: {(budget.stderr or budget.stdout).strip().splitlines()[-1:]}")
    print(budget.stdout, file=sys.stderr)

    figures["cpu_seconds"] = cpu_seconds() - started
