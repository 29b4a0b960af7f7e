"""Known answers for the slicer-and-demux bench's measurements and its record."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
from lib.common import BenchError  # noqa: E402

spec = importlib.util.spec_from_file_location("demux_bench", ROOT / "bench" / "characterise" / "demux_bench.py")
demux = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux)

PS = 1e-12
PERIOD = demux.PERIOD


def steps_wave(changes, stop, edge=10 * PS, high=0.7):
    """A logic waveform starting low that toggles at each change time, 10 ps ramps centred on it."""
    times, values, level = [0.0], [0.0], 0.0
    for when in changes:
        times += [when - edge / 2, when + edge / 2]
        values += [level, high - level]
        level = high - level
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


# crossings

def test_crossings_find_both_directions_at_the_ramp_middles():
    times, values = steps_wave([100 * PS, 300 * PS], 500 * PS)
    found, up = demux.crossings(times, values, 0.35)
    assert found == pytest.approx([100 * PS, 300 * PS], abs=1e-15)
    assert list(up) == [True, False]
    assert demux.rising(times, values, 0.35) == pytest.approx([100 * PS], abs=1e-15)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-12, 2e-12], [0.0, 0.7]),
    ([0.0, 2e-12, 1e-12], [0.0, 0.7, 0.0]),
    ([0.0, 1e-12, 2e-12], [0.0, np.nan, 0.7]),
    ([0.0], [0.0]),
])
def test_crossings_refuse_a_garbled_waveform(times, values):
    with pytest.raises(BenchError):
        demux.crossings(times, values, 0.35)


# slack

def test_slack_from_the_last_transition_before_and_the_next_after_each_edge():
    setup, hold = demux.flop_slack([100 * PS, 290 * PS, 600 * PS], [250 * PS, 500 * PS])
    # edge 250: setup 150, hold 40; edge 500: setup 210, hold 100; 25 ps taken off
    assert setup == pytest.approx(125 * PS)
    assert hold == pytest.approx(15 * PS)


def test_slack_sees_a_swapped_edge():
    early = demux.flop_slack([100 * PS, 400 * PS], [150 * PS])
    late = demux.flop_slack([100 * PS, 400 * PS], [350 * PS])
    assert early == pytest.approx((25 * PS, 225 * PS))
    assert late == pytest.approx((225 * PS, 25 * PS))


def test_slack_keeps_its_sign_when_the_margin_is_missed():
    setup, hold = demux.flop_slack([240 * PS, 265 * PS], [250 * PS])
    assert setup == pytest.approx(-15 * PS)
    assert hold == pytest.approx(-10 * PS)


@pytest.mark.parametrize("data, edges", [
    ([], [250 * PS]),
    ([100 * PS], []),
    ([100 * PS], [50 * PS]),
    ([300 * PS], [250 * PS]),
    ([np.nan], [250 * PS]),
])
def test_slack_fails_where_it_is_undefined(data, edges):
    with pytest.raises(BenchError):
        demux.flop_slack(data, edges)


def test_worst_slack_names_its_flop_in_either_order():
    first = {"rank1": (10 * PS, 50 * PS), "out2": (40 * PS, 5 * PS)}
    second = dict(reversed(list(first.items())))
    for slacks in (first, second):
        (setup, setup_flop), (hold, hold_flop) = demux.worst_slack(slacks)
        assert (setup, setup_flop) == (10 * PS, "rank1")
        assert (hold, hold_flop) == (5 * PS, "out2")
    with pytest.raises(BenchError):
        demux.worst_slack({})


# decisions and the output comparison

def test_decisions_are_read_as_the_slicer_samples_again():
    edges = np.array([100, 350, 600, 850]) * PS
    # q settles 40 ps after each edge: 1, 0, 0
    times, q = steps_wave([140 * PS, 390 * PS], 1000 * PS)
    held, resolved = demux.decisions(times, q, edges, 0.35)
    assert list(held) == [True, False, False]
    assert resolved.all()
    # a q still in the middle of its swing at the next edge is unresolved
    times, q = steps_wave([345 * PS], 1000 * PS, edge=20 * PS)
    _, resolved = demux.decisions(times, q, edges[:3], 0.35)
    assert list(resolved) == [False, True]
    with pytest.raises(BenchError):
        demux.decisions(times, q, edges[:1], 0.35)


def lane_streams(cycles, seed=3):
    """Every slicer's edges at its own phase and a random decision at each."""
    generator = np.random.default_rng(seed)
    phases = [0, 0, 0.5, 0.5, 0.25, 0.75]
    edges = [(np.arange(cycles) + phase) * PERIOD + 100 * PS for phase in phases]
    decided = [generator.integers(0, 2, cycles).astype(bool) for _ in phases]
    return edges, decided


def words_at(latency, edges, decided, count):
    """q words read at the rising ck2 40 ps after every other ckd edge, carrying the cycle `latency` before."""
    times, words = [], []
    for cycle in range(2 * latency, 2 * latency + 2 * count, 2):
        times.append(edges[0][cycle] + 40 * PS)
        first = cycle - 2 * latency
        words.append([decided[slicer][first + slot] for slicer, slot in demux.BITS])
    return np.array(times), np.array(words)


def test_outputs_match_at_their_own_latency_only():
    edges, decided = lane_streams(40)
    times, words = words_at(2, edges, decided, 12)
    assert demux.compare_outputs(times, words, edges[0], edges, decided, 2) == (144, 0)
    compared, disagree = demux.compare_outputs(times, words, edges[0], edges, decided, 1)
    assert compared == 144 and disagree > 20
    assert demux.find_latency(times, words, edges[0], edges, decided) == (2, 144, 0)


def test_output_comparison_counts_a_wrong_bit_and_swapped_bits():
    edges, decided = lane_streams(40)
    times, words = words_at(1, edges, decided, 12)
    wrong = words.copy()
    wrong[3, 9] = not wrong[3, 9]
    assert demux.compare_outputs(times, wrong, edges[0], edges, decided, 1) == (144, 1)
    swapped = words[:, [1, 0] + list(range(2, 12))]
    expected = int(np.sum(words[:, 0] != words[:, 1])) * 2
    assert expected > 0
    assert demux.compare_outputs(times, swapped, edges[0], edges, decided, 1) == (144, expected)


def test_output_comparison_leaves_out_words_before_their_first_symbol():
    edges, decided = lane_streams(20)
    times, words = words_at(0, edges, decided, 6)
    compared, _ = demux.compare_outputs(times, words, edges[0], edges, decided, 2)
    assert compared == 12 * 4


@pytest.mark.parametrize("latency", [-1, 1.5, True])
def test_output_comparison_refuses_a_bad_latency(latency):
    edges, decided = lane_streams(20)
    times, words = words_at(1, edges, decided, 4)
    with pytest.raises(BenchError):
        demux.compare_outputs(times, words, edges[0], edges, decided, latency)


def test_output_comparison_refuses_garbled_words():
    edges, decided = lane_streams(20)
    times, words = words_at(1, edges, decided, 4)
    with pytest.raises(BenchError):
        demux.compare_outputs(times, words[:, :11], edges[0], edges, decided, 1)
    with pytest.raises(BenchError):
        demux.compare_outputs(times[:3], words, edges[0], edges, decided, 1)
    with pytest.raises(BenchError):
        demux.find_latency(times[:0], words[:0], edges[0], edges, decided)


def test_latency_is_found_on_either_side_of_the_scan():
    edges, decided = lane_streams(60)
    for latency in (0, 1, 3, 4):
        times, words = words_at(latency, edges, decided, 10)
        assert demux.find_latency(times, words, edges[0], edges, decided) == (latency, 120, 0)


def test_valid_window_before_and_after_the_rising_ck2():
    edges = np.array([500, 1000]) * PS
    # bit 0 changes 60 ps before the second edge, bit 1 210 ps after it
    transitions = [np.array([300, 940]) * PS, np.array([430, 1210]) * PS, np.array([])]
    for order in (transitions, transitions[::-1]):
        before, after = demux.valid_window(order, edges)
        assert before == pytest.approx(60 * PS)
        assert after == pytest.approx(210 * PS)
    with pytest.raises(BenchError):
        demux.valid_window([np.array([])] * 12, edges)
    with pytest.raises(BenchError):
        demux.valid_window(transitions, [])


# stimulus

def test_tiny_edge_inputs_follow_a_forcing_cycle_and_sit_on_its_trip():
    after_zero = np.array([38e-3, -42e-3, 41e-3, -39e-3, 3e-3, -5e-3])
    after_one = after_zero - np.array([0, 0, 0, 0, 4e-3, 6e-3])
    values, tiny = demux.stimulus(after_zero, after_one, 200)
    for slicer in demux.EDGE_SLICERS:
        assert len(tiny[slicer]) > 30
        signs = {positive for _, positive in tiny[slicer]}
        assert signs == {True, False}
        for cycle, positive in tiny[slicer]:
            before = values[slicer][cycle - 1]
            forced_one = before == pytest.approx(after_one[slicer] + demux.FORCE)
            assert forced_one or before == pytest.approx(after_zero[slicer] - demux.FORCE)
            trip = after_one[slicer] if forced_one else after_zero[slicer]
            assert values[slicer][cycle] == pytest.approx(trip + (demux.TINY if positive else -demux.TINY))
    for upper, lower in ((0, 1), (2, 3)):
        up = np.array(values[upper]) - (after_zero[upper] + after_one[upper]) / 2
        low = np.array(values[lower]) - (after_zero[lower] + after_one[lower]) / 2
        assert np.min(np.abs(up)) >= 25e-3 - 1e-9 and np.min(np.abs(low)) >= 25e-3 - 1e-9


def test_flops_are_read_from_the_demux_netlist():
    flops = demux.demux_flops()
    assert len(flops) == 34
    assert ("divider", "ck2_loop", "ckd") in flops and ("retime", "ck2n", "ckdb") in flops
    assert ("even_edge_rank1", "d4", "ckeb_late") in flops
    assert ("odd_up_rank1", "d2", "ckd") in flops


def test_flops_refuse_a_netlist_without_input_stacks(tmp_path):
    netlist = tmp_path / "demux.sp"
    netlist.write_text("* nothing\nNa_p1 a_x d a_r vdd pmos_lvt l=21n nfin=2\n")
    with pytest.raises(BenchError):
        demux.demux_flops(netlist)


# record

FIGURES = {
    "setup_slack_ps": "31.5", "setup_slack_flop": "odd_edge_rank1", "hold_slack_ps": "40.25",
    "hold_slack_flop": "even_edge_out2", "q_valid_before_ck2_ps": "180.4", "q_valid_after_ck2_ps": "300.2",
    "bits_disagreeing": "0", "bits_compared": "240", "latency_ck2_cycles": "2", "input_transitions_fewest": "7",
    "input_transitions_fewest_flop": "odd_edge_out1", "trip_even_edge_after_0_mv": "3.5",
    "trip_even_edge_after_1_mv": "-1.25", "trip_odd_edge_after_0_mv": "-8", "trip_odd_edge_after_1_mv": "-12.5",
    "edge_tiny_ones": "20", "edge_tiny_decisions": "41", "slicer_clock_to_q_data_max_ps": "30",
    "slicer_clock_to_q_edge_max_ps": "90", "demux_power_uw": "71.3", "cpu_seconds": "412",
}


def run_folder(root, name, corner, wire, figures=None, failure=None):
    folder = root / name
    folder.mkdir()
    (folder / "point.txt").write_text(f"corner = {corner}\nwire = {wire}\n")
    if figures is not None:
        (folder / "figures.txt").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    if failure is not None:
        (folder / "failure.txt").write_text(failure + "\n")
    return folder


def test_record_shows_a_failed_point_as_failed(tmp_path):
    good = run_folder(tmp_path, "a", "ss_hot", 2, FIGURES)
    failed = run_folder(tmp_path, "b", "tt", 1, failure="ngspice deck demux_run failed: Timestep too small")
    empty = tmp_path / "c"
    empty.mkdir()
    record = tmp_path / "record.md"
    demux.write_record(record, [good, failed, empty], "python3 bench/characterise/demux_bench.py --record x")
    text = record.read_text()
    assert "--record x" in text and str(good) in text and str(empty) in text
    header = next(line for line in text.splitlines() if line.startswith("| figure"))
    assert header.split("|")[2:5] == [" tt wire 1 ", " ss_hot wire 2 ", " c wire ? "]
    rows = [line for line in text.splitlines() if line.startswith("| ") and "---" not in line][1:]
    assert len(rows) == 1 + len(demux.RECORD_ROWS)
    for row in rows:
        cells = [cell.strip() for cell in row.split("|")[2:-1]]
        assert len(cells) == 3 and all(cells)
        assert cells[0].startswith("failed") and cells[2].startswith("failed")
        assert not cells[1].startswith("failed")
    assert "Timestep too small" in rows[0]
    assert "| worst setup slack (ps) | failed | 31.5 (odd_edge_rank1) | failed |" in text
    assert "| edge decisions at 0.1 mV that gave a 1 | failed | 20 of 41 | failed |" in text


def test_record_refuses_a_garbled_run(tmp_path):
    garbled = run_folder(tmp_path, "a", "tt", 1, FIGURES)
    (garbled / "figures.txt").write_text("setup_slack_ps: 31.5\n")
    with pytest.raises(BenchError):
        demux.write_record(tmp_path / "record.md", [garbled], "command")
    short = run_folder(tmp_path, "b", "tt", 2, {key: value for key, value in FIGURES.items() if key != "cpu_seconds"})
    with pytest.raises(BenchError):
        demux.write_record(tmp_path / "record.md", [short], "command")
    worded = run_folder(tmp_path, "c", "tt", 2, {**FIGURES, "demux_power_uw": "lots"})
    with pytest.raises(BenchError):
        demux.write_record(tmp_path / "record.md", [worded], "command")
    unknown = run_folder(tmp_path, "d", "nokit_corner", 1, FIGURES)
    with pytest.raises(BenchError):
        demux.write_record(tmp_path / "record.md", [unknown], "command")
    with pytest.raises(BenchError):
        demux.write_record(tmp_path / "record.md", [], "command")


def test_a_run_without_its_settings_is_refused(tmp_path):
    for arguments in (["one", "two", "--corner", "tt", "--wire", "1"], ["one", "--corner", "tt"],
                      ["one", "--wire", "2"], ["one", "--corner", "nokit", "--wire", "1"]):
        with pytest.raises(SystemExit):
            demux.main([str(tmp_path / name) if name in ("one", "two") else name for name in arguments])
    assert not (tmp_path / "one").exists()
