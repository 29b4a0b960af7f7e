"""Known answers for the margin scan, its pick of the worst corner, its refusals and a smoke test of its plot."""

import importlib.util
import itertools
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from benches import lane  # noqa: E402
from lib import margin_scan  # noqa: E402
from lib.common import BenchError  # noqa: E402
from lib.lane_constants import T_SYMBOL0, UI  # noqa: E402

spec = importlib.util.spec_from_file_location("plot_margin_scan", ROOT / "bench" / "plots" / "plot_margin_scan.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

# A triangular pulse peaking 200 ps after its launch and 125 ps wide on each side, so that at the peak every symbol
# stands alone. The +1 level is 120 mV and the -1 level 80 mV, so the upper eye is 120 mV and the lower 80 mV there.
# A phase d away from the peak (x = |d| / 125 ps) gives upper = 120 - 320 x mV and lower = 80 - 280 x mV. The
# smaller opening is open for |d| < 35.7 ps, so the eye's middle is at 200 ps.
PEAK = 200e-12
AMPLITUDE = {1: 0.12, 0: 0.0, -1: -0.08}
SYMBOLS = [0] * 16 + [symbol for triple in itertools.product((-1, 0, 1), repeat=3) for symbol in triple] * 2 + [0] * 8


def pulse_train(t_first, symbols=SYMBOLS, scale=1.0):
    times = np.arange(0, int(round((t_first + (len(symbols) + 6) * UI) * 1e12)) + 1) * 1e-12
    signal = np.zeros(times.size)
    for index, symbol in enumerate(symbols):
        since = times - t_first - index * UI - PEAK
        signal += scale * AMPLITUDE[symbol] * np.clip(1 - np.abs(since) / UI, 0, None)
    return times, signal


def upper_at(d):
    return 0.12 - 0.32 * abs(d) / UI


def lower_at(d):
    return 0.08 - 0.28 * abs(d) / UI


# opening against phase

def test_the_openings_of_a_known_pulse_train_against_phase():
    times, signal = pulse_train(T_SYMBOL0)
    phases = PEAK + np.array([-25, -10, 0, 10, 25]) * 1e-12
    upper, lower = margin_scan.opening_scan(times, signal, SYMBOLS, T_SYMBOL0, phases)
    assert upper == pytest.approx([upper_at(d) for d in phases - PEAK], abs=1e-9)
    assert lower == pytest.approx([lower_at(d) for d in phases - PEAK], abs=1e-9)
    assert upper[2] == pytest.approx(0.12) and lower[2] == pytest.approx(0.08)


def test_the_scan_peaks_at_the_pulse_and_not_a_ui_off():
    times, signal = pulse_train(0.0)
    phases = np.arange(100e-12, 300.5e-12, 1e-12)
    upper, lower = margin_scan.opening_scan(times, signal, SYMBOLS, 0.0, phases)
    assert phases[np.argmax(np.minimum(upper, lower))] == pytest.approx(PEAK)


@pytest.mark.parametrize("change, message", [
    (lambda t, s, y: (t, np.where(t > 3e-9, np.nan, s), y), "waveform missing or garbled"),
    (lambda t, s, y: (t[:-1], s, y), "waveform missing or garbled"),
    (lambda t, s, y: (t, s, [2 if v == 1 else v for v in y]), "other than -1, 0 and \\+1"),
    (lambda t, s, y: (t, s, [v if v != -1 else 0 for v in y]), "lacks one of the three levels"),
    (lambda t, s, y: (t[:4000], s[:4000], y), "only 12 symbols lie inside"),
])
def test_a_garbled_scan_input_fails(change, message):
    times, signal, symbols = change(*pulse_train(T_SYMBOL0), SYMBOLS)
    with pytest.raises(BenchError, match=message):
        margin_scan.opening_scan(times, signal, symbols, T_SYMBOL0, [PEAK])


def test_a_phase_is_wrapped_into_the_ui_around_the_middle():
    middle = 229e-12
    assert margin_scan.wrap_phase(middle + 40e-12, middle) == pytest.approx(middle + 40e-12)
    assert margin_scan.wrap_phase(middle + 40e-12 + UI, middle) == pytest.approx(middle + 40e-12)
    assert margin_scan.wrap_phase(middle + 70e-12, middle) == pytest.approx(middle + 70e-12 - UI)
    assert margin_scan.wrap_phase(middle - 70e-12, middle) == pytest.approx(middle - 70e-12 + UI)
    with pytest.raises(BenchError, match="not a number"):
        margin_scan.wrap_phase(float("nan"), middle)


def test_the_opening_at_a_phase_is_interpolated_and_a_phase_off_the_scan_fails():
    phases, opening = np.array([1e-12, 2e-12, 3e-12]), np.array([0.1, 0.3, 0.2])
    assert margin_scan.opening_at(phases, opening, 1.5e-12) == pytest.approx(0.2)
    with pytest.raises(BenchError, match="outside the scan"):
        margin_scan.opening_at(phases, opening, 3.5e-12)
    with pytest.raises(BenchError, match="do not pair up"):
        margin_scan.opening_at(phases, opening[:2], 2e-12)


@pytest.mark.parametrize("first, second", [("ckd", "ckdb"), ("ckdb", "ckd")])
def test_the_opening_at_the_loop_is_the_worse_clocks_in_either_order(first, second):
    times, signal = pulse_train(0.0)
    # the worse clock is 25 ps late and given a whole UI later, the better one 10 ps early
    scan = margin_scan.side_scan(times, signal, SYMBOLS, 0.0, {first: PEAK + 25e-12 + UI, second: PEAK - 10e-12})
    assert scan["middle"] == pytest.approx(PEAK)
    assert scan["loop"][first] == pytest.approx(PEAK + 25e-12)
    assert scan["at_loop"][first] == pytest.approx(lower_at(25e-12))
    assert scan["at_loop"][second] == pytest.approx(lower_at(10e-12))
    assert scan["opening"] == pytest.approx(lower_at(25e-12))
    assert scan["phases"][0] == pytest.approx(PEAK - UI / 2) and scan["phases"][-1] == pytest.approx(PEAK + UI / 2)


# the model's loop line

LOOP_LINE = "EYE_LOOP ckd_ps=229.813 ckdb_ps=231.778 decisions=128 code_low=-3 code_high=0"


def test_the_models_loop_line_is_read():
    loop = margin_scan.parse_eye_loop(f"EYE symbols=128 first_symbol=17776\n{LOOP_LINE}\nsymbols simulated: 17748\n")
    assert loop == {"ckd": pytest.approx(229.813e-12), "ckdb": pytest.approx(231.778e-12), "decisions": 128,
                    "code_low": -3, "code_high": 0}


@pytest.mark.parametrize("text, message", [
    ("EYE symbols=128 first_symbol=17776\n", "0 EYE_LOOP lines"),
    (f"{LOOP_LINE}\n{LOOP_LINE}\n", "2 EYE_LOOP lines"),
    (LOOP_LINE.replace("229.813", "229.8x"), "0 EYE_LOOP lines"),
    (LOOP_LINE.replace("decisions=128", "decisions=0"), "no usable phase"),
])
def test_a_bad_loop_line_fails(text, message):
    with pytest.raises(BenchError, match=message):
        margin_scan.parse_eye_loop(text)


def test_the_lane_bench_prints_the_models_loop_against_its_own_middle():
    times, signal = pulse_train(0.0)
    loop = {"ckd": PEAK + 20e-12 - UI, "ckdb": PEAK - 5e-12, "decisions": 128, "code_low": -3, "code_high": 1}
    figures = lane.model_loop_figures(loop, times, signal, np.array(SYMBOLS))
    assert figures["model_eye_middle_ps"] == pytest.approx(200)
    assert figures["model_loop_phase_ckd_ps"] == pytest.approx(220)
    assert figures["model_loop_phase_ckdb_ps"] == pytest.approx(195)
    assert figures["model_loop_phase_error_ps"] == pytest.approx(20)
    assert figures["model_loop_opening_mv"] == pytest.approx(lower_at(20e-12) * 1e3)
    assert figures["model_loop_code_span"] == 4


# a lane run folder

def write_run(folder, corner="tt", wire=1, t_first=T_SYMBOL0, scale=1.0, loop_phases=(PEAK - 10e-12, PEAK + 20e-12),
              model_phases=(PEAK + 5e-12, PEAK - 15e-12), in_figures=False):
    """A lane folder whose transistors and model both see the known pulse train, the model's loop in its log."""
    folder.mkdir(parents=True)
    times, signal = pulse_train(t_first, scale=scale)
    model_times, model_signal = pulse_train(0.0)
    np.savez_compressed(folder / "eye.npz", time=times, signal=signal, symbols=np.array(SYMBOLS), t_first=t_first,
                        model_time=model_times, model_signal=model_signal)
    figures = {"eye_middle_ps": 200.0, "loop_phase_ckd_ps": loop_phases[0] * 1e12,
               "loop_phase_ckdb_ps": loop_phases[1] * 1e12, "loop_opening_mv": 50.0}
    if in_figures:
        figures.update(model_loop_phase_ckd_ps=model_phases[0] * 1e12, model_loop_phase_ckdb_ps=model_phases[1] * 1e12)
    else:
        (folder / "model_eye.log").write_text(f"EYE_LOOP ckd_ps={model_phases[0] * 1e12:.3f} "
                                              f"ckdb_ps={model_phases[1] * 1e12:.3f} decisions=128 code_low=-1 "
                                              f"code_high=1\n")
    (folder / "figures.json").write_text(json.dumps({"corner": corner, "lane": figures}))
    (folder / "header.spice").write_text(f"* {corner} wire={wire}\n.temp 27\n.param wire={wire}\n")
    return folder


@pytest.mark.parametrize("in_figures", [False, True])
def test_a_run_folder_is_scanned(tmp_path, in_figures):
    run = margin_scan.scan_run(write_run(tmp_path / "tt", in_figures=in_figures))
    assert run["corner"] == "tt" and run["wire"] == 1.0
    transistors, model = run["transistors"], run["model"]
    assert transistors["middle"] == pytest.approx(PEAK) and model["middle"] == pytest.approx(PEAK)
    assert transistors["opening"] == pytest.approx(lower_at(20e-12))
    assert transistors["at_loop"]["ckd"] == pytest.approx(lower_at(10e-12))
    assert model["opening"] == pytest.approx(lower_at(15e-12))
    assert model["loop"]["ckd"] == pytest.approx(PEAK + 5e-12)


def corrupt(folder, name, text):
    if isinstance(text, bytes):
        (folder / name).write_bytes(text)
    else:
        (folder / name).write_text(text)


@pytest.mark.parametrize("damage, message", [
    (lambda f: (f / "eye.npz").unlink(), "no eye.npz"),
    (lambda f: (f / "figures.json").unlink(), "no figures.json"),
    (lambda f: corrupt(f, "eye.npz", b"PK\x03\x04 not an archive"), "cannot be read"),
    (lambda f: np.savez(f / "eye.npz", time=[0, 1], signal=[0, 1]), "lacks symbols, t_first, model_time"),
    (lambda f: corrupt(f, "figures.json", '{"corner": "tt", "lane": {'), "cannot be read"),
    (lambda f: corrupt(f, "figures.json", json.dumps({"corner": "tt", "lane": {"eye_middle_ps": 200.0}})),
     "lacks a usable loop_phase_ckd_ps"),
    (lambda f: corrupt(f, "figures.json", json.dumps({"corner": "tt", "lane": {
        "eye_middle_ps": 210.0, "loop_phase_ckd_ps": 190.0, "loop_phase_ckdb_ps": 220.0, "loop_opening_mv": 50.0}})),
     "not from one run"),
    (lambda f: (f / "model_eye.log").unlink(), "no model loop phase"),
    (lambda f: corrupt(f, "model_eye.log", "EYE symbols=128 first_symbol=17776\n"), "0 EYE_LOOP lines"),
    (lambda f: corrupt(f, "header.spice", "* tt\n"), "sets the wire load 0 times"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, damage, message):
    folder = write_run(tmp_path / "tt")
    damage(folder)
    with pytest.raises(BenchError, match=message):
        margin_scan.scan_run(folder)


def test_a_pair_refuses_swapped_wires_and_mixed_corners(tmp_path):
    one, two = write_run(tmp_path / "tt", wire=1), write_run(tmp_path / "tt_wire_2", wire=2)
    assert [run["wire"] for run in margin_scan.scan_pair(one, two)] == [1.0, 2.0]
    with pytest.raises(BenchError, match="not 1 and 2"):
        margin_scan.scan_pair(two, one)
    other = write_run(tmp_path / "ss_hot_wire_2", corner="ss_hot", wire=2)
    with pytest.raises(BenchError, match="is at tt"):
        margin_scan.scan_pair(one, other)


# the pick

def pair_of(first, second, corner):
    return [{"corner": corner, "transistors": {"opening": opening}} for opening in (first, second)]


@pytest.mark.parametrize("pairs, worst", [
    ([pair_of(0.150, 0.148, "tt"), pair_of(0.149, 0.140, "ss_hot")], "ss_hot"),
    ([pair_of(0.149, 0.140, "ss_hot"), pair_of(0.150, 0.148, "tt")], "ss_hot"),
    ([pair_of(0.120, 0.150, "ff_hot"), pair_of(0.149, 0.140, "ss_hot")], "ff_hot"),
    ([pair_of(0.149, 0.140, "ss_hot"), pair_of(0.120, 0.150, "ff_hot")], "ff_hot"),
])
def test_the_pick_finds_the_worst_corner_in_either_order(pairs, worst):
    assert pairs[margin_scan.pick_worst(pairs)][0]["corner"] == worst


def test_the_pick_needs_a_pair():
    with pytest.raises(BenchError, match="no folder pair"):
        margin_scan.pick_worst([])


def test_the_pick_reads_real_folders_in_either_order(tmp_path):
    tt = [write_run(tmp_path / "tt", wire=1), write_run(tmp_path / "tt_wire_2", wire=2)]
    slow = [write_run(tmp_path / "ss_hot", corner="ss_hot", wire=1),
            write_run(tmp_path / "ss_hot_wire_2", corner="ss_hot", wire=2, loop_phases=(PEAK - 30e-12, PEAK))]
    for order in ([tt, slow], [slow, tt]):
        pairs = [margin_scan.scan_pair(*folders) for folders in order]
        assert pairs[margin_scan.pick_worst(pairs)][0]["corner"] == "ss_hot"


# the plot

def test_the_plot_is_drawn_and_names_its_generator(tmp_path, capsys):
    one, two = write_run(tmp_path / "tt", wire=1), write_run(tmp_path / "tt_wire_2", wire=2)
    slow = [write_run(tmp_path / "ss_hot", corner="ss_hot", wire=1),
            write_run(tmp_path / "ss_hot_wire_2", corner="ss_hot", wire=2, loop_phases=(PEAK - 30e-12, PEAK))]
    output = tmp_path / "scan.png"
    assert plot.main([str(output), str(one), str(two)]) == 0
    assert 0 < output.stat().st_size < 80_000
    assert plot.main([str(tmp_path / "pick.png"), "--pick", str(one), str(two), *map(str, slow)]) == 0
    assert "worst corner: ss_hot" in capsys.readouterr().out
    heading = plot.title(margin_scan.scan_pair(one, two))
    assert "at tt: tt and tt_wire_2" in heading and "drawn by bench/plots/plot_margin_scan.py" in heading


def test_the_plot_fails_on_a_bad_folder_and_a_bad_command(tmp_path, capsys):
    one = write_run(tmp_path / "tt", wire=1)
    assert plot.main([str(tmp_path / "scan.png"), str(one), str(tmp_path / "missing")]) == 1
    assert "no lane run folder" in capsys.readouterr().err
    assert plot.main([str(tmp_path / "scan.png"), str(one)]) == 2
    assert not (tmp_path / "scan.png").exists()
