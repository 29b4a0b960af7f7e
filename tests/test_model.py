"""Unit bench of the lane model on the demonstration tables and on broken copies of them."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "rtl" / "reset_sync.sv", ROOT / "rtl" / "prbs_gen.sv", ROOT / "model" / "lane_model.sv", ROOT / "tb" / "lane_model_tb.sv"]

VERDICT = re.compile(r"^(\d+) passed, (\d+) failed$")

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


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane_model")
    image = folder / "lane_model_tb.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "lane_model_tb", "-o", str(image), *map(str, SOURCES)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stderr
    return image


def run_model(image, tables, cwd):
    return subprocess.run(
        ["vvp", "-n", str(image), f"+tables={tables}"], cwd=cwd,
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
