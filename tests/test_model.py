"""Unit bench of the lane model on the demonstration tables and on broken copies of them."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL_SOURCES = [ROOT / "rtl" / "reset_sync.sv", ROOT / "rtl" / "prbs_gen.sv", ROOT / "model" / "lane_model.sv"]
SOURCES = [*MODEL_SOURCES, ROOT / "tb" / "lane_model_tb.sv"]
JITTER_SOURCES = [*MODEL_SOURCES, ROOT / "tb" / "lane_jitter_tb.sv"]

VERDICT = re.compile(r"^(\d+) passed, (\d+) failed$")
NUMBER = r"[-+]?\d+\.\d+"
SPREAD = re.compile(rf"^JITTER (?P<name>on|off) data_rms_ps=(?P<data>{NUMBER}) edge_rms_ps=(?P<edge>{NUMBER}) "
                    rf"correlation=(?P<correlation>{NUMBER}) instants=(?P<instants>\d+)$")
SEEDS = re.compile(rf"^SEEDS rj_ps=(?P<rj>{NUMBER}) seed=(?P<seed>\d+) same_seed_change_ps=(?P<same>{NUMBER}) "
                   rf"next_seed_change_ps=(?P<next>{NUMBER})$")
RJ_PS = 1.0

# what the model must say about each broken set
BROKEN = {
    "model_bad_missing_file": "cannot open trim.txt",
    "model_bad_missing_offset": "cannot open offset.txt",
    "model_bad_garbled_number": "ctle_dc.txt line 32: '-96.O00' is not a number",
    "model_bad_short_table": "scale.txt has 15 rows, 16 wanted",
    "model_bad_pi_order": "pi.txt column 2 does not increase at code 40",
    "model_bad_corner_key": "corner.txt lacks a key",
    "model_bad_pulse_tail": "pulse.txt ends at 41.459000 mV",
}

needs_icarus = pytest.mark.skipif(
    shutil.which("iverilog") is None or shutil.which("vvp") is None,
    reason="Icarus Verilog is not installed",
)


def build(folder, top, sources):
    image = folder / f"{top}.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stderr
    return image


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lane_model"), "lane_model_tb", SOURCES)


@pytest.fixture(scope="module")
def jitter_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lane_jitter"), "lane_jitter_tb", JITTER_SOURCES)


def run_model(image, tables, cwd, *plusargs):
    return subprocess.run(
        ["vvp", "-n", str(image), f"+tables={tables}", *plusargs], cwd=cwd,
        capture_output=True, text=True,
    )


@needs_icarus
def test_demo_tables(model_image, tmp_path):
    run = run_model(model_image, CASES / "model_demo", tmp_path)
    out = run.stdout + run.stderr
    verdicts = [VERDICT.match(line.strip()) for line in out.splitlines()]
    verdicts = [v for v in verdicts if v]
    assert verdicts, f"lane_model_tb ended without a verdict:\n{out[-2000:]}"
    passed, failed = (int(x) for x in verdicts[-1].groups())
    assert "$finish called" in out, "lane_model_tb did not finish"
    failures = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert failed == 0, "\n".join(failures[:20])
    assert passed > 0
    assert run.returncode == 0


def test_broken_sets_present():
    missing = [name for name in BROKEN if not (CASES / name).is_dir()]
    assert not missing, f"broken table sets missing: {missing}"


@needs_icarus
@pytest.mark.parametrize("name", sorted(p.name for p in CASES.glob("model_bad_*") if p.is_dir()))
def test_broken_tables_stop(model_image, tmp_path, name):
    run = run_model(model_image, CASES / name, tmp_path)
    out = run.stdout + run.stderr
    stops = [line for line in out.splitlines() if line.startswith("FAIL lane_model:")]
    assert stops, f"{name}: no 'FAIL lane_model:' line:\n{out[-2000:]}"
    assert run.returncode != 0 or "FATAL" in out, f"{name}: run ended normally:\n{out[-2000:]}"
    assert not any(VERDICT.match(line.strip()) for line in out.splitlines()), f"{name}: bench reached its verdict"
    if name in BROKEN:
        assert BROKEN[name] in stops[0], f"{name}: stopped for another reason: {stops[0]}"


# random jitter on the sampling instants

def jitter_run(image, cwd, *plusargs):
    run = run_model(image, CASES / "model_demo", cwd, *plusargs)
    out = run.stdout + run.stderr
    assert run.returncode == 0 and "$finish called" in out, f"lane_jitter_tb did not finish:\n{out[-2000:]}"
    assert "assertions 0" in out, out[-2000:]
    spreads = {match["name"]: match for match in map(SPREAD.match, out.splitlines()) if match}
    seeds = [match for match in map(SEEDS.match, out.splitlines()) if match]
    assert set(spreads) == {"on", "off"} and len(seeds) == 1, f"lane_jitter_tb printed no spreads:\n{out[-2000:]}"
    return spreads, seeds[0]


def spread_problems(spreads, wanted_ps):
    """Where the instants' spread misses 1 ps rms by more than 10 %, or the clean chain is not clean."""
    problems = []
    for kind in ("data", "edge"):
        measured = float(spreads["on"][kind])
        if abs(measured - wanted_ps) > 0.1 * wanted_ps:
            problems.append(f"{kind} instants spread {measured:.4f} ps rms, {wanted_ps} ps wanted")
        if float(spreads["off"][kind]) > 1e-6:
            problems.append(f"{kind} instants spread {spreads['off'][kind]} ps rms with the jitter off")
    return problems


@needs_icarus
def test_random_jitter_on_every_sampling_instant(jitter_image, tmp_path):
    spreads, seeds = jitter_run(jitter_image, tmp_path)
    assert int(spreads["on"]["instants"]) >= 8000
    assert not spread_problems(spreads, RJ_PS)
    # each instant its own draw
    assert abs(float(spreads["on"]["correlation"])) < 0.05
    # the same seed gives the same draws, the next seed others
    assert float(seeds["same"]) < 1e-6 and float(seeds["next"]) > 1.0


@needs_icarus
def test_twice_the_random_jitter_is_caught(jitter_image, tmp_path):
    spreads, _ = jitter_run(jitter_image, tmp_path, "+rj_ps=2.0")
    assert spread_problems(spreads, RJ_PS)
    assert not spread_problems(spreads, 2 * RJ_PS)
