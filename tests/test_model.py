"""Unit benches of the lane model and its CTLE in Verilator, on hand-made table sets and broken copies of them."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
from lib.common import VERILATOR  # noqa: E402

MODEL_SOURCES = [ROOT / "rtl" / "reset_sync.sv", ROOT / "rtl" / "prbs_gen.sv", ROOT / "model" / "table_file.sv",
                 ROOT / "model" / "ctle_model.sv", ROOT / "model" / "lane_model.sv"]
TRANSISTORS = CASES / "model_tt"

VERDICT = re.compile(r"^(\d+) passed, (\d+) failed$")
FINISHED = "Verilog $finish"
NUMBER = r"[-+]?\d+\.\d+"
SPREAD = re.compile(rf"^JITTER (?P<name>on|off) data_rms_ps=(?P<data>{NUMBER}) edge_rms_ps=(?P<edge>{NUMBER}) "
                    rf"correlation=(?P<correlation>{NUMBER}) instants=(?P<instants>\d+)$")
SEEDS = re.compile(rf"^SEEDS rj_ps=(?P<rj>{NUMBER}) seed=(?P<seed>\d+) same_seed_change_ps=(?P<same>{NUMBER}) "
                   rf"next_seed_change_ps=(?P<next>{NUMBER})$")
GRID = re.compile(r"^CTLE outside_grid=(\d+) lines=(\d+)$", re.M)
THRESHOLD = re.compile(rf"^THRESHOLD zeroed_mv=(?P<zeroed>{NUMBER}) target_mv=(?P<target>{NUMBER}) "
                       rf"lowest_mv=(?P<lowest>{NUMBER}) final_mv=(?P<final>{NUMBER}) assertions=(?P<assertions>\d+)$",
                       re.M)
RJ_PS = 1.0

# the model's own stop for each broken set
BROKEN = {
    "model_bad_missing_file": "cannot open trim.txt",
    "model_bad_missing_offset": "cannot open offset.txt",
    "model_bad_garbled_number": "ctle_n1.txt line 5: '5O0' is not a number",
    "model_bad_short_table": "scale.txt has 15 rows, 16 wanted",
    "model_bad_pi_order": "pi.txt column 2 does not increase at code 40",
    "model_bad_corner_key": "corner.txt lacks a key (pad_mid_mv)",
    "model_bad_pulse_tail": "pulse.txt ends at 51.823700 mV, more than 5 % of its 150.000000 mV peak",
    "model_bad_pair_swapped": "ctle_n1.txt: the drain current falls as vgs rises to 0.155 V",
    "model_bad_switch_swapped": "ctle_switch.txt: the current into the gate rises with the gate at 0.550 V",
    "model_bad_ctle_key_missing": "ctle.txt lacks a key (c_deg_ff)",
    "model_bad_ctle_key_misspelt": "ctle.txt: unknown key 'r_load_p_ohms'",
    "model_bad_pair_short": "ctle_n2.txt has 26 rows, 27 wanted",
}


def build(folder, top):
    done = subprocess.run([*VERILATOR, "--top-module", top, "-Mdir", "obj", "-o", top, *map(str, MODEL_SOURCES),
                           str(ROOT / "tb" / f"{top}.sv")], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, (done.stdout + done.stderr)[-3000:]
    return folder / "obj" / top


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lane_model"), "lane_model_tb")


@pytest.fixture(scope="module")
def jitter_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lane_jitter"), "lane_jitter_tb")


@pytest.fixture(scope="module")
def threshold_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lane_threshold"), "lane_threshold_tb")


@pytest.fixture(scope="module")
def ctle_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("ctle_model"), "ctle_model_tb")


def run_image(image, cwd, *plusargs):
    done = subprocess.run([str(image), *plusargs], cwd=cwd, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def run_model(image, tables, cwd, *plusargs):
    return run_image(image, cwd, f"+tables={tables}", *plusargs)


# the demonstration set and its broken copies

def test_demo_tables(model_image, tmp_path):
    code, out = run_model(model_image, CASES / "model_demo", tmp_path)
    verdicts = [v for v in map(VERDICT.match, map(str.strip, out.splitlines())) if v]
    assert verdicts, f"lane_model_tb ended without a verdict:\n{out[-2000:]}"
    passed, failed = (int(x) for x in verdicts[-1].groups())
    assert FINISHED in out, "lane_model_tb did not finish"
    failures = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert failed == 0, "\n".join(failures[:20])
    assert passed > 0
    assert code == 0


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "generate_model_cases.py"), str(tmp_path)], check=True,
                   capture_output=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert {"model_demo", *BROKEN} <= set(written)
    for name in written:
        files = sorted(path.name for path in (tmp_path / name).iterdir())
        assert files == sorted(path.name for path in (CASES / name).iterdir()), name
        for file in files:
            assert (tmp_path / name / file).read_text() == (CASES / name / file).read_text(), f"{name}/{file}"


def test_every_broken_set_has_its_own_message():
    present = sorted(path.name for path in CASES.glob("model_bad_*") if path.is_dir())
    assert present == sorted(BROKEN)
    assert len(set(BROKEN.values())) == len(BROKEN)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_tables_stop(model_image, tmp_path, name):
    code, out = run_model(model_image, CASES / name, tmp_path)
    stops = [line for line in out.splitlines() if line.startswith("FAIL lane_model:")]
    assert stops, f"{name}: no 'FAIL lane_model:' line:\n{out[-2000:]}"
    assert code != 0, f"{name}: run ended normally:\n{out[-2000:]}"
    assert not any(VERDICT.match(line.strip()) for line in out.splitlines()), f"{name}: bench reached its verdict"
    assert BROKEN[name] in stops[0], f"{name}: stopped for another reason: {stops[0]}"


# random jitter on the sampling instants

def jitter_run(image, cwd, *plusargs):
    code, out = run_model(image, CASES / "model_demo", cwd, *plusargs)
    assert code == 0 and FINISHED in out, f"lane_jitter_tb did not finish:\n{out[-2000:]}"
    assert "assertions 0" in out, out[-2000:]
    spreads = {match["name"]: match for match in map(SPREAD.match, out.splitlines()) if match}
    seeds = [match for match in map(SEEDS.match, out.splitlines()) if match]
    assert set(spreads) == {"on", "off"} and len(seeds) == 1, f"lane_jitter_tb printed no spreads:\n{out[-2000:]}"
    return spreads, seeds[0]


def spread_problems(spreads, wanted_ps):
    """Where the instants' spread misses 1 ps rms by more than 10 %, or the clean chain is not clean."""
    problems = []
    for kind in ("data", "edge"):
        measured = float(spreads["on"][kind])
        if abs(measured - wanted_ps) > 0.1 * wanted_ps:
            problems.append(f"{kind} instants spread {measured:.4f} ps rms, {wanted_ps} ps wanted")
        if float(spreads["off"][kind]) > 1e-6:
            problems.append(f"{kind} instants spread {spreads['off'][kind]} ps rms with the jitter off")
    return problems


def test_random_jitter_on_every_sampling_instant(jitter_image, tmp_path):
    spreads, seeds = jitter_run(jitter_image, tmp_path)
    assert int(spreads["on"]["instants"]) >= 8000
    assert not spread_problems(spreads, RJ_PS)
    # each instant its own draw
    assert abs(float(spreads["on"]["correlation"])) < 0.05
    # the same seed gives the same draws, the next seed others
    assert float(seeds["same"]) < 1e-6 and float(seeds["next"]) > 1.0


def test_twice_the_random_jitter_is_caught(jitter_image, tmp_path):
    spreads, _ = jitter_run(jitter_image, tmp_path, "+rj_ps=2.0")
    assert spread_problems(spreads, RJ_PS)
    assert not spread_problems(spreads, 2 * RJ_PS)


# leaving zero

def threshold_run(image, tables, cwd):
    code, out = run_model(image, tables, cwd)
    found = THRESHOLD.findall(out)
    assert code == 0 and FINISHED in out and len(found) == 1, f"lane_threshold_tb did not finish:\n{out[-2000:]}"
    return THRESHOLD.search(out), out


def test_leaving_zero_below_zero_raises_no_assertion(threshold_image, tmp_path):
    result, out = threshold_run(threshold_image, CASES / "model_zero_below", tmp_path)
    assert float(result["zeroed"]) == pytest.approx(-20.0) and float(result["target"]) == pytest.approx(64.4)
    # the lag did pass below zero at the data instants
    assert float(result["lowest"]) < -5.0
    assert int(result["assertions"]) == 0, out[-2000:]


def test_a_threshold_target_at_or_below_zero_still_asserts(threshold_image, tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(CASES / "model_zero_below", tables)
    scale = (tables / "scale.txt").read_text()
    assert "\n7 64.400\n" in scale
    (tables / "scale.txt").write_text(scale.replace("\n7 64.400\n", "\n7 -5.000\n"))
    result, out = threshold_run(threshold_image, tables, tmp_path)
    assert int(result["assertions"]) > 0
    assert "level order: upper threshold -5.000000 mV not above the lower one" in out


# the CTLE alone

def ctle_keys(folder):
    return {line.split()[0]: float(line.split()[1]) for line in (folder / "ctle.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def run_ctle(image, tables, cwd, rows, *plusargs, dc=False):
    """The CTLE of a table set driven by rows of (t_ps, pad_mv, vref_mv); its output file's rows."""
    drive, out = cwd / "drive.txt", cwd / "out.txt"
    np.savetxt(drive, np.asarray(rows, float), fmt="%.6f", header="t_ps pad_mv vref_mv")
    out.unlink(missing_ok=True)
    code, text = run_image(image, cwd, f"+tables={tables}", f"+{'dc' if dc else 'drive'}={drive}", f"+out={out}",
                           *plusargs)
    grid = GRID.findall(text)
    assert code == 0 and FINISHED in text and len(grid) == 1, f"ctle_model_tb did not finish:\n{text[-2000:]}"
    assert int(grid[0][1]) == len(rows) + 1
    assert int(grid[0][0]) == 0, f"the CTLE left its tables' grid {grid[0][0]} times"
    return np.loadtxt(out, ndmin=2)


def test_demo_ctle_is_exactly_its_gain(ctle_image, tmp_path):
    # over the pad's swing and the vref codes that lane_model_tb uses, at DC and on a train of pulses
    points = np.array([(pad, vref) for pad in range(410, 711, 50) for vref in (525.0, 537.0, 549.0, 559.8)])
    rows = np.column_stack([np.arange(len(points)), points])
    out = run_ctle(ctle_image, CASES / "model_demo", tmp_path, rows, dc=True)
    assert out[:, 1] == pytest.approx(0.8 * (points[:, 0] - points[:, 1]), abs=1e-4)

    pulse = np.loadtxt(CASES / "model_demo" / "pulse.txt")
    times = np.arange(3000.0)
    pad = 560 + sum(symbol * np.interp(times - 125 * k, pulse[:, 0], pulse[:, 1], left=0, right=0)
                    for k, symbol in enumerate([1, 1, 0, -1, 1, -1, -1, 0, 1, 0, -1, 1]))
    out = run_ctle(ctle_image, CASES / "model_demo", tmp_path, np.column_stack([times, pad, np.full(3000, 549.0)]))
    assert np.max(pad) > 700 and np.min(pad) < 420
    assert out[:, 1] == pytest.approx(0.8 * (pad - 549.0), abs=1e-4)


# N1 alone (model_ctle_dc) is 2 mS from Vt = 250 mV with a 500 ohm tail and a 1 kohm load from 700 mV, N2 is off and
# r_deg is open, and the switch passes the pad to the gate at DC. So I = G (gate - Vt - I r_tail), that is
# I = G (gate - Vt) / (1 + G r_tail) = (gate - 250 mV) / 1 kohm, source_pad = I r_tail and outn = 700 mV - I r_load.
# Parked, the gate sits at vref.
HAND_POINTS = [
    # pad, vref, park, then pad_gate, source_pad, source_ref, outp, outn, all mV
    (450, 500, 0, 450, 100, 0, 700, 500),
    (550, 500, 0, 550, 150, 0, 700, 400),
    (650, 500, 0, 650, 200, 0, 700, 300),
    (650, 500, 1, 500, 125, 0, 700, 450),
    (450, 600, 1, 600, 175, 0, 700, 350),
]


@pytest.mark.parametrize("parked", [0, 1])
def test_operating_point_of_one_device_worked_by_hand(ctle_image, tmp_path, parked):
    points = [point for point in HAND_POINTS if point[2] == parked]
    rows = [(index, pad, vref) for index, (pad, vref, *_) in enumerate(points)]
    result = run_ctle(ctle_image, CASES / "model_ctle_dc", tmp_path, rows, "+nodes", f"+park={parked}", dc=True)
    for row, point in zip(result, points):
        nodes = np.array(point[3:], float)
        assert row[2:] == pytest.approx(nodes, abs=1e-3)
        assert row[1] == pytest.approx(nodes[3] - nodes[4], abs=1e-3)


# step response of the linear CTLE

STEP_START_PS = 200
STEP_RAMP_PS = 20
STEP_MV = 10.0
STEP_MIDDLE_MV = 560.0
STEP_END_PS = 1500
# The BDF2 steps of 1 ps miss the analytic response by 0.10 mV at most, on a peak of 35 mV. Twice c_deg misses by
# 31 mV and twice the output capacitance by 13 mV. A steeper ramp pulls N2's current low enough that the first
# step's extrapolated guess leaves the device grid below Vt.
STEP_LIMIT_MV = 0.3


def analytic_step(keys, conductance_ms, times):
    """outp - outn of the linear CTLE for the pad's ramp, in closed form.

    Each device follows its gate with a transconductance G, so the differential current is G Y / (G + Y) times the
    input, Y = 1/r_tail + 2/r_deg + 2 s c_deg, into r_load parallel to c_out. That is one zero (2 c_deg over
    1/r_tail + 2/r_deg) and two poles (2 c_deg over G + 1/r_tail + 2/r_deg, and r_load c_out), in kohm, mS, fF and
    ps."""
    a = 1e3 / keys["r_tail_pad_ohm"] + 2e3 / keys["r_deg_ohm"]
    b = 2 * keys["c_deg_ff"]
    gain = keys["r_load_p_ohm"] * 1e-3 * conductance_ms * a / (conductance_ms + a)
    zero, fast, output = b / a, b / (conductance_ms + a), keys["r_load_p_ohm"] * 1e-3 * keys["c_outp_ff"]
    first = (fast - zero) / (fast - output)
    second = (output - zero) / (output - fast)

    def ramp_integral(t):
        t = np.maximum(t, 0.0)
        return gain * (t - first * fast * (1 - np.exp(-t / fast)) - second * output * (1 - np.exp(-t / output)))

    start = times - STEP_START_PS
    return STEP_MV * (ramp_integral(start) - ramp_integral(start - STEP_RAMP_PS)) / STEP_RAMP_PS


def linear_step_error(image, tables, cwd):
    times = np.arange(STEP_END_PS + 1.0)
    pad = STEP_MIDDLE_MV + STEP_MV * np.clip((times - STEP_START_PS) / STEP_RAMP_PS, 0, 1)
    rows = np.column_stack([times, pad, np.full(times.size, STEP_MIDDLE_MV)])
    out = run_ctle(image, tables, cwd, rows)[:, 1]
    committed = CASES / "model_ctle_linear"
    device = np.loadtxt(committed / "ctle_n1.txt")
    conductance = (device[1, 0] - device[0, 0]) / ctle_keys(committed)["pair_vgs_step_mv"]
    expected = analytic_step(ctle_keys(committed), conductance, times)
    assert expected.max() > 3 * STEP_MV
    return np.max(np.abs(out - out[0] - expected))


def test_linear_ctle_step_is_the_analytic_one(ctle_image, tmp_path):
    assert ctle_keys(CASES / "model_ctle_linear")["c_outp_ff"] == ctle_keys(CASES / "model_ctle_linear")["c_outn_ff"]
    assert linear_step_error(ctle_image, CASES / "model_ctle_linear", tmp_path) < STEP_LIMIT_MV


def scaled_copy(source, folder, keys, factor):
    shutil.copytree(source, folder)
    lines = []
    for line in (source / "ctle.txt").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in keys:
            line = f"{words[0]} {float(words[1]) * factor:.7g}"
        lines.append(line)
    (folder / "ctle.txt").write_text("\n".join(lines) + "\n")
    assert (folder / "ctle.txt").read_text() != (source / "ctle.txt").read_text()
    return folder


@pytest.mark.parametrize("keys", [("c_deg_ff",), ("c_outp_ff", "c_outn_ff")])
def test_linear_ctle_step_catches_twice_the_capacitance(ctle_image, tmp_path, keys):
    tables = scaled_copy(CASES / "model_ctle_linear", tmp_path / "tables", keys, 2.0)
    assert linear_step_error(ctle_image, tables, tmp_path) > STEP_LIMIT_MV


# against the transistor CTLE

# On the tt tables without mismatch the model misses the transistors' step by 1.89 mV at most and 0.35 mV rms. The
# record's slicers sit with their clocks low, and the model's outputs carry the mean of clocks low and high, 0.5 fF
# more; with the clocks-low load it missed by 1.47 and 0.40 mV, and by 8.4 mV and 1.13 mV rms with c_deg 10 % high, so
# the limits leave room for a new measurement and still catch that.
TRANSISTOR_LARGEST_MV = 2.5
TRANSISTOR_RMS_MV = 0.6


def transistor_step_error(image, tables, cwd):
    record = np.loadtxt(TRANSISTORS / "ctle_step.txt", ndmin=2)
    assert record.shape[1] == 4 and record.shape[0] > 5000
    out = run_ctle(image, tables, cwd, record[:, :3])
    assert np.array_equal(out[:, 0], record[:, 0])
    error = out[:, 1] - record[:, 3]
    return np.max(np.abs(error)), np.sqrt(np.mean(error ** 2))


def test_step_follows_the_transistor_ctle(ctle_image, tmp_path):
    largest, rms = transistor_step_error(ctle_image, TRANSISTORS, tmp_path)
    assert largest < TRANSISTOR_LARGEST_MV and rms < TRANSISTOR_RMS_MV, (largest, rms)


def test_step_against_the_transistors_catches_twice_c_deg(ctle_image, tmp_path):
    tables = scaled_copy(TRANSISTORS, tmp_path / "tables", ("c_deg_ff",), 2.0)
    largest, rms = transistor_step_error(ctle_image, tables, tmp_path)
    assert largest > TRANSISTOR_LARGEST_MV and rms > TRANSISTOR_RMS_MV, (largest, rms)


# On the same tables the operating points miss the DC record by 1.60 mV at most over the pad's sweep, and the move
# between two vref codes at one pad by 0.54 mV at most.
SWEEP_LIMIT_MV = 2.5
SWEEP_MOVE_LIMIT_MV = 1.0


def sweep_blocks():
    """ctle_sweep.txt as one block of rows (pad_mv, vref_mv, out_mv) a vref code, lowest code first."""
    record = np.loadtxt(TRANSISTORS / "ctle_sweep.txt", ndmin=2)
    assert record.shape[1] == 3 and record.shape[0] % 3 == 0
    blocks = record.reshape(3, -1, 3)
    assert np.array_equal(blocks[0, :, 0], blocks[1, :, 0]) and np.array_equal(blocks[0, :, 0], blocks[2, :, 0])
    assert np.all(np.diff(blocks[:, :, 1].mean(axis=1)) > 20)
    return blocks


def test_operating_points_follow_the_dc_sweep(ctle_image, tmp_path):
    blocks = sweep_blocks()
    record = blocks.reshape(-1, 3)
    rows = np.column_stack([np.arange(len(record)), record[:, :2]])
    out = run_ctle(ctle_image, TRANSISTORS, tmp_path, rows, dc=True)[:, 1]
    assert np.max(np.abs(out - record[:, 2])) < SWEEP_LIMIT_MV

    # the move between vref codes, pad by pad
    model, transistors = out.reshape(3, -1), blocks[:, :, 2]
    moves = (model - model[0]) - (transistors - transistors[0])
    assert np.all(np.abs(transistors[2] - transistors[0]) > 20 * SWEEP_MOVE_LIMIT_MV)
    assert np.max(np.abs(moves)) < SWEEP_MOVE_LIMIT_MV


def test_a_vref_step_settles_on_the_operating_point(ctle_image, tmp_path):
    blocks = sweep_blocks()
    pad = float(re.search(r"^pad_mid_mv (\S+)$", (TRANSISTORS / "corner.txt").read_text(), re.M)[1])
    nearest = np.argmin(np.abs(blocks[0, :, 0] - pad))
    low, high = blocks[0, nearest, 1], blocks[2, nearest, 1]
    points = run_ctle(ctle_image, TRANSISTORS, tmp_path, [(0, pad, low), (1, pad, high)], dc=True)[:, 1]

    times = np.arange(4001.0)
    rows = np.column_stack([times, np.full(times.size, pad), np.where(times < 1000, low, high)])
    out = run_ctle(ctle_image, TRANSISTORS, tmp_path, rows)[:, 1]
    assert abs(points[1] - points[0]) > 50
    assert out[999] == pytest.approx(points[0], abs=1e-4)
    assert abs(out[1020] - points[0]) > 0.5 * abs(points[1] - points[0])
    assert out[-1] == pytest.approx(points[1], abs=1e-3)

    # and the transistors' own output there
    assert out[-1] == pytest.approx(np.interp(pad, blocks[2, :, 0], blocks[2, :, 2]), abs=SWEEP_LIMIT_MV)
