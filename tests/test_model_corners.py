"""The model bench run by hand at each corner, and the summary of the corners."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import model as model_bench  # noqa: E402
from lib.common import BenchError  # noqa: E402


def fake_bench(outcome):
    """A model bench that prints a few figures, writes tables.json and then ends as `outcome` says."""
    def bench(corner, figures, pi_every):
        assert pi_every == 1
        figures["mismatch_seed"] = 1
        (corner.folder / "tables.json").write_text(json.dumps({"trip_step_min_mv": -1.62, "trip_step_min_code": 31,
                                                               "pi_step_max_ps": 5.31, "pi_spacing_error_ps": -29.93}))
        figures["trip_step_min_mv"] = -1.62
        if outcome == "fails":
            raise BenchError("ngspice deck references failed: Timestep too small")
        figures["train_reached"] = 1 if outcome == "ends" else 0
        figures.update({"code": 33, "vref_code": 43 if outcome == "ends" else 63, "scale": 7,
                        **{f"trim{slicer}": 60 + slicer for slicer in range(6)}, "residual_max_mv": 4.512,
                        "vref_error_mv": -0.671})
        figures["rest_failed_checks"] = 0 if outcome == "ends" else 2
        if outcome == "ends":
            figures["loop_error_rest_ps"] = 17.24
            figures["rest_code_span"] = 6
            figures["jtol_2mhz_uipp"] = 2.58
            figures["jtol_100mhz_uipp"] = 0.36
    return bench


class Corner:
    def __init__(self, name, folder):
        self.name = name
        self.folder = folder


def run(monkeypatch, tmp_path, corner, outcome):
    monkeypatch.setattr(model_bench, "bench_model", fake_bench(outcome))
    monkeypatch.setattr(model_bench.tables, "corner_from_table",
                        lambda name, folder: (folder.mkdir(parents=True, exist_ok=True), Corner(name, folder))[1])
    return model_bench.main([str(tmp_path / f"model_{corner}"), "--corner", corner])


def test_a_hand_run_records_how_it_ended(tmp_path, monkeypatch, capsys):
    assert run(monkeypatch, tmp_path, "tt", "ends") == 0
    record = json.loads((tmp_path / "model_tt" / "run.json").read_text())
    assert record["corner"] == "tt" and record["exit_code"] == 0 and record["error"] == ""
    assert record["command"] == f"python3 bench/benches/model.py {tmp_path / 'model_tt'} --corner tt"
    assert record["figures"]["jtol_2mhz_uipp"] == 2.58 and record["cpu_s"] >= 0
    assert run(monkeypatch, tmp_path, "ff_cold", "fails") == 1
    record = json.loads((tmp_path / "model_ff_cold" / "run.json").read_text())
    assert record["exit_code"] == 1 and "Timestep too small" in record["error"]
    assert record["figures"] == {"mismatch_seed": 1, "trip_step_min_mv": -1.62}
    assert "model.py: ngspice deck references failed" in capsys.readouterr().err


def test_the_summary_lists_every_corner_and_its_failures(tmp_path, monkeypatch):
    run(monkeypatch, tmp_path, "tt", "ends")
    run(monkeypatch, tmp_path, "ff_cold", "fails")
    run(monkeypatch, tmp_path, "ss_hot", "untrained")
    (tmp_path / "model_ss_hot" / "rest.log").write_text("TRAINED reached=0\nFAIL 1118716: training ended in state 15\n")
    (tmp_path / "model_ff_hot").mkdir()
    folders = [str(tmp_path / f"model_{corner}") for corner in ["tt", "ss_hot", "ff_hot", "ff_cold"]]
    summary = tmp_path / "model_corners.md"
    assert model_bench.main(["--summary", str(summary), *folders]) == 1
    lines = summary.read_text().splitlines()
    assert lines[0] == "# Model bench at every corner"
    tables = [index for index, line in enumerate(lines) if line.startswith("| corner |")]
    assert len(tables) == 2
    rows = [line for line in lines[tables[0] + 2:] if line.startswith("| ")][:4]
    assert [row.split(" | ")[0] for row in rows] == ["| tt", "| ss_hot", "| model_ff_hot", "| ff_cold"]
    assert all(row.count("|") == len(model_bench.SUMMARY_COLUMNS) + 1 for row in rows)
    assert "| tt | yes | 1 | 2.580 | 0.360 | 17.2 | -1.62 at 31 | 5.31 | -29.9 |" in rows[0]
    assert rows[3].startswith("| ff_cold | no |  |  |  |  | -1.62 at 31 | 5.31 | -29.9 |")
    codes = [line for line in lines[tables[1] + 2:] if line.startswith("| ")]
    assert codes == ["| tt | 33 | 43 | 7 | 60 61 62 63 64 65 | 4.51 | -0.67 | 6 |",
                     "| ss_hot | 33 | 63 | 7 | 60 61 62 63 64 65 | 4.51 | -0.67 |  |"]
    text = summary.read_text()
    assert f"    python3 bench/benches/model.py {tmp_path / 'model_ss_hot'} --corner ss_hot" in text
    assert "- ff_cold: ngspice deck references failed: Timestep too small" in text
    assert ("- ss_hot: the loop at rest failed 2 checks (FAIL 1118716: training ended in state 15), so the jitter "
            "tolerance was not measured") in text
    assert "- model_ff_hot: the bench left no run.json" in text


def test_a_summary_of_corners_that_all_ended_passes(tmp_path, monkeypatch):
    run(monkeypatch, tmp_path, "tt", "ends")
    summary = tmp_path / "model_corners.md"
    assert model_bench.main(["--summary", str(summary), str(tmp_path / "model_tt")]) == 0
    assert summary.read_text().splitlines()[-1] == "None."
