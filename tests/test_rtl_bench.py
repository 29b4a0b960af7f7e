"""Known answers for the logic bench's reading of its logs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import rtl_bench  # noqa: E402
from common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_case_log_counts_failures():
    checks, failed, failures = rtl_bench.parse_case_log((CASES / "rtl_case_two_failures.log").read_text(), "train_tt")
    assert (checks, failed) == (14, 2)
    assert failures[1].startswith("FAIL 5400000")


def test_case_log_of_another_case_fails():
    with pytest.raises(BenchError, match="verdict of case train_tt"):
        rtl_bench.parse_case_log((CASES / "rtl_case_two_failures.log").read_text(), "burst")


@pytest.mark.parametrize("text, message", [
    ("FAIL 10: lost lock\n", "0 verdict lines"),
    ("VERDICT idle checks=3 failed=0\nVERDICT idle checks=3 failed=0\n", "2 verdict lines"),
    ("VERDICT idle checks=0 failed=0\n", "no check"),
    ("VERDICT idle checks=3 failed=1\n", "lists 0 failures"),
    ("FAIL 1: a\nFAIL 2: b\nVERDICT idle checks=3 failed=1\n", "lists 2 failures"),
    ("VERDICT idle checks=2 failed=3\nFAIL 1\nFAIL 2\nFAIL 3\n", "counts 3 failed of 2"),
    ("VERDICT idle checks=two failed=0\n", "0 verdict lines"),
    ("", "0 verdict lines"),
])
def test_garbled_case_log_fails(text, message):
    with pytest.raises(BenchError, match=message):
        rtl_bench.parse_case_log(text, "idle")


def test_reset_log():
    assert rtl_bench.parse_reset_log((CASES / "rtl_reset.log").read_text()) == (120, 3)


@pytest.mark.parametrize("text, message", [
    ("", "0 result lines"),
    ("RESET outputs=10 unknown=0\nRESET outputs=10 unknown=0\n", "2 result lines"),
    ("RESET outputs=0 unknown=0\n", "no output bit"),
    ("RESET outputs=4 unknown=5\n", "more unknown"),
    ("RESET outputs=4 unknown=x\n", "0 result lines"),
])
def test_garbled_reset_log_fails(text, message):
    with pytest.raises(BenchError, match=message):
        rtl_bench.parse_reset_log(text)


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    import measure
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["rtl"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_without_tables_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_bench, "TABLES", tmp_path / "no_tables")
    with pytest.raises(BenchError, match="no model tables"):
        rtl_bench.bench_rtl(tmp_path)
