import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import margins  # noqa: E402
from lib.common import BenchError  # noqa: E402


def write_point(runs, bench, corner, wire, text, status=0, commit="643a59e"):
    name = f"{bench}-{corner}-{wire}"
    (runs / f"{name}.commit").write_text(f"{commit}\n")
    if bench in margins.SIGNOFF_BENCHES:
        folder = runs / name / "spec" / bench / f"{corner}_wire_{wire}.0"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    else:
        (runs / name).mkdir(parents=True)
        if text is not None:
            (runs / name / "figures.txt").write_text(text)
    (runs / f"{name}.status").write_text(f"{status}\n")
    (runs / f"{name}.log").write_text("first line\nthe last line of the log\n")


def points_of(bench, first, second, name="eye_height_mv", corner="tt"):
    points = {(b, c, w): margins.Point(b, c, w, {}, problem="not run")
              for b in margins.SIGNOFF_BENCHES + margins.BLOCK_BENCHES for c in margins.CORNERS for w in margins.WIRES}
    for wire, value in zip(margins.WIRES, (first, second)):
        points[(bench, corner, wire)] = margins.Point(bench, corner, wire, {name: value, "cpu_seconds": 1.0})
    return points


# figures

def test_figures_and_messages_are_told_apart():
    figures, messages = margins.parse_figures("a = 1.5\nmeasure.py lane: stopped\n\nb_mv = -2e-3\n", "x")
    assert figures == {"a": 1.5, "b_mv": -0.002}
    assert messages == ["measure.py lane: stopped"]


def test_a_name_beside_a_figure_is_kept_and_a_garbled_figure_fails():
    figures, _ = margins.parse_figures("setup_slack_ps = 27.5\nsetup_slack_flop = retime\n", "x")
    assert figures == {"setup_slack_ps": 27.5, "setup_slack_flop": "retime"}
    with pytest.raises(BenchError, match="neither a number nor a name"):
        margins.parse_figures("a = 1.2.3\n", "x")


# points

def test_a_signoff_point_reads_its_command_log(tmp_path):
    write_point(tmp_path, "lane", "ss_hot", 2, "eye_height_mv = 141.5\ncpu_seconds = 700\n", status=1)
    point = margins.read_point(tmp_path, "lane", "ss_hot", 2)
    assert point.measured and point.figures["eye_height_mv"] == 141.5 and point.notes == ()


def test_a_bench_that_stopped_keeps_its_figures_and_says_why(tmp_path):
    write_point(tmp_path, "pi", "tt", 1, "max_step_ps = 6.9\nmeasure.py pi: ngspice deck failed\n", status=1)
    point = margins.read_point(tmp_path, "pi", "tt", 1)
    assert not point.measured and "ngspice deck failed" in point.problem
    assert point.figures == {"max_step_ps": 6.9}


def test_a_block_bench_without_figures_fails_with_its_log(tmp_path):
    write_point(tmp_path, "slicer", "ff_cold", 2, None, status=1)
    point = margins.read_point(tmp_path, "slicer", "ff_cold", 2)
    assert not point.measured and "the last line of the log" in point.problem


def test_a_point_never_run_is_not_measured(tmp_path):
    point = margins.read_point(tmp_path, "demux", "tt", 1)
    assert not point.measured and "never run" in point.problem


def test_a_garbled_status_fails(tmp_path):
    write_point(tmp_path, "ctle", "tt", 1, "cpu_seconds = 1\n")
    (tmp_path / "ctle-tt-1.status").write_text("done\n")
    with pytest.raises(BenchError, match="no exit status"):
        margins.read_point(tmp_path, "ctle", "tt", 1)


def test_a_signoff_point_with_two_logs_fails(tmp_path):
    write_point(tmp_path, "ctle", "tt", 1, "cpu_seconds = 1\n")
    extra = tmp_path / "ctle-tt-1" / "spec" / "ctle" / "tt_wire_2.0"
    extra.mkdir()
    (extra / "command.log").write_text("cpu_seconds = 1\n")
    assert "2 command logs" in margins.read_point(tmp_path, "ctle", "tt", 1).problem


# cells and misses

def test_a_cell_gives_both_wire_loads_and_the_change_in_either_order():
    height = margins.MARGINS[2]
    assert height.value == "eye_height_mv" and height.low == 30
    assert margins.cell(height, "tt", points_of("lane", 40.0, 25.0)) == "40.0 / **25.0** (-15.0)"
    assert margins.cell(height, "tt", points_of("lane", 25.0, 40.0)) == "**25.0** / 40.0 (+15.0)"


def test_a_figure_not_printed_by_a_complete_point_is_missing_and_a_failed_point_failed():
    spacing = next(margin for margin in margins.MARGINS if margin.value == "upper_spacing_mv")
    points = points_of("ctle_levels", 1.0, 1.0, name="lower_spacing_mv")
    points[("ctle_levels", "tt", 2)] = margins.Point("ctle_levels", "tt", 2, {}, problem="crashed")
    assert margins.cell(spacing, "tt", points) == "missing / failed"


def test_misses_keep_to_the_budget_corners():
    peaking = next(margin for margin in margins.MARGINS if margin.value == "peaking_db")
    found = margins.misses(points_of("ctle", 6.0, 8.0, name="peaking_db", corner="ss_hot"), [peaking])
    assert found == []
    found = margins.misses(points_of("ctle", 6.0, 7.0, name="peaking_db", corner="tt"), [peaking])
    assert [(corner, wire, value) for _, corner, wire, value in found] == [("tt", 1, 6.0)]


def test_energy_by_block_adds_the_six_slicers():
    slicers = next(margin for margin in margins.MARGINS if margin.label == "energy, six slicers")
    figures = {f"energy_slicer{slicer}_pj_per_bit": 0.001 * (slicer + 1) for slicer in range(6)}
    assert slicers.of(figures) == pytest.approx(0.021)
    del figures["energy_slicer5_pj_per_bit"]
    with pytest.raises(KeyError):
        slicers.of(figures)


# the datasheet and the run

def test_the_table_replaces_only_what_lies_between_its_markers(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# head\n{margins.BEGIN}\nold\n{margins.END}\ntail\n")
    margins.insert(sheet, f"{margins.BEGIN}\nnew\n{margins.END}")
    assert sheet.read_text() == f"# head\n{margins.BEGIN}\nnew\n{margins.END}\ntail\n"
    sheet.write_text("# no markers\n")
    with pytest.raises(BenchError, match="markers"):
        margins.insert(sheet, "x")


def test_the_run_is_named_from_its_own_record(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        margins.run_name(tmp_path)
    (tmp_path / "run.txt").write_text("2026-12-22\n")
    assert margins.run_name(tmp_path) == "the run of `make margins` of 2026-12-22"
    (tmp_path / "run.txt").write_text("yesterday\n")
    with pytest.raises(BenchError, match="date"):
        margins.run_name(tmp_path)


def test_each_point_names_its_commit(tmp_path):
    write_point(tmp_path, "ctle", "tt", 1, "cpu_seconds = 1\n", commit="abc1234 dirty")
    assert margins.read_point(tmp_path, "ctle", "tt", 1).commit == "abc1234 with uncommitted changes"
    (tmp_path / "ctle-tt-1.commit").unlink()
    with pytest.raises(BenchError, match="no record of its commit"):
        margins.read_point(tmp_path, "ctle", "tt", 1)
    (tmp_path / "ctle-tt-1.commit").write_text("HEAD\n")
    with pytest.raises(BenchError, match="does not hold a commit"):
        margins.read_point(tmp_path, "ctle", "tt", 1)


def test_a_whole_sweep_makes_a_table_with_its_failed_points_and_commits(tmp_path):
    write_point(tmp_path, "lane", "tt", 1, "eye_height_mv = 160\ncpu_seconds = 700\n")
    write_point(tmp_path, "lane", "tt", 2, "eye_height_mv = 150\ncpu_seconds = 710\n")
    (tmp_path / "run.txt").write_text("2026-12-22\n")
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"{margins.BEGIN}\n{margins.END}\n")
    assert margins.main([str(tmp_path), "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert "| smaller eye height | mV | ≥ 30 | 160.0 / 150.0 (-10.0) |" in text
    assert "- lane at ss_hot, wire 1: the point was never run to its end" in text
    assert "the run of `make margins` of 2026-12-22 on commit 643a59e," in text
    write_point(tmp_path, "ctle", "tt", 1, "peaking_db = 7\ncpu_seconds = 1\n", commit="bcd2345")
    assert margins.main([str(tmp_path), "--datasheet", str(sheet)]) == 0
    text = sheet.read_text()
    assert "on commits 643a59e, bcd2345 (each bench's commit is named in its heading)" in text
    assert "in the lane's loading, commit bcd2345* |" in text
    assert margins.main([str(tmp_path / "none")]) == 1
