"""Known answers for the interpolator bench's steps, clock errors and edge count."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import pi as pi_bench  # noqa: E402
from lib.common import BenchError  # noqa: E402

PERIOD = 250e-12


def sweep(steps, start=(40e-12, 165e-12, 102.5e-12, 227.5e-12), offsets=(0.0, 0.0, 0.0, 0.0)):
    """Rows in sweep order (codes 0 to 63, then 0) from the step each code makes, wrapped into one period."""
    phases = np.concatenate([[0.0], np.cumsum(steps)])
    rows = []
    for index, code in enumerate(list(range(64)) + [0]):
        rows.append([code, *[(first + offset + phases[index]) % PERIOD for first, offset in zip(start, offsets)]])
    return rows


def test_steps_across_the_wrap_and_a_backward_step_in_either_place():
    steps = np.full(64, PERIOD / 64)
    steps[10], steps[11] = 6.5e-12, PERIOD / 64 * 2 - 6.5e-12
    found = pi_bench.steps_of(sweep(steps))
    assert found[:, 0] == pytest.approx(steps, abs=1e-16)
    assert found.max() == pytest.approx(6.5e-12)
    for backward in (5, 60):
        bad = steps.copy()
        bad[backward], bad[backward + 1] = -1e-12, bad[backward + 1] + bad[backward] + 1e-12
        assert pi_bench.steps_of(sweep(bad))[backward, 0] == pytest.approx(-1e-12)


def test_a_sweep_out_of_order_or_garbled_is_refused():
    rows = sweep(np.full(64, PERIOD / 64))
    with pytest.raises(BenchError, match="not 0 to 63"):
        pi_bench.steps_of(rows[:-1])
    rows[3][2] = float("nan")
    with pytest.raises(BenchError, match="garbled"):
        pi_bench.steps_of(rows)


@pytest.mark.parametrize("duty, edge", [(-8.1e-12, 1.5e-12), (3.2e-12, -2.4e-12)])
def test_clock_errors_keep_their_sign(duty, edge):
    rows = sweep(np.full(64, PERIOD / 64), offsets=(0.0, duty, edge, duty))
    found_duty, found_edge = pi_bench.clock_errors(rows)
    assert found_duty == pytest.approx(duty, abs=1e-15)
    assert found_edge == pytest.approx(edge, abs=1e-15)


def clocks(tmp_path, drop=None, extra=None, stop=20e-9):
    times = np.arange(0, stop + 0.5e-12, 0.5e-12)
    columns = []
    for phase in (0.0, 125e-12, 62.5e-12, 187.5e-12, 40e-12):
        wave = np.where(((times - phase) % PERIOD) < PERIOD / 2, 0.7, 0.0)
        columns.append(wave)
    if drop is not None:
        columns[1][(times > drop) & (times < drop + PERIOD)] = 0.0
    if extra is not None:
        columns[2][(times > extra) & (times < extra + 10e-12)] = 0.7
        columns[2][(times >= extra + 10e-12) & (times < extra + 30e-12)] = 0.0
    table = np.column_stack([times, columns[4], *columns[:4]])
    (tmp_path / "pi_sweep.txt").write_text("time v(wck0) a b c d\n" + "\n".join(" ".join(f"{value:.6g}" for value in row)
                                                                            for row in table) + "\n")
    return stop


def test_every_edge_is_counted_and_a_missing_or_extra_one_is_a_fault(tmp_path):
    stop = clocks(tmp_path)
    counts, faults = pi_bench.count_edges(tmp_path, 1e-9, stop)
    assert all(75 <= count <= 76 for count in counts.values()) and sum(faults.values()) == 0
    stop = clocks(tmp_path, drop=10.1e-9, extra=5.2e-9)
    counts, faults = pi_bench.count_edges(tmp_path, 1e-9, stop)
    assert faults["ckdb"] == 1 and faults["cke"] == 2 and faults["ckd"] == 0 and faults["ckeb"] == 0


def test_a_missing_or_short_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        pi_bench.count_edges(tmp_path, 0, 1e-9)
    stop = clocks(tmp_path, stop=5e-9)
    with pytest.raises(BenchError, match="before the analysis"):
        pi_bench.count_edges(tmp_path, 0, 2 * stop)
