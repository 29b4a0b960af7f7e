"""Known answers for the demux bench on the interpolator's own clocks: ck2's periods, the data timing, the clock
spacing and the slack read from one sweep."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import demux  # noqa: E402
from lib.common import BenchError  # noqa: E402

PS = 1e-12
PERIOD = 250 * PS
STEP = 0.5 * PS


def square(times, first, period, high, vdd=0.7, edge=10 * PS):
    """A clock that crosses mid-rail rising at first + k * period and falling `high` later, with linear edges."""
    phase = (times - first + edge / 2) % period
    return np.clip(np.minimum(phase, high + edge - phase) / edge, 0, 1) * vdd


def toggles(times, changes, vdd=0.7, edge=10 * PS):
    """A logic level that starts low and toggles at each change, with linear edges centred on it."""
    points, values, level = [times[0]], [0.0], 0.0
    for when in changes:
        points += [when - edge / 2, when + edge / 2]
        values += [level, vdd - level]
        level = vdd - level
    return np.interp(times, points + [times[-1]], values + [level])


# ck2 periods

def test_every_period_off_500_ps_by_more_than_the_tolerance_is_a_fault():
    edges = np.array([0, 500, 1000, 1750, 2250, 2769.5, 3250, 3755]) * PS
    periods, faults = demux.divider_faults(edges)
    assert periods * 1e12 == pytest.approx([500, 500, 750, 500, 519.5, 480.5, 505])
    assert faults == 3
    _, faults = demux.divider_faults(np.arange(10) * 2 * PERIOD + 3 * PS)
    assert faults == 0
    # a divider that follows ckd at 4 GHz is caught as well as one that skips
    _, faults = demux.divider_faults(np.arange(5) * PERIOD)
    assert faults == 4


@pytest.mark.parametrize("edges", [[], [1e-9], [0.0, np.nan, 1e-9]])
def test_too_few_or_garbled_ck2_edges_fail(edges):
    with pytest.raises(BenchError):
        demux.divider_faults(edges)


# data timing

def test_data_changes_half_a_period_after_each_expected_edge_at_the_code_held():
    codes, starts = [0, 1, 2], [0.0, 1000 * PS, 1500 * PS]
    changes = demux.data_changes(225 * PS, codes, starts, 2000 * PS)
    # edges at 225 + k 250 ps at code 0, so changes at 100 + k 250; at codes 1 and 2 3.906 and 7.8 ps later
    step = PERIOD / 64
    wanted = [100, 350, 600, 850] + [1100 + step / PS, 1350 + step / PS] + [1600 + 2 * step / PS, 1850 + 2 * step / PS]
    assert changes * 1e12 == pytest.approx(wanted)
    later = demux.data_changes(225 * PS + PERIOD / 4, codes, starts, 2000 * PS)
    assert later[0] - changes[0] == pytest.approx(PERIOD / 4)


def test_the_phase_at_code_0_is_taken_after_the_start_and_across_the_period_end():
    edges = np.array([100, 351, 602, 1249.6, 1499.4, 1750.2]) * PS
    assert demux.settled_phase(edges, settle=900 * PS) == pytest.approx(249.733 * PS, abs=0.01 * PS)
    assert demux.settled_phase(edges[::-1], settle=900 * PS) == pytest.approx(249.733 * PS, abs=0.01 * PS)
    with pytest.raises(BenchError, match="spreads"):
        demux.settled_phase(np.array([1000, 1252, 1500]) * PS, settle=900 * PS)
    with pytest.raises(BenchError, match="fewer than two"):
        demux.settled_phase(np.array([100, 1000]) * PS, settle=900 * PS)


def test_data_pwl_holds_each_value_between_its_ramps():
    line = demux.data_pwl("in0p", "slicer_in0p", [100 * PS, 300 * PS], [0.4, 0.6, 0.5], edge=20 * PS)
    assert line == "Vin0p slicer_in0p vss PWL(0.000p 0.4 90.000p 0.4 110.000p 0.6 290.000p 0.6 310.000p 0.5)"
    with pytest.raises(BenchError, match="values"):
        demux.data_pwl("in0p", "slicer_in0p", [100 * PS], [0.4])


def test_each_slicer_gets_its_own_inputs_on_either_side_of_its_own_threshold():
    levels = {"outp": 0.52, "outn": 0.48, "vthp": 0.56, "vthn": 0.44}
    changes = [np.array([100 * PS, 350 * PS])] * 6
    lines = demux.slicer_inputs(levels, changes)
    assert len(lines) == 12
    values = {}
    for line in lines:
        name = line.split()[0]
        values[name] = [float(word) for word in line.split("PWL(")[1].rstrip(")").split()[1::2]]
    for slicer, sign in enumerate((1, -1, 1, -1, 0, 0)):
        difference = np.subtract(values[f"Vin{slicer}p"], values[f"Vin{slicer}n"])
        common = np.add(values[f"Vin{slicer}p"], values[f"Vin{slicer}n"]) / 2
        assert common == pytest.approx(0.5)
        assert set(np.round(difference - sign * 0.12, 6)) <= {0.2, -0.2}


def test_the_slicer_lines_are_moved_onto_their_own_inputs():
    subcircuit = "\n".join([".subckt lane_clock a", *(f"Xslicer{n} outp outn vthp vthn clk{n} d{n} slicer"
                                                       for n in range(6)), "Croute_outp outp vss 1f", ".ends lane_clock"])
    moved = demux.with_own_inputs(subcircuit, ["Vin0p slicer_in0p vss 0.5"]).splitlines()
    assert moved[1] == "Xslicer0 slicer_in0p slicer_in0n vthp vthn clk0 d0 slicer"
    assert moved[-2:] == ["Vin0p slicer_in0p vss 0.5", ".ends lane_clock"]
    with pytest.raises(BenchError, match="Xslicer5"):
        demux.with_own_inputs(subcircuit.replace("Xslicer5 outp", "Xslicer5 inp"), [])


def test_clearance_is_the_closest_edge_to_any_change_either_side():
    changes = np.array([100, 350, 600]) * PS
    assert demux.clearance(np.array([230, 480]) * PS, changes) == pytest.approx(120 * PS)
    assert demux.clearance(np.array([480, 330]) * PS, changes) == pytest.approx(20 * PS)
    assert demux.clearance(np.array([360, 230]) * PS, changes) == pytest.approx(10 * PS)
    with pytest.raises(BenchError):
        demux.clearance([], changes)


def test_clock_spacing_takes_the_ckd_edge_before_each_ckdb_edge():
    ckd = np.array([0, 250, 500]) * PS
    ckdb = np.array([-30, 95, 360, 610]) * PS
    assert demux.clock_spacing(ckd, ckdb) * 1e12 == pytest.approx([95, 110, 110])
    with pytest.raises(BenchError):
        demux.clock_spacing(ckd, np.array([-10]) * PS)


# the sweep's figures

def sweep_waves(drop=None, retime_at=60 * PS, spacing=125 * PS, stop=6000 * PS):
    """A divider on ckd with one flop that samples ck2 on ckdb, and the six slicer clocks."""
    times = np.arange(0, stop, STEP)
    ckd_edges = np.arange(0, stop, PERIOD) + 20 * PS
    ck2_changes = list(ckd_edges + retime_at)
    if drop is not None:
        ck2_changes = [when for when in ck2_changes if abs(when - drop) > 1 * PS]
    waves = {"time": times, "ckd_m": square(times, 20 * PS, PERIOD, 125 * PS),
             "ckdb_m": square(times, 20 * PS + spacing, PERIOD, 125 * PS), "ck2": toggles(times, ck2_changes)}
    quarters = {"ckd_s0": 0, "ckd_s1": 0, "cke_s": 1, "ckdb_s0": 2, "ckdb_s1": 2, "ckeb_s": 3}
    for _, pin, _ in demux.SLICERS:
        waves[pin] = square(times, 20 * PS + quarters[pin] * PERIOD / 4, PERIOD, 125 * PS)
    changes = [np.arange(20 * PS + quarters[pin] * PERIOD / 4 + PERIOD / 2, stop, PERIOD)
               for _, pin, _ in demux.SLICERS]
    return waves, [("retime", "ck2", "ckdb")], changes, stop


def test_the_sweep_finds_the_lost_cycle_the_spacing_and_the_retimer_slack():
    waves, flops, changes, stop = sweep_waves(spacing=95 * PS)
    figures, slacks, worst = demux.measure(waves, flops, changes, stop, 0.7, settle=1000 * PS)
    assert figures["ck2_lost_cycles"] == 0
    assert figures["ckd_to_ckdb_min_ps"] == pytest.approx(95, abs=0.5)
    # ck2 changes 60 ps after ckd, ckdb samples 95 ps after ckd: 35 ps of setup, 25 of them the budget
    assert figures["setup_slack_ps"] == pytest.approx(10, abs=0.5)
    assert figures["hold_slack_ps"] == pytest.approx(250 - 95 + 60 - 25, abs=0.5)
    assert worst == ("retime", "retime")
    waves, flops, changes, stop = sweep_waves(drop=20 * PS + 12 * PERIOD + 60 * PS)
    figures, _, _ = demux.measure(waves, flops, changes, stop, 0.7, settle=1000 * PS)
    assert figures["ck2_lost_cycles"] == 1
    assert figures["ck2_period_max_ps"] == pytest.approx(750, abs=0.5)


def test_the_sweep_fails_where_data_moved_at_a_sampling_edge():
    waves, flops, changes, stop = sweep_waves()
    changes[3] = changes[3] - PERIOD / 2 + 20 * PS
    with pytest.raises(BenchError, match="sampled 20.0 ps"):
        demux.measure(waves, flops, changes, stop, 0.7, settle=1000 * PS)


def test_the_sweep_fails_where_ck2_never_toggles():
    waves, flops, changes, stop = sweep_waves()
    waves["ck2"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="fewer than two rising edges"):
        demux.measure(waves, flops, changes, stop, 0.7, settle=1000 * PS)


# nets

def test_the_demux_ports_are_read_as_the_lane_wires_them():
    top, pins = demux.lane_nets()
    assert pins["ckdb"] == "ckdb_m" and pins["d4"] == "d4" and pins["ck2"] == "ck2"
    assert demux.demux_net("ckeb") == "ckeb_m" and demux.demux_net("retime_x") == "xdemux.retime_x"
    assert demux.probe("ck2") == "ck2" and demux.probe("q7") == "q7" and demux.probe("ckd_m") == "xlane.ckd_m"
    assert "ckd_m" not in top


def test_a_lane_without_one_demux_on_its_ports_fails(tmp_path):
    lane, block = tmp_path / "lane.sp", tmp_path / "demux.sp"
    block.write_text(".subckt demux d0 ckd ck2 vdd vss\n.ends demux\n")
    lane.write_text(".subckt lane pad ck2 vdd vss\nXdemux d0 ckd_m ck2 vdd vss demux\n.ends lane\n")
    top, pins = demux.lane_nets(lane, block)
    assert pins == {"d0": "d0", "ckd": "ckd_m", "ck2": "ck2", "vdd": "vdd", "vss": "vss"} and "ck2" in top
    for text in (".subckt lane pad ck2 vdd vss\nXdemux d0 ckd_m ck2 vdd demux\n.ends lane\n",
                 ".subckt lane pad ck2 vdd vss\n.ends lane\n",
                 ".subckt lane pad ck2 vdd vss\nXdemux d0 ckd_m ck2 vdd vss demux\nXdemux2 d0 ckd_m ck2 vdd vss demux\n"
                 ".ends lane\n"):
        lane.write_text(text)
        demux.lane_nets.cache_clear()
        with pytest.raises(BenchError):
            demux.lane_nets(lane, block)
    demux.lane_nets.cache_clear()
