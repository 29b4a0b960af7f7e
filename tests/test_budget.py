"""Known answers for the budget's equations and its refusal of a broken figures file."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402


def test_the_sums():
    _, half_eye = budget.rows_vertical({})
    assert half_eye == pytest.approx(25.0)
    _, total, energy = budget.rows_energy()
    assert total == pytest.approx(7.9) and energy == pytest.approx(0.658, abs=0.001)
    _, width = budget.rows_horizontal({}, {})
    assert width == pytest.approx(54.0)


def test_loop_slew_against_the_jitter_it_must_follow():
    rows = {name: (value, measured) for name, value, measured, _ in budget.rows_loop({}, {"pi_step_min_ps": 2.0})}
    slew, slowest = rows["slew, one code a word (ps/ns)"]
    need = rows["1 UIpp at 2 MHz needs (ps/ns)"][0]
    assert slew == pytest.approx(1.953, abs=0.001) and slowest == pytest.approx(1.0)
    assert slew / need == pytest.approx(2.49, abs=0.01)


def test_duty_term_takes_the_duty_cycle_error_when_it_is_the_worse():
    for spacing in (-29.9, 29.9):
        terms, _ = budget.rows_horizontal({}, {"data_to_edge_min_ps": 61.0, "data_to_edge_max_ps": 66.2,
                                               "pi_spacing_error_ps": spacing})
        assert dict((name, measured) for name, _, measured, _ in terms)["duty cycle and data to edge"] == 29.9
    terms, _ = budget.rows_horizontal({}, {"data_to_edge_min_ps": 61.0, "data_to_edge_max_ps": 66.2,
                                           "pi_spacing_error_ps": 2.5})
    assert dict((name, measured) for name, _, measured, _ in terms)["duty cycle and data to edge"] == \
        pytest.approx(3.7)


def test_duty_term_takes_the_worse_side_in_either_order():
    for low, high in [(60.0, 64.3), (61.0, 58.2)]:
        terms, _ = budget.rows_horizontal({}, {"data_to_edge_min_ps": min(low, high), "data_to_edge_max_ps": max(low, high)})
        duty = dict((name, measured) for name, _, measured, _ in terms)["duty cycle and data to edge"]
        assert duty == pytest.approx(max(abs(low - 62.5), abs(high - 62.5)))


def test_figures_are_printed_beside_their_terms(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({"corner": "tt", "model": {"residual_max_mv": 1.25, "jtol_2mhz_uipp": 2.4}}))
    run = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(path)], capture_output=True, text=True)
    assert run.returncode == 0
    assert "model bench at tt" in run.stdout
    assert any("residual offset" in line and "1.25" in line for line in run.stdout.splitlines())


@pytest.mark.parametrize("text", ["{not json", json.dumps({"corner": "tt"}), json.dumps([1, 2])])
def test_a_broken_or_missing_figures_file_fails(tmp_path, text):
    path = tmp_path / "figures.json"
    path.write_text(text)
    for target in (path, tmp_path / "missing.json"):
        run = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py"), str(target)], capture_output=True, text=True)
        assert run.returncode == 1 and "budget.py" in run.stderr
