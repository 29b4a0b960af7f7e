"""Unit benches of the lane logic, run in Icarus."""

import functools
import os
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
MODULES = ["reset_sync", "synchroniser", "deser", "phase_loop", "prbs_gen", "prbs_check", "offset_cal", "train_seq", "regs", "rx_logic"]

VERDICT = re.compile(r"^(\d+) passed, (\d+) failed$")

def needs_icarus(test):
    """A missing simulator fails the test rather than skipping it."""
    @functools.wraps(test)
    def run(*args, **kwargs):
        assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
        return test(*args, **kwargs)
    return run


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


@pytest.mark.parametrize("module", MODULES)
def test_lint(module):
    lint = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", module, *sorted(str(p) for p in RTL.glob("*.sv"))],
        capture_output=True, text=True, timeout=120,
    )
    assert lint.returncode == 0, lint.stderr
    assert "%Warning" not in lint.stderr, lint.stderr


# The word clock's buffer is a cell of the kit, read as a black box.
BUFFERS = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "lib" / "NLDM" / \
    "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"


@pytest.mark.parametrize("module", MODULES)
def test_synth_no_latch(module, tmp_path):
    assert BUFFERS.is_file(), f"no buffer library {BUFFERS}"
    log = tmp_path / "yosys.log"
    sources = " ".join(str(p) for p in sorted(RTL.glob("*.sv")))
    synth = subprocess.run(
        ["yosys", "-q", "-l", str(log), "-p",
         f"read_liberty -lib {BUFFERS}; read_slang --top {module} {sources}; synth -top {module}; "
         "select -assert-none t:$_DLATCH* t:$dlatch*"],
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
