"""Known answers for the deck pieces that the lane's benches share."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib import lane_deck, mismatch  # noqa: E402
from lib.common import BenchError  # noqa: E402
from lib.lane_constants import T_SYMBOL0, TRIM_ZERO, UI  # noqa: E402
from lib.simulation import Corner  # noqa: E402


def test_sel_decode_toggles_one_wire_a_step():
    for code in range(64):
        change = lane_deck.sel_from_code(code) ^ lane_deck.sel_from_code(code + 1)
        assert bin(change).count("1") == 1
    assert lane_deck.sel_from_code(0) == 0 and lane_deck.sel_from_code(16) == 0x55555555


def test_trim_codes_reach_their_own_slicers():
    lines = lane_deck.control_sources(0.7, trim_codes=[0, 1, 2, 64, 100, 127]).splitlines()
    levels = {line.split()[0]: float(line.split()[3]) for line in lines}
    assert levels["Vtrim1_0"] == 0.7 and levels["Vtrim1_1"] == 0
    assert levels["Vtrim2_1"] == 0.7 and levels["Vtrim3_6"] == 0.7 and levels["Vtrim3_0"] == 0
    assert all(levels[f"Vtrim5_{index}"] == 0.7 for index in range(7))
    assert all(levels[f"Vtrim0_{index}"] == 0 for index in range(7))
    assert lane_deck.control_sources(0.7) == lane_deck.control_sources(0.7, trim_codes=[TRIM_ZERO] * 6)
    for codes in ([64] * 5, [64] * 5 + [128], [64] * 5 + [-1], [64] * 5 + [6.5]):
        with pytest.raises(BenchError, match="trim"):
            lane_deck.control_sources(0.7, trim_codes=codes)


# supply meters

LANE = (ROOT / "analog" / "lane.sp").read_text()
BLOCKS = [("pad", "vddq"), ("bias", "vdd"), ("ctle", "vdd"), ("references", "vddq"), ("references", "vdd"),
          *[(f"slicer{slicer}", "vdd") for slicer in range(6)],
          ("wck_rx", "vdd"), ("pi", "vdd"), ("clkbuf", "vdd"), ("demux", "vdd")]


def statements(text):
    return [item for item in mismatch.split(text, "test") if isinstance(item, mismatch.Statement)]


def test_every_lane_block_is_metered_on_its_own_source():
    text, meters = lane_deck.metered_lane(LANE)
    assert [(meter.block, meter.supply) for meter in meters] == BLOCKS
    assert meters[5] == ("slicer0", "vdd", "Vmeter_slicer0_vdd", "i(v.xlane.vmeter_slicer0_vdd)")

    plain, metered = statements(LANE), statements(text)
    assert metered[0].tokens[1].text == "lane_metered" and metered[-1].tokens[1].text == "lane_metered"
    assert lane_deck.port_names(metered[0]) == lane_deck.port_names(plain[0])
    instances = [[item.name for item in parsed if item.keyword[0] == "x"] for parsed in (plain, metered)]
    assert instances[0] == instances[1] and len(instances[0]) == 14

    on_supply = [item.name for item in metered[1:-1] if {token.text for token in item.tokens[1:]} & {"vdd", "vddq"}]
    assert on_supply == [meter.source for meter in meters]
    for item in metered[1:-1]:
        if item.keyword.startswith("vmeter_"):
            block, supply = item.name[len("Vmeter_"):].rsplit("_", 1)
            assert [token.text for token in item.tokens[1:]] == [supply, f"{supply}_{block}", "0"]


def test_metered_lane_draws_the_same_mismatch():
    leaves = "\n".join(path.read_text() for path in sorted((ROOT / "analog").glob("*.sp")) if path.name != "lane.sp")
    text, _ = lane_deck.metered_lane(LANE)
    plain = mismatch.transform(leaves + "\n" + LANE, lane_deck.lane_instance(), 1)
    metered = mismatch.transform(leaves + "\n" + text, lane_deck.lane_instance("lane_metered"), 1)
    assert metered.draws == plain.draws and "xlane.xslicer0.ninp" in metered.draws


PORTS = {"cell": ["vss", "a", "vdd"], "quiet": ["a", "b"], "pair": ["a", "vddq", "vdd"]}


def small_lane(*body):
    return "\n".join([".subckt lane a b vdd vddq vss", *body, ".ends lane", ""])


def test_supply_pins_come_from_the_block_ports():
    text, meters = lane_deck.metered_lane(small_lane("Xone vss a vdd cell", "Xtwo vss b vdd cell", "Xp a vddq vdd pair",
                                                     "Cdecap vdd vss 1f"), ports=PORTS)
    assert [(meter.block, meter.supply) for meter in meters] == [("one", "vdd"), ("two", "vdd"), ("pair", "vddq"),
                                                                 ("pair", "vdd"), ("lane", "vdd")]
    assert "Xone vss a vdd_one cell" in text and "Xp a vddq_pair vdd_pair pair" in text
    assert "Cdecap vdd_lane vss 1f" in text


@pytest.mark.parametrize("body, message", [
    (["Xq a b quiet"], "no vdd or vddq port"),
    (["Xn vss a vdd nowhere"], "cannot be found"),
    (["Xone vss vdd a cell"], "no supply pin"),
    (["Xone vss a b cell"], "not on the lane's vdd or vddq"),
    (["Xone vss a cell"], "ports"),
    (["Ytx vdd a b model"], "on a lane supply"),
])
def test_instance_whose_supply_pins_are_not_found_fails(body, message):
    with pytest.raises(BenchError, match=message):
        lane_deck.metered_lane(small_lane(*body), ports=PORTS)


@pytest.mark.parametrize("text, message", [
    (small_lane("Xone vss a vdd cell").replace(".ends lane\n", ""), "no .ends"),
    (small_lane("Xone vss a vdd cell").replace(".ends lane", ".ends other"), "closes"),
    (small_lane("Xone vss a vdd cell", ".subckt inner x", ".ends inner"), "inside"),
    (small_lane("Xone vss a vdd cell", "Xone vss b vdd cell"), "more than once"),
    (small_lane("Xone vss a vdd cell", "Rload a b {2k"), "unbalanced"),
    (small_lane("Xone vss a vdd cell").replace("vddq ", ""), "no port vddq"),
    (small_lane("Xone vss a vdd cell") * 2, "2 times"),
    ("+ a b\n" + small_lane("Xone vss a vdd cell"), "continuation"),
])
def test_garbled_lane_fails(text, message):
    with pytest.raises(BenchError, match=message):
        lane_deck.metered_lane(text, ports=PORTS)


# energy by block

TIME = np.linspace(0, 2e-9, 2001)
VDD, VDDQ = 0.7, 0.6


def meters_for(*blocks):
    return [lane_deck.Meter(block, supply, f"Vmeter_{block}_{supply}", "") for block, supply in blocks]


def waves_for(powers):
    """Constant block powers in watts, with the supply sources carrying their sum."""
    waves = {"time": TIME}
    supplies = {"vdd": 0.0, "vddq": 0.0}
    for (block, supply), power in powers.items():
        level = VDD if supply == "vdd" else VDDQ
        waves[f"Vmeter_{block}_{supply}"] = np.full(TIME.size, power / level)
        supplies[supply] += power / level
    waves["ivdd"], waves["ivddq"] = np.full(TIME.size, -supplies["vdd"]), np.full(TIME.size, -supplies["vddq"])
    return waves


def test_block_of_12_mw_is_one_pj_a_bit():
    powers = {("pad", "vddq"): 6e-3, ("ctle", "vdd"): 12e-3}
    energy = lane_deck.block_energy(waves_for(powers), meters_for(*powers), VDD, VDDQ, 0.5e-9, 1.5e-9)
    assert energy.blocks["ctle"] == pytest.approx(1e-12)
    assert energy.termination == pytest.approx(0.5e-12) and energy.blocks["pad"] == pytest.approx(0.5e-12)
    assert energy.total == pytest.approx(1.5e-12) and energy.lane == pytest.approx(1e-12)


def test_unequal_blocks_keep_their_names_in_either_order():
    powers = {("pad", "vddq"): 3e-3, ("wck_rx", "vdd"): 12e-3, ("slicer0", "vdd"): 1.2e-3, ("references", "vddq"): 0.6e-3}
    waves = waves_for(powers)
    forward = lane_deck.block_energy(waves, meters_for(*powers), VDD, VDDQ, 0, 2e-9)
    backward = lane_deck.block_energy(waves, meters_for(*reversed(powers)), VDD, VDDQ, 0, 2e-9)
    for energy in (forward, backward):
        assert energy.blocks["wck_rx"] == pytest.approx(1e-12) and energy.blocks["slicer0"] == pytest.approx(0.1e-12)
        assert energy.blocks["references"] == pytest.approx(0.05e-12) and energy.termination == pytest.approx(0.25e-12)


def test_blocks_that_miss_the_supplies_fail():
    powers = {("pad", "vddq"): 6e-3, ("ctle", "vdd"): 12e-3}
    waves = waves_for(powers)
    waves["ivdd"] = waves["ivdd"] * 1.02
    with pytest.raises(BenchError, match="add up"):
        lane_deck.block_energy(waves, meters_for(*powers), VDD, VDDQ, 0, 2e-9)
    with pytest.raises(BenchError, match="add up"):
        lane_deck.block_energy(waves_for(powers), meters_for(("pad", "vddq")), VDD, VDDQ, 0, 2e-9)


def test_missing_or_garbled_energy_inputs_fail():
    powers = {("pad", "vddq"): 6e-3, ("ctle", "vdd"): 12e-3}
    meters = meters_for(*powers)
    cases = []
    waves = waves_for(powers)
    del waves["Vmeter_ctle_vdd"]
    cases.append((waves, meters, "no waveform"))
    waves = waves_for(powers)
    waves["ivddq"] = waves["ivddq"][:-1]
    cases.append((waves, meters, "time points"))
    waves = waves_for(powers)
    waves["Vmeter_pad_vddq"] = waves["Vmeter_pad_vddq"].copy()
    waves["Vmeter_pad_vddq"][7] = np.nan
    cases.append((waves, meters, "finite"))
    cases.append((waves_for(powers), meters_for(("ctle", "vdd")), "termination"))
    cases.append((waves_for(powers), meters + meters[:1], "two meters"))
    for waves, meters_given, message in cases:
        with pytest.raises(BenchError, match=message):
            lane_deck.block_energy(waves, meters_given, VDD, VDDQ, 0, 2e-9)
    with pytest.raises(BenchError, match="window"):
        lane_deck.block_energy(waves_for(powers), meters, VDD, VDDQ, 0, 3e-9)
    with pytest.raises(BenchError, match="level"):
        lane_deck.block_energy(waves_for(powers), meters, float("nan"), VDDQ, 0, 2e-9)


# the pad's and the CTLE's pulse

def pulse_deck(folder, start=0.0):
    """run_ngspice for the pulse deck: a 100 mV bump on the pad 200 ps after the pulse's launch, seen at the CTLE
    output as 80 mV on top of its 20 mV offset, and the step to +1 later on."""
    launch = T_SYMBOL0 + 24 * UI

    def run(corner, name, body, **options):
        times = np.arange(start, 9.54e-9, 0.5e-12)
        pad = 0.54 + 0.1 * np.exp(-((times - launch - 200e-12) / 50e-12) ** 2) + 0.15 * (times > launch + 33 * UI)
        outp, outn = 0.51 + 0.5 * (pad - 0.54), 0.49 - 0.3 * (pad - 0.54)
        rows = np.column_stack([times, pad, np.full(times.size, 0.525), outp, outn, np.full(times.size, 0.56),
                                np.full(times.size, 0.45)])
        np.savetxt(folder / "pulse.txt", rows, fmt="%.9e", comments="",
                   header="time v(pad) v(vref) v(outp) v(outn) v(vthp) v(vthn)")
        return "ANALYSIS_END"
    return run


def corner_in(folder):
    return Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, folder / "header.spice", folder / "cells.spice", folder)


def test_pulse_deck_gives_both_pulses_against_the_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_deck, "run_ngspice", pulse_deck(tmp_path))
    times, pad, ctle, levels, record = lane_deck.measure_pulse(corner_in(tmp_path))
    assert times[0] == 0 and np.allclose(np.diff(times), 1e-12) and times.size == 33 * 125
    assert times[np.argmax(pad)] == pytest.approx(200e-12) and pad.max() == pytest.approx(0.1, rel=1e-6)
    assert times[np.argmax(ctle)] == pytest.approx(200e-12) and ctle.max() == pytest.approx(0.08, rel=1e-6)
    assert levels["pad"] == pytest.approx(0.54) and levels["outp"] - levels["outn"] == pytest.approx(0.02)
    assert record["time"][0] == 0 and record["out"][0] == pytest.approx(0.02)
    assert record["pad"][-1] == pytest.approx(0.69) and record["vref"][-1] == pytest.approx(0.525)


def test_pulse_deck_refuses_a_missing_or_late_waveform(tmp_path, monkeypatch):
    monkeypatch.setattr(lane_deck, "run_ngspice", lambda corner, name, body, **options: "ANALYSIS_END")
    with pytest.raises(BenchError, match="no waveform file"):
        lane_deck.measure_pulse(corner_in(tmp_path))
    monkeypatch.setattr(lane_deck, "run_ngspice", pulse_deck(tmp_path, start=1e-12))
    with pytest.raises(BenchError, match="does not start at its operating point"):
        lane_deck.measure_pulse(corner_in(tmp_path))
