"""The logic's bench: closed-loop cases around the model in Verilator, and the reset test in Icarus."""

import re
import sys
from pathlib import Path

from lib import tables
from lib.common import OPTIMISED, VERILATOR, BenchError, compile_run, cpu_seconds

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "tests" / "cases" / "model_tt"

CASES = ("train_tt", "cal_fail", "acquire_all", "random_votes", "random_votes_seed3", "random_votes_seed11",
         "handshake", "override", "idle", "burst", "edge_stuck", "manual", "train_jitter_2mhz", "train_jitter_100mhz",
         "host_async", "clock_stop_cal", "clock_stop_reset")

# The lock rule's counts are compared between cases whose loop tracks and cases whose votes are random.
TRACKING_CASES = ("train_tt", "acquire_all", "train_jitter_2mhz", "train_jitter_100mhz",
         "host_async", "clock_stop_cal", "clock_stop_reset")
RANDOM_CASES = ("random_votes", "random_votes_seed3", "random_votes_seed11")

VERDICT = re.compile(r"^VERDICT (?P<case>\w+) checks=(?P<checks>\d+) failed=(?P<failed>\d+)$")
RESET = re.compile(r"^RESET outputs=(?P<outputs>\d+) unknown=(?P<unknown>\d+)$")
LOCK_WINDOW = re.compile(r"^LOCK_WINDOW state=(?P<state>\d+) words=(?P<words>\d+) steps=(?P<steps>\d+) "
                         r"reversals=(?P<reversals>\d+) turns=(?P<turns>\d+)$")


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv"))
    if not files:
        raise BenchError("no logic or model source found")
    return [str(path) for path in files]


def parse_case_log(text, case):
    """Checks and failures of one case from its log, which must end in exactly one verdict for that case."""
    lines = [line.strip() for line in text.splitlines()]
    verdicts = [match for match in map(VERDICT.match, lines) if match]
    if len(verdicts) != 1:
        raise BenchError(f"case {case} printed {len(verdicts)} verdict lines, not one")
    verdict = verdicts[0]
    if verdict["case"] != case:
        raise BenchError(f"case {case} printed the verdict of case {verdict['case']}")
    checks, failed = int(verdict["checks"]), int(verdict["failed"])
    failures = [line for line in lines if line.startswith("FAIL")]
    if checks == 0:
        raise BenchError(f"case {case} made no check")
    if failed > checks or failed != len(failures):
        raise BenchError(f"case {case} counts {failed} failed of {checks} checks but lists {len(failures)} failures")
    return checks, failed, failures


def parse_lock_windows(text, case):
    """Counts of every full lock window that a case's log lists, as (words, steps, reversals, turns)."""
    windows = []
    for line in (line.strip() for line in text.splitlines()):
        if not line.startswith("LOCK_WINDOW"):
            continue
        match = LOCK_WINDOW.match(line)
        if not match:
            raise BenchError(f"case {case} printed an unreadable lock window: {line}")
        words, steps, reversals, turns = (int(match[key]) for key in ("words", "steps", "reversals", "turns"))
        if words == 0 or steps > words or reversals > max(steps - 1, 0) or turns > reversals:
            raise BenchError(f"case {case} printed impossible lock window counts: {line}")
        windows.append((words, steps, reversals, turns))
    return windows


def turn_share(window):
    """Turns per reversal of one window, 0 for a window with no reversal."""
    _, _, reversals, turns = window
    return turns / reversals if reversals else 0.0


def lock_figures(windows):
    """The lock rule's closest windows: the fewest steps and most turns where the loop tracks, the most steps and
    fewest turns where the votes are random, each step count as a share of its window's words."""
    tracking = [window for case in TRACKING_CASES for window in windows.get(case, [])]
    random = [window for case in RANDOM_CASES for window in windows.get(case, [])]
    if not tracking:
        raise BenchError("no lock window was listed by a case whose loop tracks")
    if not random:
        raise BenchError("no lock window was listed by a case with random votes")
    return {"lock_tracking_windows": len(tracking),
            "lock_tracking_step_share_min": min(steps / words for words, steps, _, _ in tracking),
            "lock_tracking_turn_share_max": max(map(turn_share, tracking)),
            "lock_random_windows": len(random),
            "lock_random_step_share_max": max(steps / words for words, steps, _, _ in random),
            "lock_random_turn_share_min": min(map(turn_share, random))}


def parse_reset_log(text):
    """Output bits checked and unknown after reset release, from the reset test's log."""
    found = [match for match in (RESET.match(line.strip()) for line in text.splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} result lines, not one")
    outputs, unknown = int(found[0]["outputs"]), int(found[0]["unknown"])
    if outputs == 0:
        raise BenchError("the reset test checked no output bit")
    if unknown > outputs:
        raise BenchError("the reset test counts more unknown bits than it checked")
    return outputs, unknown


def check_fingerprint(folder, root=ROOT):
    """Refuse tables measured on other netlists, another table generator or other simulator options than these."""
    now = tables.fingerprint(root)
    for name, value in tables.table_fingerprints(folder).items():
        if value is None:
            raise BenchError(f"{Path(folder) / name} has no fingerprint line, and the netlists and generator now give "
                             f"{now}; measure the tables again (make model-tables)")
        if value != now:
            raise BenchError(f"{Path(folder) / name} was measured at fingerprint {value}, but the netlists and "
                             f"generator now give {now}; measure the tables again (make model-tables)")
    return now


def bench_rtl(folder):
    started = cpu_seconds()
    folder = Path(folder)
    if not (TABLES / "corner.txt").is_file():
        raise BenchError(f"no model tables in {TABLES}")
    print(f"rtl: model tables at fingerprint {check_fingerprint(TABLES)}", file=sys.stderr)

    compile_run([*VERILATOR, *OPTIMISED, "--top-module", "rx_bench", f"-I{ROOT / 'tb'}", "-Mdir", "rx_bench_obj",
                 "-o", "rx_bench", *sources(), str(ROOT / "tb" / "rx_bench.sv")], folder, "rx_bench_build.log")
    total_checks, total_failed, runs = 0, 0, 0
    windows = {}
    for case in CASES:
        text = compile_run([str(folder / "rx_bench_obj" / "rx_bench"), f"+case={case}", f"+tables={TABLES}"], folder,
                           f"{case}.log")
        checks, failed, failures = parse_case_log(text, case)
        windows[case] = parse_lock_windows(text, case)
        runs += 1
        total_checks += checks
        total_failed += failed
        print(f"case_{case}_checks = {checks}")
        print(f"case_{case}_failed = {failed}")
        for failure in failures:
            print(f"rtl {case}: {failure}", file=sys.stderr)

    # The reset test holds the logic alone: the model is written for Verilator and Icarus cannot read it.
    logic = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    compile_run(["iverilog", "-g2012", "-s", "rx_reset_tb", "-o", "rx_reset.vvp", *logic, str(ROOT / "tb" / "rx_reset_tb.sv")],
                folder, "rx_reset_compile.log")
    outputs, unknown = parse_reset_log(compile_run(["vvp", "-n", "rx_reset.vvp"], folder, "rx_reset.log"))

    for name, value in lock_figures(windows).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"checks = {total_checks}")
    print(f"failed_checks = {total_failed}")
    print(f"runs = {runs}")
    print(f"reset_output_bits = {outputs}")
    print(f"reset_unknown_bits = {unknown}")
    cpu = cpu_seconds() - started
    print(f"cpu_seconds = {cpu:.1f}")
