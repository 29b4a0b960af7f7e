"""Known answers for the logic bench's reading of its logs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import rtl as rtl_bench  # noqa: E402
from lib import tables  # noqa: E402
from lib.common import BenchError  # noqa: E402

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


def window_line(steps, reversals, turns, words=256):
    return f"LOCK_WINDOW state=6 words={words} steps={steps} reversals={reversals} turns={turns}\n"


def test_lock_windows_read():
    text = "training took 10 words\n" + window_line(190, 70, 6) + window_line(100, 40, 0, words=128)
    assert rtl_bench.parse_lock_windows(text, "train_tt") == [(256, 190, 70, 6), (128, 100, 40, 0)]
    assert rtl_bench.parse_lock_windows("VERDICT train_tt checks=1 failed=0\n", "train_tt") == []


@pytest.mark.parametrize("line, message", [
    ("LOCK_WINDOW state=6 words=256 steps=190 reversals=70\n", "unreadable"),
    ("LOCK_WINDOW state=6 words=256 steps=19x reversals=70 turns=6\n", "unreadable"),
    (window_line(300, 70, 6), "impossible"),
    (window_line(190, 190, 6), "impossible"),
    (window_line(190, 70, 71), "impossible"),
    (window_line(0, 0, 0, words=0), "impossible"),
])
def test_garbled_lock_window_fails(line, message):
    with pytest.raises(BenchError, match=message):
        rtl_bench.parse_lock_windows(line, "random_votes")


def test_lock_figures_known_answer():
    figures = rtl_bench.lock_figures({"train_jitter_2mhz": [(256, 176, 64, 8)],
                                      "random_votes": [(256, 128, 60, 30)]})
    assert figures == {"lock_tracking_windows": 1, "lock_tracking_step_share_min": 0.6875,
                       "lock_tracking_turn_share_max": 0.125, "lock_random_windows": 1,
                       "lock_random_step_share_max": 0.5, "lock_random_turn_share_min": 0.5}


@pytest.mark.parametrize("swap", [False, True])
def test_lock_figures_take_the_closest_windows(swap):
    tracking = [(256, 200, 80, 4), (256, 170, 60, 12)]
    random = [(256, 150, 50, 20), (256, 100, 40, 30)]
    if swap:
        tracking.reverse()
        random.reverse()
    figures = rtl_bench.lock_figures({"acquire_all": tracking[:1], "train_jitter_100mhz": tracking[1:],
                                      "random_votes_seed3": random[:1], "random_votes_seed11": random[1:]})
    assert figures["lock_tracking_windows"] == 2 and figures["lock_random_windows"] == 2
    assert figures["lock_tracking_step_share_min"] == pytest.approx(170 / 256)
    assert figures["lock_tracking_turn_share_max"] == pytest.approx(0.2)
    assert figures["lock_random_step_share_max"] == pytest.approx(150 / 256)
    assert figures["lock_random_turn_share_min"] == pytest.approx(0.4)


def test_lock_figures_leave_out_other_cases():
    figures = rtl_bench.lock_figures({"train_tt": [(256, 190, 70, 6)], "handshake": [(256, 20, 2, 2)],
                                      "random_votes": [(256, 120, 60, 30)]})
    assert figures["lock_tracking_step_share_min"] == pytest.approx(190 / 256)


@pytest.mark.parametrize("windows, message", [
    ({"random_votes": [(256, 120, 60, 30)]}, "loop tracks"),
    ({"train_tt": [(256, 190, 70, 6)], "random_votes": []}, "random votes"),
    ({}, "loop tracks"),
])
def test_lock_figures_without_windows_fail(windows, message):
    with pytest.raises(BenchError, match=message):
        rtl_bench.lock_figures(windows)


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


def test_bench_without_tables_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_bench, "TABLES", tmp_path / "no_tables")
    with pytest.raises(BenchError, match="no model tables"):
        rtl_bench.bench_rtl(tmp_path)


# fingerprint of the committed tables

def project_copy(folder):
    for pattern in ["analog/*.sp", "bench/lib/*.py", "bench/parts/*.py", "bench/parts/*.sp", "signoff/pomtra.toml"]:
        for path in ROOT.glob(pattern):
            target = folder / path.relative_to(ROOT)
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(path.read_bytes())
    return folder


def stamped_tables(folder, stamp):
    """A table set whose every file carries the fingerprint line, or none with `stamp` None."""
    folder.mkdir()
    for name in tables.TABLE_FILES:
        lines = ["# Generated by a test"] + ([f"# {tables.FINGERPRINT_TEXT} {stamp}"] if stamp else [])
        (folder / name).write_text("\n".join(lines + ["# code value", "0 1.0"]) + "\n")
    return folder


def test_tables_of_these_netlists_are_accepted(tmp_path):
    root = project_copy(tmp_path / "project")
    stamp = tables.fingerprint(root)
    assert rtl_bench.check_fingerprint(stamped_tables(tmp_path / "tables", stamp), root) == stamp


def test_a_changed_netlist_refuses_the_old_tables_naming_both_fingerprints(tmp_path):
    root = project_copy(tmp_path / "project")
    old = tables.fingerprint(root)
    folder = stamped_tables(tmp_path / "tables", old)
    ctle = root / "analog" / "ctle.sp"
    ctle.write_text(ctle.read_text().replace("\n", "\n* moved\n", 1))
    new = tables.fingerprint(root)
    assert new != old
    with pytest.raises(BenchError, match=f"measured at fingerprint {old}, but the netlists and generator now "
                                         f"give {new}"):
        rtl_bench.check_fingerprint(folder, root)


def test_a_table_set_without_the_fingerprint_line_is_refused(tmp_path, monkeypatch):
    folder = stamped_tables(tmp_path / "tables", None)
    with pytest.raises(BenchError, match=f"no fingerprint line, and the netlists and generator now give "
                                         f"{tables.fingerprint()}"):
        rtl_bench.check_fingerprint(folder)
    monkeypatch.setattr(rtl_bench, "TABLES", folder)
    with pytest.raises(BenchError, match="pulse.txt has no fingerprint line"):
        rtl_bench.bench_rtl(tmp_path)


def test_one_file_of_another_set_is_refused(tmp_path):
    folder = stamped_tables(tmp_path / "tables", tables.fingerprint())
    (folder / "pi.txt").write_text(f"# {tables.FINGERPRINT_TEXT} {'0' * 64}\n0 1 2 3 4\n")
    with pytest.raises(BenchError, match=f"pi.txt was measured at fingerprint {'0' * 64}"):
        rtl_bench.check_fingerprint(folder)
    (folder / "pi.txt").unlink()
    with pytest.raises(BenchError, match="no table file"):
        rtl_bench.check_fingerprint(folder)
