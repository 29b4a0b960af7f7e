"""Known answers for the lane deck's starting point and its vref figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import lane  # noqa: E402
from lib.common import BenchError  # noqa: E402
from lib.lane_constants import T_SYMBOL0, UI  # noqa: E402
from lib.simulation import Corner  # noqa: E402

# front end and lane points

FRONT = {"avdd": 0.7, "pad": 0.455, "iref": 0.452, "vref": 0.5391, "vthp": 0.6012, "vthn": 0.4735, "vbn": 0.3004,
         "outp": 0.5102, "outn": 0.4987, "vref_code0": 0.7, "d0": 0.0, "xref.tap_p": 0.5612, "xref.replica_inp": 0.5611,
         "xbias.drain": 0.1603, "xctle.pad_gate": 0.455, "xctle.source_pad": 0.1702, "xslicer0.xp": 0.6}
LANE = {"avdd": 0.7, "pad": 0.455, "iref": 0.449, "xlane.vref": 0.5385, "xlane.vthp": 0.6, "xlane.vthn": 0.4731,
        "xlane.vbn": 0.3, "xlane.outp": 0.51, "xlane.outn": 0.4991, "vref_code0": 0.7, "xlane.d0": 0.21,
        "xlane.xref.tap_p": 0.5605, "xlane.xref.replica_inp": 0.5604, "xlane.xbias.drain": 0.16,
        "xlane.xctle.pad_gate": 0.455, "xlane.xctle.source_pad": 0.17, "xlane.xslicer0.xp": 0.35, "xlane.xpi.mix": 0.3}
TAKEN = {"iref": 0.452, "xlane.vref": 0.5391, "xlane.vthp": 0.6012, "xlane.vthn": 0.4735, "xlane.vbn": 0.3004,
         "xlane.outp": 0.5102, "xlane.outn": 0.4987, "xlane.xref.tap_p": 0.5612, "xlane.xref.replica_inp": 0.5611,
         "xlane.xbias.drain": 0.1603, "xlane.xctle.pad_gate": 0.455, "xlane.xctle.source_pad": 0.1702}


def test_front_end_nodes_land_on_their_lane_names():
    start, settled = lane.settled_start(LANE, FRONT)
    assert sorted(settled) == sorted(TAKEN)
    assert {node: start[node] for node in settled} == TAKEN
    # the rest keeps the nominal lane's values, slicers and lane nets of the same short name included
    for node in ["avdd", "pad", "vref_code0", "xlane.d0", "xlane.xslicer0.xp", "xlane.xpi.mix"]:
        assert start[node] == LANE[node]
    assert set(start) == set(LANE)


def test_lane_names_of_front_end_nodes():
    assert lane.lane_node("vref") == "xlane.vref" and lane.lane_node("iref") == "iref"
    assert lane.lane_node("xref.tap_n") == "xlane.xref.tap_n" and lane.lane_node("xctle.outp") == "xlane.xctle.outp"
    for node in ["pad", "avdd", "xslicer3.xp", "xrefx.tap_n", "xref", "d4", "vref_code5", "n.xref.ncd5p#di"]:
        assert lane.lane_node(node) is None


def test_front_end_node_missing_from_the_lane_fails():
    misspelt = {**FRONT, "xref.tap_pp": 0.56}
    with pytest.raises(BenchError, match="xlane.xref.tap_pp"):
        lane.settled_start(LANE, misspelt)
    with pytest.raises(BenchError, match="xlane.vthn"):
        lane.settled_start({node: value for node, value in LANE.items() if node != "xlane.vthn"}, FRONT)


@pytest.mark.parametrize("dropped, message", [("vref", "lacks vref"), ("iref", "lacks iref"),
                                              ("xbias.drain", "any node of xbias")])
def test_front_end_point_without_a_settled_node_fails(dropped, message):
    with pytest.raises(BenchError, match=message):
        lane.settled_start(LANE, {node: value for node, value in FRONT.items() if node != dropped})


# operating point files

RAW = """Title: * front_end_op
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(avdd)\tvoltage
\t1\tvvdd#branch\tcurrent
\t2\tvref\tvoltage
\t3\tXREF.tap_p\tvoltage
\t4\tv(n.xctle.n1#di)\tvoltage
\t5\tv(xctle.pad_gate)\tvoltage
Values:
 0\t7.000000e-01
\t-1.2e-03
\t5.391e-01
\t5.612e-01
\t7.35e-02
\t4.55e-01
"""


def test_operating_point_reads_the_voltages_of_nodes_that_take_an_ic():
    assert lane.operating_point(RAW) == {"avdd": 0.7, "vref": 0.5391, "xref.tap_p": 0.5612, "xctle.pad_gate": 0.455}
    assert lane.initial_conditions({"xlane.vref": 0.5391, "iref": 0.452}) == [".ic v(xlane.vref)=0.5391",
                                                                              ".ic v(iref)=0.452"]


@pytest.mark.parametrize("text", ["", RAW.replace("No. Variables: 6", "No. Variables: 7"),
                                  RAW.replace("5.612e-01", "0.5.6"), RAW.replace("Values:", "Numbers:"),
                                  RAW.replace("\t-1.2e-03\n", "")])
def test_garbled_operating_point_fails(text):
    with pytest.raises(BenchError):
        lane.operating_point(text)


# the front end's own deck

def corner(tmp_path):
    return Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, tmp_path / "header.spice", tmp_path / "cells.spice",
                  tmp_path)


def test_front_end_deck_runs_on_the_lane_codes(tmp_path):
    registers = {"vref_code": 37, "scale_code": 6, "trim_codes": [0, 127, 64, 65, 100, 3]}
    lines = lane.front_end_deck(corner(tmp_path), registers, 0.4551).splitlines()
    sources = {line.split()[0]: line.split()[1:] for line in lines if line[:1] in "VvIi"}
    names = [line.split()[0].lower() for line in lines if line.strip()]
    assert len(names) == len(set(names))
    assert sources["Vpad"] == ["pad", "0", "0.4551"]
    # vref_code 37 is 100101 and scale 6 is 0110
    assert [sources[f"Vvref_code{bit}"][2] for bit in range(6)] == ["0.7", "0", "0.7", "0", "0", "0.7"]
    assert [sources[f"Vscale{bit}"][2] for bit in range(4)] == ["0", "0.7", "0.7", "0"]
    assert all(sources[f"Vtrim1_{bit}"][2] == "0.7" for bit in range(7))
    assert all(sources[f"Vtrim0_{bit}"][2] == "0" for bit in range(7))
    assert sources["Vtrim3_0"][2] == "0.7" and sources["Vtrim3_6"][2] == "0.7" and sources["Vtrim3_1"][2] == "0"
    assert sources["Vpark"][2] == "0" and sources["Vzero"][2] == "0"
    assert sum(line.startswith("Xslicer") for line in lines) == 6 and "write front_end_op.raw" in lines


# the start as the lane deck prints it

def test_start_probes_print_each_node_at_time_zero():
    assert lane.start_probes(["xlane.vref", "iref"]) == [
        "let start0 = v(xlane.vref)[0]", "echo START xlane.vref $&start0",
        "let start1 = v(iref)[0]", "echo START iref $&start1"]


LOG = "Note: a line\nSTART xlane.vref 0.539100\nSTART iref 0.452\nSTART xlane.xref.tap_p 0.561201\nANALYSIS_END DONE\n"
WANTED = {"xlane.vref": 0.5391, "iref": 0.452, "xlane.xref.tap_p": 0.5612}


def test_start_at_its_initial_conditions_passes():
    assert lane.check_start(LOG, WANTED) == 3


@pytest.mark.parametrize("text, message", [
    (LOG.replace("START iref 0.452\n", ""), "no start for iref"),
    (LOG.replace("0.539100", "0.539200"), "xlane.vref starts at 539.200 mV"),
    (LOG.replace("0.539100", "0.5391 V"), "cannot be read"),
    (LOG.replace("0.539100", "0.5.39"), "cannot be read"),
    (LOG + "START iref 0.452\n", "twice"),
    ("", "no start for"),
])
def test_start_off_its_initial_conditions_fails(text, message):
    with pytest.raises(BenchError, match=message):
        lane.check_start(text, WANTED)


def test_start_with_nothing_to_check_fails():
    with pytest.raises(BenchError, match="no node"):
        lane.check_start(LOG, {})


# vref over the compared symbols

DELAY = 90e-12
TIME = np.linspace(0, 30e-9, 30001)


def test_drift_of_a_ramp_is_its_slope_over_the_words_between():
    for slope in (1e-3 / 1e-9, -1e-3 / 1e-9):
        values = 0.54 + slope * TIME
        mean, drift = lane.reference_drift(TIME, values, 10, 100, DELAY)
        # the last word's centre lies 100 - 16 - 10 symbols after the first word's
        assert drift == pytest.approx(slope * 74 * UI, rel=1e-6)
        centre = T_SYMBOL0 + 55 * UI + DELAY - UI / 2
        assert mean == pytest.approx(0.54 + slope * centre, rel=1e-9)
    assert lane.reference_drift(TIME, 0.54 + 1e6 * TIME, 10, 100, DELAY)[1] == pytest.approx(9.25e-3, rel=1e-6)


def test_step_inside_the_first_word_counts_in_its_mean():
    # 1 mV up a quarter of the way into the first word (symbol 14 of 10 to 25)
    step = T_SYMBOL0 + 14 * UI + DELAY - UI / 2
    grid = np.sort(np.concatenate([TIME, [step - 1e-15, step]]))
    values = np.where(grid < step, 0.5, 0.501)
    mean, drift = lane.reference_drift(grid, values, 10, 60, DELAY)
    assert drift == pytest.approx(0.25e-3, abs=1e-9)
    assert mean == pytest.approx(0.501 - 4 / 50 * 1e-3, abs=1e-9)


def test_flat_waveform_on_an_uneven_grid_has_no_drift():
    grid = np.sort(np.random.default_rng(3).uniform(0, 30e-9, 4000))
    grid = np.concatenate([[0.0], grid, [30e-9]])
    mean, drift = lane.reference_drift(grid, np.full(grid.size, 0.5391), 20, 120, DELAY)
    assert mean == pytest.approx(0.5391, abs=1e-12) and drift == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("times, values, first, stop, delay, message", [
    (TIME, np.full(TIME.size - 1, 0.5), 10, 100, DELAY, "garbled"),
    (TIME, np.where(TIME > 5e-9, np.nan, 0.5), 10, 100, DELAY, "not finite"),
    (TIME[::-1], np.full(TIME.size, 0.5), 10, 100, DELAY, "does not rise"),
    (TIME, np.full(TIME.size, 0.5), 10, 41, DELAY, "two separate words"),
    (TIME, np.full(TIME.size, 0.5), 10, 300, DELAY, "outside the waveform"),
    (TIME, np.full(TIME.size, 0.5), -10, 100, DELAY, "outside the waveform"),
    (TIME, np.full(TIME.size, 0.5), 10, 100, float("nan"), "not a number"),
    (TIME[:1], np.full(1, 0.5), 10, 100, DELAY, "garbled"),
])
def test_vref_drift_refuses_what_it_cannot_measure(times, values, first, stop, delay, message):
    with pytest.raises(BenchError, match=message):
        lane.reference_drift(times, values, first, stop, delay)
