"""Unit benches of the lane logic, run in Icarus."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tb"

BENCHES = {
    "deser_tb": ["reset_sync.sv", "deser.sv"],
    "phase_loop_tb": ["reset_sync.sv", "deser.sv", "phase_loop.sv"],
    "prbs_gen_tb": ["reset_sync.sv", "prbs_gen.sv"],
    "prbs_check_tb": ["reset_sync.sv", "prbs_gen.sv", "prbs_check.sv"],
    "offset_cal_tb": ["reset_sync.sv", "offset_cal.sv"],
    "train_seq_tb": ["reset_sync.sv", "train_seq.sv"],
}
MODULES = ["reset_sync", "deser", "phase_loop", "prbs_gen", "prbs_check", "offset_cal", "train_seq", "regs", "rx_logic"]

VERDICT = re.compile(r"^(\d+) passed, (\d+) failed$")

needs_icarus = pytest.mark.skipif(
    shutil.which("iverilog") is None or shutil.which("vvp") is None,
    reason="Icarus Verilog is not installed",
)


def run_bench(name, tmp_path):
    sources = [str(RTL / f) for f in BENCHES[name]] + [str(TB / f"{name}.sv")]
    image = tmp_path / f"{name}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *sources],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stderr
    run = subprocess.run(
        ["vvp", "-n", str(image)], cwd=tmp_path,
        capture_output=True, text=True, timeout=300,
    )
    return run.stdout + run.stderr


@needs_icarus
@pytest.mark.parametrize("name", sorted(BENCHES))
def test_bench(name, tmp_path):
    out = run_bench(name, tmp_path)
    verdicts = [VERDICT.match(line.strip()) for line in out.splitlines()]
    verdicts = [v for v in verdicts if v]
    assert verdicts, f"{name} ended without a verdict:\n{out[-2000:]}"
    passed, failed = (int(x) for x in verdicts[-1].groups())
    assert "$finish called" in out, f"{name} did not finish"
    failures = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert failed == 0, "\n".join(failures[:20])
    assert passed > 0


@pytest.mark.skipif(shutil.which("verilator") is None, reason="Verilator is not installed")
@pytest.mark.parametrize("module", MODULES)
def test_lint(module):
    lint = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", module, *sorted(str(p) for p in RTL.glob("*.sv"))],
        capture_output=True, text=True, timeout=120,
    )
    assert lint.returncode == 0, lint.stderr
    assert "%Warning" not in lint.stderr, lint.stderr


@pytest.mark.skipif(shutil.which("yosys") is None, reason="Yosys is not installed")
@pytest.mark.parametrize("module", MODULES)
def test_synth_no_latch(module, tmp_path):
    log = tmp_path / "yosys.log"
    sources = " ".join(str(p) for p in sorted(RTL.glob("*.sv")))
    synth = subprocess.run(
        ["yosys", "-q", "-l", str(log), "-p",
         f"read_slang --top {module} {sources}; synth -top {module}; select -assert-none t:$_DLATCH* t:$dlatch*"],
        capture_output=True, text=True, timeout=300,
    )
    assert synth.returncode == 0, synth.stderr[-2000:] + log.read_text()[-2000:]


@needs_icarus
def test_lane_logic_compiles(tmp_path):
    (tmp_path / "lane_start.vh").write_text("localparam START_CODE = 21;\n")
    sources = sorted(str(p) for p in RTL.glob("*.sv"))
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "lane_logic", "-I", str(tmp_path), "-o", str(tmp_path / "lane_logic.vvp"),
         *sources, str(ROOT / "bench" / "parts" / "lane_logic.sv")],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stderr


def write_acquire_case(folder, start_code):
    # raised-cosine pulse, 120 mV peak 60 ps after the symbol start, 250 ps wide
    values = []
    for i in range(600):
        x = (i - 60.0) / 250.0
        values.append(120.0 * math.cos(math.pi * x) ** 2 if abs(x) < 0.5 else 0.0)
    (folder / "pulse.txt").write_text("".join(f"{v:.6f}\n" for v in values))
    (folder / "acquire.cfg").write_text(
        "ui_ps 125\nt_sym0_ps 1000\nt_ckd0_ps 1000\npulse_dt_ps 1\npulse_n 600\n"
        f"thr_mv 60\nwords 160\nloop_threshold 2\nstart_code {start_code}\n"
    )


@pytest.fixture(scope="module")
def acquire_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("acquire")
    sources = sorted(str(p) for p in RTL.glob("*.sv"))
    image = folder / "acquire.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "acquire", "-o", str(image), *sources, str(ROOT / "bench" / "parts" / "acquire.sv")],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stderr
    return image


# The lock points are 15 and 47 (one symbol apart, both valid); codes 0 to 4
# start in the zone where only the search step moves the loop.
@needs_icarus
@pytest.mark.parametrize("start_code", [0, 10, 30, 50])
def test_acquire_converges(acquire_image, tmp_path, start_code):
    write_acquire_case(tmp_path, start_code)
    run = subprocess.run(["vvp", "-n", str(acquire_image)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    result = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))
    assert int(result["start_code"]) % 32 in (15, 16), run.stdout[-500:]
    assert int(result["lock_span"]) <= 4
    assert int(result["symbol_errors"]) == 0
    assert int(result["symbols_checked"]) > 1000
