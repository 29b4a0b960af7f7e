"""The model bench: the model's tables measured on transistors at this corner with seed-1 mismatch, then training,
the loop at rest, the jitter-tolerance search and the long run on the model."""

import argparse
import json
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
from lib import jtol, tables  # noqa: E402
from lib.common import NUMBER, OPTIMISED, VERILATOR, BenchError, children_cpu, compile_run, cpu_seconds  # noqa: E402
from lib.lane_constants import UI  # noqa: E402
from lib.margin_scan import parse_eye_loop  # noqa: E402

LANE_SEED = 1
JTOL_HZ = {"2mhz": 2e6, "100mhz": 100e6}
LONG_RUN = {"hz": 2e6, "uipp": 1.0, "placements": 8}
REST_WORDS = 2000
# the interpolator's sweep takes every code; the lane bench's takes every fourth
PI_EVERY = 1


# ---------------------------------------------------------------- model runs

TRAINED = re.compile(r"^TRAINED (?P<fields>.*)$")
REST = re.compile(rf"^REST words=(\d+) symbols=(\d+) errors=(\d+) peak_error_ps=({NUMBER}) "
                  rf"ckd_phase_ps=({NUMBER}) ckdb_phase_ps=({NUMBER}) code_low=(-?\d+) code_high=(-?\d+)$")
LONGRUN = re.compile(rf"^LONGRUN boundaries=(\d+) placements=(\d+) errors=(\d+) peak_error_ps=({NUMBER}) "
                     rf"rest_peak_ps=({NUMBER}) fewest_words_after_step=(-?\d+)$")
EYE = re.compile(r"^EYE symbols=(\d+) first_symbol=(\d+)$")
EYE_TAIL_UI = 6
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


def parse_eye(text, count):
    """The model's index of the pattern's first symbol, from the one EYE line, which must count every symbol sent."""
    found = [match for match in map(EYE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"the model printed {len(found)} EYE lines, not one")
    symbols, first = int(found[0][1]), int(found[0][2])
    if symbols != count:
        raise BenchError(f"the model's eye run read {symbols} symbols, {count} were sent")
    return first


def parse_waveform(text, count):
    """Times in seconds and the CTLE output in volts from the model's waveform file, which must hold a 1 ps grid
    from the first symbol's launch to 6 UI after the last one's."""
    lines = text.splitlines()
    if not lines:
        raise BenchError("the model's waveform file is empty")
    if not lines[0].startswith("#"):
        raise BenchError("the model's waveform file lacks its header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"waveform line {number} cannot be read: {line[:80]!r}")
        rows.append((float(fields[0]), float(fields[1])))
    points = int(round((count - 1 + EYE_TAIL_UI) * UI * 1e12)) + 1
    if len(rows) != points:
        raise BenchError(f"the model's waveform holds {len(rows)} points, {points} wanted for {count} symbols")
    times, values = np.array(rows).T
    if np.any(times != np.arange(points)):
        raise BenchError("the model's waveform is not on a 1 ps grid from 0")
    return times * 1e-12, values * 1e-3


class Model:
    """The model bench's Verilator image and its runs on one table set."""

    def __init__(self, folder, table_folder, optimised=True):
        self.folder = Path(folder)
        self.tables = Path(table_folder)
        self.runs = 0
        self.symbols = 0
        self.cpu = 0.0
        sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
        flags = OPTIMISED if optimised else []
        compile_run([*VERILATOR, *flags, "--top-module", "model_bench", f"-I{ROOT / 'tb'}", "-Mdir", "model_bench_obj",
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

    def eye(self, symbols, name):
        """The model's CTLE output on these symbols after training from reset: times in seconds from the first
        symbol's launch, the output in volts, the TRAINED fields and the loop's phases over the pattern."""
        symbols = [int(symbol) for symbol in symbols]
        if not symbols or any(symbol not in (-1, 0, 1) for symbol in symbols):
            raise BenchError("the model's eye needs a pattern of -1, 0 and +1")
        pattern = self.folder / f"{name}_symbols.txt"
        waveform = self.folder / f"{name}_ctle.txt"
        pattern.write_text("# symbols sent by the far end, first in time first\n"
                           + "".join(f"{symbol:+d}\n" if symbol else "0\n" for symbol in symbols))
        waveform.unlink(missing_ok=True)
        text = self.run("eye", name, symbols=pattern, eye=waveform)
        passed(text, "eye")
        parse_eye(text, len(symbols))
        if not waveform.is_file():
            raise BenchError(f"the model's {name} run wrote no {waveform.name}")
        times, signal = parse_waveform(waveform.read_text(), len(symbols))
        return times, signal, parse_trained(text), parse_eye_loop(text)

    def trial(self, hz, uipp, words, hz_end, uipp_end, seed):
        name = f"trial_{self.runs:03d}"
        result = jtol.parse_trial(self.run("trial", name, sj_hz=float(hz), sj_uipp=float(uipp), words=int(words),
                                           sj_hz_end=float(hz_end), sj_uipp_end=float(uipp_end),
                                           prbs_seed=f"{seed:08x}", rj_seed=int(seed)))
        if result.prbs31_seed != seed:
            raise BenchError(f"the model's {name} run used PRBS31 seed {result.prbs31_seed:08x}, not {seed:08x}")
        return result


def assumptions(search):
    seeds = " ".join(f"{seed:08x}" for seed in search.seeds)
    return (f"The jitter tolerances are estimates from the model. They assume {jtol.RJ_PS:g} ps rms of random jitter "
            f"drawn afresh at every data and edge sampling instant, and an allowance of Q {jtol.Q:.1f} times that, "
            f"so every symbol is also decided {jtol.Q * jtol.RJ_PS:g} ps before and after its instant. Every trial "
            f"ran on {len(search.seeds)} PRBS31 seeds ({seeds}) and failed at the first seed that erred: "
            f"{search.trials} trials, {search.runs} runs and {search.symbols} symbols simulated.")


def write_curve(path, ramps, dips, results, note=""):
    lines = ["# Jitter tolerance on the lane model (bench/benches/model.py): ramps, chirps and the narrowed points",
             "# kind hz uipp (ramp: first error of an amplitude ramp, or the ceiling with none; chirp: first error of",
             "# a frequency chirp at that amplitude; narrowed: largest amplitude that held)",
             *(f"# {line}" for line in textwrap.wrap(note, 110))]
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


def bench_model(corner, figures=None, pi_every=PI_EVERY):
    started = cpu_seconds()
    corner.seed = LANE_SEED
    folder = corner.folder
    figures = Figures() if figures is None else figures
    figures["mismatch_seed"] = LANE_SEED
    figures["pi_every"] = pi_every

    # tables, transistors
    table_folder = folder / "tables"
    table_figures = tables.write_tables(corner, table_folder, pi_every=pi_every)
    (folder / "tables.json").write_text(json.dumps(table_figures, indent=1, default=float))
    figures.update({name: table_figures[name] for name in ("trip_step_min_mv", "trip_step_min_code",
                                                           "pi_spacing_error_ps")})
    figures["cpu_tables_s"] = cpu_seconds() - started

    # training and the loop at rest
    model_started = cpu_seconds()
    model = Model(folder, table_folder)
    text = model.run("rest", "rest", words=REST_WORDS, trace=folder / "trace.txt")
    failed, first = verdict(text, "rest")
    if not failed:
        jtol.assumed_jitter(text)
    trained = parse_trained(text)
    figures["train_reached"] = trained["reached"]
    figures.update({"train_words": trained["words"], "code": trained["code"], "vref_code": trained["vref_code"],
                    "scale": trained["scale"], **{f"trim{s}": trained[f"trim{s}"] for s in range(6)},
                    "residual_max_mv": max(abs(trained[f"residual{s}_mv"]) for s in range(6)),
                    "vref_error_mv": trained["vref_error_mv"]})
    figures["rest_failed_checks"] = failed
    if failed:
        # A lane that does not train or rest is a result, and its tables are still worth printing. The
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
    figures.update({"rest_symbols": symbols, "rest_errors": errors,
                    "loop_error_rest_ps": peak, "rest_code_span": high - low,
                    "data_phase_ckd_ps": ckd, "data_phase_ckdb_ps": ckdb})

    # jitter tolerance
    search_started = cpu_seconds()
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
    figures["jtol_runs"] = search.runs
    figures["jtol_symbols"] = search.symbols
    figures["jtol_seeds"] = len(search.seeds)
    figures["jtol_rj_ps"] = jtol.RJ_PS
    figures["jtol_q"] = jtol.Q
    figures["cpu_jtol_s"] = cpu_seconds() - search_started
    note = assumptions(search)
    print(note, flush=True)
    write_curve(folder / "jtol.txt", ramps, dips, results, note)

    # long run
    text = model.run("longrun", "longrun", sj_hz=LONG_RUN["hz"], sj_uipp=LONG_RUN["uipp"],
                     placements=LONG_RUN["placements"])
    passed(text, "longrun")
    jtol.assumed_jitter(text)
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


# ---------------------------------------------------------------- hand runs

SUMMARY_FIGURES = [("train_reached", "trained", "{:.0f}"),
                   ("jtol_2mhz_uipp", "jitter tolerance at 2 MHz (UIpp)", "{:.3f}"),
                   ("jtol_100mhz_uipp", "jitter tolerance at 100 MHz (UIpp)", "{:.3f}"),
                   ("loop_error_rest_ps", "loop error at rest (ps)", "{:.1f}")]
SUMMARY_COLUMNS = ["corner", "ended", *(label for _, label, _ in SUMMARY_FIGURES), "smallest trim step",
                   "largest interpolator step (ps)", "worst clock spacing error (ps)", "CPU (s)", "started"]
CODE_FIGURES = [("code", "interpolator code", "{:.0f}"), ("vref_code", "vref_code", "{:.0f}"),
                ("scale", "scale", "{:.0f}"), ("trims", "trims of slicers 0 to 5", "{}"),
                ("residual_max_mv", "worst residual (mV)", "{:.2f}"), ("vref_error_mv", "vref error (mV)", "{:.2f}"),
                ("rest_code_span", "code span at rest", "{:.0f}")]
CODE_COLUMNS = ["corner", *(label for _, label, _ in CODE_FIGURES)]


def run_by_hand(run, corner_name, pi_every=PI_EVERY):
    """The bench in a run folder of its own, with run.json saying how it ended, even when it fails."""
    folder = Path(run).resolve()
    figures = Figures()
    command = f"python3 bench/benches/model.py {run} --corner {corner_name}"
    record = {"corner": corner_name, "command": command + ("" if pi_every == PI_EVERY else f" --pi-every {pi_every}"),
              "started": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    status, error = 1, "the bench stopped before its end"
    started = cpu_seconds()
    try:
        bench_model(tables.corner_from_table(corner_name, folder), figures, pi_every)
        status, error = 0, ""
    except BenchError as failure:
        error = str(failure)
        print(f"model.py: {failure}", file=sys.stderr)
    finally:
        folder.mkdir(parents=True, exist_ok=True)
        record.update(exit_code=status, error=error, cpu_s=cpu_seconds() - started, figures=dict(figures))
        (folder / "run.json").write_text(json.dumps(record, indent=1, default=float))
    return status


def shown(value, form):
    return "" if value is None else form.format(value)


def code_row(folder):
    """One corner's trained codes and loop at rest, empty when training printed no codes."""
    try:
        record = json.loads((Path(folder) / "run.json").read_text())
    except (OSError, ValueError):
        return ""
    figures = dict(record.get("figures", {}))
    if "code" not in figures:
        return ""
    figures["trims"] = " ".join(f"{figures[f'trim{slicer}']:.0f}" for slicer in range(6))
    cells = [record["corner"], *(shown(figures.get(name), form) for name, _, form in CODE_FIGURES)]
    return "| " + " | ".join(cells) + " |"


def summary_row(folder):
    """One corner's line of the summary and its failure, empty when it has none."""
    folder = Path(folder)
    try:
        record = json.loads((folder / "run.json").read_text())
    except (OSError, ValueError):
        cells = [folder.name, "no"] + [""] * (len(SUMMARY_COLUMNS) - 2)
        return "| " + " | ".join(cells) + " |", f"{folder.name}: the bench left no run.json in {folder}"
    figures = record.get("figures", {})
    table_figures = {}
    if (folder / "tables.json").is_file():
        table_figures = json.loads((folder / "tables.json").read_text())

    trim = ""
    if "trip_step_min_mv" in table_figures:
        trim = f"{table_figures['trip_step_min_mv']:.2f} at {table_figures['trip_step_min_code']:.0f}"
    cells = [record["corner"], "yes" if record["exit_code"] == 0 else "no",
             *(shown(figures.get(name), form) for name, _, form in SUMMARY_FIGURES), trim,
             shown(table_figures.get("pi_step_max_ps"), "{:.2f}"),
             shown(table_figures.get("pi_spacing_error_ps"), "{:+.1f}"), f"{record['cpu_s']:.0f}", record["started"]]
    failure = record["error"]
    failed = int(figures.get("rest_failed_checks", 0))
    if not failure and failed:
        log = folder / "rest.log"
        first = [line for line in log.read_text().splitlines() if line.startswith("FAIL")][:1] if log.is_file() else []
        failure = (f"the loop at rest failed {failed} {'check' if failed == 1 else 'checks'}"
                   + (f" ({first[0]})" if first else "") + ", so the jitter tolerance was not measured")
    return "| " + " | ".join(cells) + " |", f"{record['corner']}: {failure}" if failure else ""


def write_summary(path, folders):
    """The summary of finished hand runs in a Markdown file. Returns how many corners failed."""
    rows, failures, commands = [], [], []
    codes = [row for row in map(code_row, folders) if row]
    for folder in folders:
        row, failure = summary_row(folder)
        rows.append(row)
        if failure:
            failures.append(failure)
        if (Path(folder) / "run.json").is_file():
            commands.append(json.loads((Path(folder) / "run.json").read_text())["command"])
    lines = [
        "# Model bench at every corner", "",
        "The model bench measured the model's tables on the transistor blocks at each corner with seed-1 mismatch,",
        "then trained the logic on the model and searched its jitter tolerance. `make -j4 model-corners` runs the",
        "corners side by side and writes this page from their run folders. The smallest trim step is in mV, at the",
        "code it starts from, and may be negative. The clock spacing error is the interpolator table's cke, ckdb or",
        "ckeb furthest from its quarter of a period after ckd, and the loop error at rest is the peak sampling error",
        "of the data instants with 1 ps rms random jitter on every instant.",
        "", "| " + " | ".join(SUMMARY_COLUMNS) + " |", "|" + " --- |" * len(SUMMARY_COLUMNS), *rows,
        "", "## Trained codes", "",
        "The codes that training ended on, also where it did not reach data, and the loop at rest where it ran.",
        "", "| " + " | ".join(CODE_COLUMNS) + " |", "|" + " --- |" * len(CODE_COLUMNS), *codes,
        "", "## Commands", "",
        *(f"    {command}" for command in commands), "", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(failures)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="The model bench at one corner, run by hand.")
    parser.add_argument("runs", type=Path, nargs="+", help="run folder (with --summary, every corner's run folder)")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(tables.CORNERS)}")
    parser.add_argument("--summary", type=Path, help="write a summary of the run folders to this file instead")
    parser.add_argument("--pi-every", type=int, default=PI_EVERY,
                        help="the interpolator's sweep takes every so many codes, the rest filled in straight lines")
    options = parser.parse_args(arguments)
    if options.summary:
        failed = write_summary(options.summary, options.runs)
        print(f"model.py: {failed} of {len(options.runs)} corners failed; see {options.summary}",
              file=sys.stderr)
        return 1 if failed else 0
    if len(options.runs) != 1:
        parser.error("a run takes one folder")
    return run_by_hand(options.runs[0], options.corner, options.pi_every)


if __name__ == "__main__":
    sys.exit(main())
