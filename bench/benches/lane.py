"""The lane bench: the transistor lane behind the channel, with the logic live in d_cosim."""

import re
import sys
from pathlib import Path

import numpy as np

from lib.common import BenchError, compile_run, cpu_seconds
from lib.lane_constants import LOOP_THRESHOLD, STOP_SKEW, T_RESET, T_SYMBOL0, T_WCK0, UI, WCK_PERIOD
from lib.lane_deck import control_sources, lane_instance, measure_clock_delay, measure_pulse
from lib.measurements import (align_by_correlation, count_symbol_errors, decode_cycles, edge_bit_faults, edge_faults,
                              energy_per_bit, eye_centres, eye_metrics, match_samples, parse_logic_log, rising_edges)
from lib.simulation import read_wrdata, run_ngspice
from parts import sources

ROOT = Path(__file__).resolve().parents[2]

WORD_SYMBOLS = 16
LANE_WORDS = 12
EDGE_MARGIN = 10e-3


# ---------------------------------------------------------------- acquisition on the stand-in

def find_start_code(corner, pulse_times, pulse_values, threshold, clock_ckd0, words=160):
    """Run the real deser and phase_loop on the stand-in lane and return the code they settle on."""
    folder = corner.folder / "acquire"
    folder.mkdir(exist_ok=True)
    step = 1e-12
    grid = np.arange(0, pulse_times[-1], step)
    values = np.interp(grid, pulse_times, pulse_values) * 1e3
    (folder / "pulse.txt").write_text("\n".join(f"{value:.6f}" for value in values) + "\n")
    config = {"ui_ps": UI * 1e12, "t_sym0_ps": T_SYMBOL0 * 1e12, "t_ckd0_ps": clock_ckd0 * 1e12, "pulse_dt_ps": step * 1e12,
              "pulse_n": len(values), "thr_mv": threshold * 1e3, "words": words, "loop_threshold": LOOP_THRESHOLD,
              "start_code": 0}
    (folder / "acquire.cfg").write_text("\n".join(f"{key} {value}" for key, value in config.items()) + "\n")
    sources_rtl = [str(ROOT / "bench" / "parts" / "acquire.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compile_run(["iverilog", "-g2012", "-s", "acquire", "-o", "acquire.vvp", *sources_rtl], folder, "acquire_compile.log")
    text = compile_run(["vvp", "-n", "acquire.vvp"], folder, "acquire.log")
    found = re.search(r"start_code\s*=\s*(\d+)", text)
    span = re.search(r"lock_span\s*=\s*(\d+)", text)
    if not found or not span:
        raise BenchError(f"the acquisition stand-in printed no start code (see {folder / 'acquire.log'})")
    return int(found[1]), int(span[1])


# ---------------------------------------------------------------- the lane deck

def lane_symbols(count):
    bits = sources.prbs7(3 * ((count + 1) // 2))
    return sources.bits_to_symbols(bits)[:count]


def run_lane(corner, start_code, symbols):
    folder = corner.folder
    (folder / "lane_start.vh").write_text(f"localparam START_CODE = {start_code};\n")
    rtl = [str(ROOT / "bench" / "parts" / "lane_logic.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compile_run(["iverilog", "-g2012", "-s", "lane_logic", "-I", str(folder), "-o", "lane_logic.vvp", *rtl], folder, "lane_logic_compile.log")
    stop = T_SYMBOL0 + LANE_WORDS * WORD_SYMBOLS * UI + 1.5e-9 + STOP_SKEW
    extra = int((stop - T_SYMBOL0) / UI) + 8 - len(symbols)
    pattern = list(symbols) + lane_symbols(len(symbols) + max(extra, 0))[len(symbols):]
    # d_cosim fills a Verilog vector from its most significant bit, so the lists run MSB first
    q = " ".join(f"q{index}" for index in range(11, -1, -1))
    sel = " ".join(f"sel{index}" for index in range(31, -1, -1))
    dsel = " ".join(f"dsel{index}" for index in range(31, -1, -1))
    body = "\n".join([
        ".include \"" + str(ROOT / "analog" / "lane.sp") + "\"",
        ".include \"" + str(ROOT / "bench" / "parts" / "channel.sp") + "\"",
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
        sources.driver_spice(pattern, T_SYMBOL0, "drive"),
        "Xchannel drive pad channel",
        sources.wck_spice(T_WCK0),
        sources.iref_spice("iref"),
        f"Vrstn rstn 0 PWL(0 0 {T_RESET:.4g} 0 {T_RESET + 20e-12:.4g} {corner.vdd})",
        control_sources(corner.vdd),
        lane_instance(),
        "* logic: deser, phase loop and checker in Icarus",
        f"Aadc [rstn ck2 {q}] [grstn gck2 g{q.replace(' ', ' g')}] logic_in",
        f"Alogic [grstn gck2 g{q.replace(' ', ' g')}] [{dsel.replace('dsel', 'gsel')}] logic",
        f"Adac [{dsel.replace('dsel', 'gsel')}] [{sel}] logic_out",
        f".model logic_in adc_bridge(in_low={0.5 * corner.vdd} in_high={0.5 * corner.vdd} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} t_rise=20p t_fall=20p)",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"lane_logic.vvp\"] delay=1e-12",
        "* A 3 ps step limit saves CPU. A 5 ps limit ended some runs with \"Timestep too small\".",
        ".control", f"tran 1p {stop:.4g} 0 3p", "rusage all", "set wr_singlescale", "set wr_vecnames",
        "wrdata lane.txt v(xlane.outp) v(xlane.outn) v(pad) v(xlane.ckd) v(xlane.ckdb) v(xlane.cke) v(xlane.ckeb)"
        " v(xlane.ckd_s0) v(xlane.ckdb_s0) v(xlane.cke_s) v(xlane.ckeb_s) i(vvdd) i(vvddq) v(wck0)",
        "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "lane", body)
    names = ["outp", "outn", "pad", "ckd", "ckdb", "cke", "ckeb", "ckd_s0", "ckdb_s0", "cke_s", "ckeb_s", "ivdd", "ivddq", "wck0"]
    waves = read_wrdata(folder / "lane.txt", names, stop=stop)
    log = folder / "logic.log"
    if not log.is_file():
        raise BenchError("the logic wrote no logic.log; d_cosim did not run it")
    return waves, parse_logic_log(log.read_text())


# ---------------------------------------------------------------- the lane bench

def bench_lane(corner):
    started = cpu_seconds()
    pulse_times, pulse_values, threshold, offset = measure_pulse(corner)
    peak = int(np.argmax(pulse_values))
    print(f"pulse_peak_mv = {pulse_values[peak] * 1e3:.2f}")
    print(f"pulse_peak_ps = {pulse_times[peak] * 1e12:.1f}")
    print(f"threshold_mv = {threshold * 1e3:.2f}")
    print(f"ctle_offset_mv = {offset * 1e3:.2f}")

    clock_ckd0, data_to_edge = measure_clock_delay(corner)
    print(f"clock_delay_code0_ps = {(clock_ckd0 - T_WCK0) % WCK_PERIOD * 1e12:.1f}")
    print(f"data_to_edge_ps = {data_to_edge * 1e12:.1f}")

    start_code, span = find_start_code(corner, pulse_times, pulse_values, threshold, clock_ckd0)
    print(f"start_code = {start_code}")
    print(f"start_lock_span = {span}")

    count = LANE_WORDS * WORD_SYMBOLS
    sent = lane_symbols(count + 64)
    waves, logic = run_lane(corner, start_code, sent[:count])

    decided, edges, cycle_times = decode_cycles(logic["cycles"])
    lag, score = align_by_correlation(decided, sent, largest_lag=48)
    updates = [word for word in logic["words"] if word["index"] >= 1]
    if not updates:
        raise BenchError("the loop never updated")
    first_update = updates[0]["time"]
    first = int(np.searchsorted(cycle_times, first_update, side="right"))
    errors, checked = count_symbol_errors(decided, sent, lag, first)
    last = logic["words"][-1]
    print(f"latency_symbols = {lag}")
    print(f"symbol_errors = {errors}")
    print(f"symbols_checked = {checked}")
    print(f"checker_symbol_errors = {last['symbol_errors']}")
    print(f"checker_symbols_checked = {last['symbols_checked']}")
    print(f"final_code = {last['code']}")
    agree = last["seeded"] == 1 and last["stuck"] == 0 and (errors == 0) == (last["symbol_errors"] == 0)
    print(f"checker_agrees = {int(agree)}")

    # eye at the CTLE output
    signal = waves["outp"] - waves["outn"]
    height, width, phase = eye_metrics(waves["time"], signal, np.array(sent[:count]), T_SYMBOL0)
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.3f}")
    print(f"eye_phase_ps = {phase * 1e12:.1f}")
    upper_centre, lower_centre = eye_centres(waves["time"], signal, np.array(sent[:count]), T_SYMBOL0, phase)
    print(f"threshold_error_upper_mv = {(threshold - upper_centre) * 1e3:.2f}")
    print(f"threshold_error_lower_mv = {(-threshold - lower_centre) * 1e3:.2f}")
    np.savez_compressed(corner.folder / "eye.npz", time=waves["time"], signal=signal, symbols=np.array(sent[:count]),
                        t_first=T_SYMBOL0)

    # every edge bit against the CTLE output at its own sampling instant
    half = corner.vdd / 2

    def clock_edges(*names):
        return sorted(t for name in names for t in rising_edges(waves["time"], waves[name], half) if t > T_RESET)

    data_edges = clock_edges("ckd_s0", "ckdb_s0")
    offset_index = match_samples(decided, np.interp(data_edges, waves["time"], signal), threshold)
    edge_faults_seen, edge_checks = 0, 0
    for name, label in [("cke_s", "even"), ("ckeb_s", "odd")]:
        edge_clock = np.array(clock_edges(name))
        bits, instants = [], []
        for index in range(first, len(decided)):
            sample = index + offset_index
            if not 0 <= sample < len(data_edges):
                continue
            after = edge_clock[(edge_clock > data_edges[sample]) & (edge_clock < data_edges[sample] + UI)]
            if after.size:
                bits.append(edges[index])
                instants.append(after[0])
        faults, checked, sampling_delay = edge_bit_faults(bits, instants=instants, times=waves["time"], signal=signal,
                                                          margin=EDGE_MARGIN)
        edge_faults_seen += faults
        edge_checks += checked
        print(f"edge_sampling_delay_{label}_ps = {sampling_delay * 1e12:.1f}")
    print(f"edge_bit_checks = {edge_checks}")
    print(f"edge_bit_faults = {edge_faults_seen}")

    # every interpolator output edge
    edge_fault_total = 0
    settle = T_RESET + 0.5e-9
    keep = waves["time"] > settle
    for name in ["ckd", "ckdb", "cke", "ckeb"]:
        edges_seen, faults = edge_faults(waves["time"][keep], waves[name][keep], half, WCK_PERIOD, 0.2 * WCK_PERIOD)
        print(f"pi_edges_{name} = {edges_seen}")
        edge_fault_total += faults
    print(f"pi_edge_faults = {edge_fault_total}")

    # energy over whole word clocks of traffic
    word_times = [word["time"] for word in logic["words"]]
    start, stop = word_times[1], word_times[-1]
    supply = -(corner.vdd * waves["ivdd"] + corner.vddq * waves["ivddq"])
    termination = corner.vddq * (corner.vddq - waves["pad"]) / (40 * corner.rfac)
    energy = energy_per_bit(waves["time"], supply - termination, start, stop)
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"energy_window_words = {len(word_times) - 2}")

    cpu = cpu_seconds() - started
    print(f"cpu_seconds = {cpu:.1f}")
    print(f"symbols_simulated = {count}")

    # A lane with symbol errors already fails its row. One without must also pass every check of its own
    # integrity, or its zero is not to be trusted and the run fails.
    failures = []
    if not agree:
        failures.append("the logic's checker disagrees with the bench's comparison")
    if edge_fault_total:
        failures.append(f"{edge_fault_total} missing or extra interpolator edges")
    if edge_faults_seen:
        failures.append(f"{edge_faults_seen} edge bits disagree with the CTLE output's sign at their own instants")
    if failures and errors == 0:
        raise BenchError("; ".join(failures))
    for failure in failures:
        print(f"measure.py lane: {failure}", file=sys.stderr)
