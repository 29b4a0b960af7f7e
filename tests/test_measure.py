"""Known answers for the lane's measuring code."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
from measure import UI, BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def corner_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7",
            "SIGNOFF_TEMP": "25", "SIGNOFF_RFAC": "1.0", "SIGNOFF_CFAC": "1.0", "SIGNOFF_WIRE": "1",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}


# corner settings

def test_corner_is_read(tmp_path):
    corner = measure.corner_from_environment(corner_environment(tmp_path))
    assert (corner.vdd, corner.wire, corner.rfac) == (0.7, 1.0, 1.0)


@pytest.mark.parametrize("name", ["SIGNOFF_WIRE", "SIGNOFF_NETLIST", "SIGNOFF_VDDQ", "SIGNOFF_CORNER"])
def test_missing_setting_stops(tmp_path, name):
    environment = corner_environment(tmp_path)
    del environment[name]
    with pytest.raises(BenchError, match=name):
        measure.corner_from_environment(environment)


def test_garbled_setting_stops(tmp_path):
    environment = corner_environment(tmp_path) | {"SIGNOFF_RFAC": "1.1x"}
    with pytest.raises(BenchError, match="SIGNOFF_RFAC"):
        measure.corner_from_environment(environment)


def test_missing_netlist_file_stops(tmp_path):
    environment = corner_environment(tmp_path) | {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    with pytest.raises(BenchError, match="names no file"):
        measure.corner_from_environment(environment)


def test_unknown_bench_is_refused(capsys):
    assert measure.main(["lanes"]) == 2
    assert "one of: lane" in capsys.readouterr().err


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in list(measure.os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert measure.main(["lane"]) == 1
    assert "missing corner setting" in capsys.readouterr().err


# logic log and waveforms

def test_logic_log_is_read():
    log = measure.parse_logic_log((CASES / "logic_short.log").read_text())
    assert len(log["cycles"]) == 3 and log["cycles"][1][1] == 0x0A5
    assert log["cycles"][1][0] == pytest.approx(1500e-12)
    assert log["words"][1]["symbols_checked"] == 8 and log["words"][1]["code"] == 21
    assert log["selects"][0][1] == 1 and log["selects"][0][0] == pytest.approx(2700e-12)


def test_garbled_logic_log_fails():
    with pytest.raises(BenchError, match="line 3"):
        measure.parse_logic_log((CASES / "logic_garbled.log").read_text())


def test_empty_logic_log_fails():
    with pytest.raises(BenchError, match="no ck2 cycle"):
        measure.parse_logic_log("")


def test_waveform_is_read():
    waves = measure.read_wrdata(CASES / "wave_short.txt", ["a", "b"])
    assert waves["a"][2] == 1.0 and waves["b"][0] == 1.0


def test_waveform_faults(tmp_path):
    with pytest.raises(BenchError, match="not numeric"):
        measure.read_wrdata(CASES / "wave_garbled.txt", ["a", "b"])
    with pytest.raises(BenchError, match="no waveform"):
        measure.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    with pytest.raises(BenchError, match="columns"):
        measure.read_wrdata(CASES / "wave_short.txt", ["a"])
    with pytest.raises(BenchError, match="before the analysis"):
        measure.read_wrdata(CASES / "wave_short.txt", ["a", "b"], stop=10e-12)


# decisions

def test_cycle_decode_order_and_levels():
    # s0 = +1 (11), s1 = 0 (upper 0, lower 1), s2 = -1 (00), s3 = invalid upper without lower (10) -> 0
    bits = 0b11 | (0b10 << 2) | (0b00 << 4) | (0b01 << 6) | (0b0101 << 8)
    symbols, edges, _ = measure.decode_cycles([(0.0, bits)])
    assert symbols.tolist() == [1, 0, -1, 0]
    assert edges.tolist() == [1, 0, 1, 0]


def test_latency_found_and_errors_counted():
    sent = measure.lane_symbols(300)
    decided = np.array(sent[7:7 + 200])
    lag, _ = measure.align_by_correlation(decided, sent, 40)
    assert lag == 7
    assert measure.count_symbol_errors(decided, sent, lag, 10) == (0, 190)
    decided[50] = -decided[50] if decided[50] else 1
    assert measure.count_symbol_errors(decided, sent, lag, 10) == (1, 190)
    errors, _ = measure.count_symbol_errors(decided, sent, lag + 1, 10)
    assert errors > 50


def test_decisions_ahead_of_the_pattern_give_a_negative_lag():
    sent = measure.lane_symbols(300)
    decided = np.array([-1] * 9 + sent[:200])
    lag, _ = measure.align_by_correlation(decided, sent, 40)
    assert lag == -9
    assert measure.count_symbol_errors(decided, sent, lag, 12) == (0, 197)


def test_all_minus_one_decisions_give_errors():
    sent = measure.lane_symbols(300)
    decided = np.full(200, -1)
    lag, _ = measure.align_by_correlation(decided, sent, 40)
    errors, checked = measure.count_symbol_errors(decided, sent, lag, 0)
    assert checked > 150 and errors > checked / 2


def test_sel_decode_toggles_one_wire_a_step():
    for code in range(64):
        change = measure.sel_from_code(code) ^ measure.sel_from_code(code + 1)
        assert bin(change).count("1") == 1
    assert measure.sel_from_code(0) == 0 and measure.sel_from_code(16) == 0x55555555


# eye

def ramp_waveform(levels, symbols, ramp, first=100e-12, step=0.5e-12):
    """Each symbol holds its level, entered by a linear ramp of `ramp` seconds from the boundary."""
    times = np.arange(0, first + (len(symbols) + 1) * UI, step)
    values = np.full(times.size, levels[0])
    previous = levels[0]
    for index, symbol in enumerate(symbols):
        start = first + index * UI
        inside = (times >= start) & (times < start + UI)
        fraction = np.clip((times[inside] - start) / ramp, 0, 1)
        values[inside] = previous + (levels[symbol] - previous) * fraction
        previous = levels[symbol]
    return times, values


@pytest.mark.parametrize("upper, lower", [(0.080, 0.120), (0.120, 0.080)])
def test_eye_picks_the_worse_eye_in_both_orders(upper, lower):
    symbols = measure.lane_symbols(200)
    levels = {1: upper, 0: 0.0, -1: -lower}
    ramp = 40e-12
    times, values = ramp_waveform(levels, symbols, ramp)
    height, width, _ = measure.eye_metrics(times, values, np.array(symbols), 100e-12)
    assert height == pytest.approx(0.080, abs=1e-4)
    # full-swing entry sets the opening's start: ramp * swing / (swing + eye) for each eye
    swing = upper + lower
    expected = min(UI - ramp * swing / (swing + upper), UI - ramp * swing / (swing + lower)) / UI
    assert width == pytest.approx(expected, abs=2e-12 / UI)


def test_eye_centres_sit_mid_way_in_each_eye():
    symbols = measure.lane_symbols(200)
    times, values = ramp_waveform({1: 0.080, 0: 0.0, -1: -0.120}, symbols, 40e-12)
    upper, lower = measure.eye_centres(times, values, np.array(symbols), 100e-12, 100e-12)
    assert upper == pytest.approx(0.040, abs=1e-4) and lower == pytest.approx(-0.060, abs=1e-4)


def test_eye_with_inverted_signal_is_closed():
    symbols = measure.lane_symbols(200)
    times, values = ramp_waveform({1: 0.1, 0: 0.0, -1: -0.1}, symbols, 20e-12)
    height, width, _ = measure.eye_metrics(times, -values, np.array(symbols), 100e-12)
    assert height < 0 and width == 0


def test_eye_garbled_input_fails():
    with pytest.raises(BenchError):
        measure.eye_metrics(np.array([0.0]), np.array([0.0, 1.0]), np.array([1, 0, -1]), 0.0)
    with pytest.raises(BenchError, match="levels"):
        measure.eye_metrics(np.arange(10) * 1e-9, np.zeros(10), np.ones(40, int), 0.0)


# clocks, energy and votes

def square_clock(period, count, missing=None, extra=None, step=1e-12):
    times = np.arange(0, period * count, step)
    values = ((times % period) < period / 2).astype(float) * 0.7
    if missing is not None:
        values[(times >= missing * period) & (times < missing * period + period / 2)] = 0.0
    if extra is not None:
        values[(times >= extra) & (times < extra + 20e-12)] = 0.7
    return times, values


def test_clean_clock_has_no_edge_fault():
    times, values = square_clock(250e-12, 20)
    count, faults = measure.edge_faults(times, values, 0.35, 250e-12, 50e-12)
    assert (count, faults) == (19, 0)


def test_missing_and_extra_edges_are_found():
    times, values = square_clock(250e-12, 20, missing=7)
    assert measure.edge_faults(times, values, 0.35, 250e-12, 50e-12)[1] > 0
    times, values = square_clock(250e-12, 20, extra=1.3e-9 + 180e-12)
    assert measure.edge_faults(times, values, 0.35, 250e-12, 50e-12)[1] > 0


def test_energy_of_twelve_milliwatts_is_one_picojoule():
    times = np.linspace(0, 10e-9, 1001)
    assert measure.energy_per_bit(times, np.full(times.size, 12e-3), 1e-9, 9e-9) == pytest.approx(1e-12, rel=1e-6)
    assert measure.energy_per_bit(times, np.full(times.size, 24e-3), 1e-9, 9e-9) == pytest.approx(2e-12, rel=1e-6)
    with pytest.raises(BenchError):
        measure.energy_per_bit(times, np.full(times.size, 12e-3), 5e-9, 11e-9)


def test_edge_bits_follow_the_ctle_sign_after_the_sampling_delay():
    symbols = measure.lane_symbols(300)
    times, values = ramp_waveform({1: 0.1, 0: 0.0, -1: -0.1}, symbols, 30e-12)
    # edge samples a quarter of a UI into each symbol, decided 5 ps after the clock
    instants = 100e-12 + np.arange(20, 280) * UI + 10e-12
    bits = (np.interp(instants + 5e-12, times, values) > 0).astype(int)
    faults, checked, delay = measure.edge_bit_faults(bits, times, values, instants, 10e-3)
    assert faults == 0 and checked > 100 and delay == pytest.approx(5e-12)
    # bits two boundaries late, as from an unmatched resolving stage
    faults, checked, _ = measure.edge_bit_faults(bits[:-2], times, values, instants[2:], 10e-3)
    assert faults > checked / 4
    # a bit flipped where the output is far from zero is caught
    flipped = bits.copy()
    flipped[100] ^= 1
    assert measure.edge_bit_faults(flipped, times, values, instants, 10e-3)[0] == 1


def test_edge_check_refuses_unpaired_input():
    with pytest.raises(BenchError, match="pair up"):
        measure.edge_bit_faults([1, 0], np.arange(4) * 1e-12, np.zeros(4), [1e-12], 10e-3)


def test_mismatch_reaches_subcircuits_a_deck_defines_or_includes(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a b\nN1 a b 0 0 nmos_lvt l=21n nfin=4\n.ends cell\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    corner = measure.Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, tmp_path / "header.spice", netlist, tmp_path,
                            seed=1)
    body = "\n".join([f'.include "{cell}"', ".subckt bank a b", "Xslicer2 a b cell", ".ends bank",
                      "Xlane 1 2 bank", "Xslicer3 1 2 cell", ".control", "op", ".endc"])
    path, top = measure.with_mismatch(corner, "deck", body)
    draws = (tmp_path / "deck_draws.txt").read_text()
    assert "xlane.xslicer2.n1 " in draws and "xslicer3.n1 " in draws and ".subckt" not in top
    assert "Xlane 1 2 bank__xlane" in top and ".control" in top
    body = body.replace("Xlane 1 2 bank", "Xother 1 2 bank")
    measure.with_mismatch(corner, "placed", body)
    assert "xlane.xslicer3.n1 " in (tmp_path / "placed_draws.txt").read_text()
    with pytest.raises(BenchError, match="does not exist"):
        measure.with_mismatch(corner, "bad", '.include "/no/such/file.sp"\nXlane 1 2 cell\n')


def test_mismatch_reaches_subcircuits_that_the_netlist_includes(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a b\nN1 a b 0 0 nmos_lvt l=21n nfin=4\n.ends cell\n")
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(f'* leaves\n.include "{cell}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* leaf blocks\n.include "{leaves}"\n')
    corner = measure.Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, tmp_path / "header.spice", netlist, tmp_path,
                            seed=1)
    path, top = measure.with_mismatch(corner, "deck", "Xlane 1 2 cell\n.control\nop\n.endc")
    assert "xlane.n1 " in (tmp_path / "deck_draws.txt").read_text()
    assert ".include" not in path.read_text() and ".subckt cell__xlane" in path.read_text().lower()
    netlist.write_text('.include "/no/such/leaf.sp"\n')
    with pytest.raises(BenchError, match="does not exist"):
        measure.with_mismatch(corner, "bad", "Xlane 1 2 cell\n")
