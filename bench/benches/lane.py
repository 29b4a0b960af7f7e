"""The lane bench: the model's tables at this corner, training on the model, then the transistor lane behind the
channel on the trained codes with seed-1 mismatch and the logic live in d_cosim."""

import json
import re
import sys
from pathlib import Path

import numpy as np

from benches.model import Figures, Model, parse_trained
from lib import lane_deck, tables
from lib.common import NUMBER, BenchError, compile_run, cpu_seconds
from lib.lane_constants import STOP_SKEW, T_RESET, T_SYMBOL0, T_WCK0, UI, WCK_PERIOD
from lib.margin_scan import CLOCKS, side_scan
from lib.measurements import (align_by_correlation, check_latency, code_excursion, count_symbol_errors,
                              decode_cycles, edge_bit_faults, edge_faults, eye_metrics, eye_middle, eye_openings,
                              levels_at_instants, match_samples, openings_at_instants, outer_crossings,
                              pairs_at_lag, parse_logic_log, rising_edges)
from lib.simulation import read_wrdata, run_ngspice
from parts import logic_load, sources

ROOT = Path(__file__).resolve().parents[2]

LANE_SEED = 1
WORD_SYMBOLS = 16
LANE_WORDS = 8
EDGE_MARGIN = 10e-3
# The interpolator's table takes every fourth code, which saves three quarters of its sweep.
PI_EVERY = 4
DATA_CLOCKS = {0: "ckd_s0", 1: "ckd_s1", 2: "ckdb_s0", 3: "ckdb_s1"}

# Level figures held between the model and the transistors: the figure's name, the name of the model's error and
# its unit. The worst error of each kind over the data clocks goes to the rows.
COMPARED = {
    "upper_centre": ("eye_centre_upper", "centre_error_upper", "mv"),
    "lower_centre": ("eye_centre_lower", "centre_error_lower", "mv"),
    "upper_height": ("eye_height_upper", "height_error_upper", "mv"),
    "lower_height": ("eye_height_lower", "height_error_lower", "mv"),
    "plus_top": ("level_plus_top", "outer_error_top", "mv"),
    "plus_bottom": ("level_plus_bottom", "level_error_plus_bottom", "mv"),
    "zero_top": ("level_zero_top", "level_error_zero_top", "mv"),
    "zero_bottom": ("level_zero_bottom", "level_error_zero_bottom", "mv"),
    "minus_top": ("level_minus_top", "level_error_minus_top", "mv"),
    "minus_bottom": ("level_minus_bottom", "outer_error_bottom", "mv"),
    "crossing": ("crossing", "crossing_error", "ps"),
    "crossing_rising": ("crossing_rising", "crossing_error_rising", "ps"),
    "crossing_falling": ("crossing_falling", "crossing_error_falling", "ps"),
}
SCALES = {"mv": 1e3, "ps": 1e12}


def lane_symbols(count):
    bits = sources.prbs7(3 * ((count + 1) // 2))
    return sources.bits_to_symbols(bits)[:count]


# ---------------------------------------------------------------- the lane deck's starting point

# Blocks and nets of the front end whose voltages the lane deck takes from the mismatched front end alone. iref is
# a port of the lane, so both decks name it at their top level.
SETTLED_BLOCKS = ("xref", "xbias", "xctle")
SETTLED_NETS = ("vref", "vthp", "vthn", "vbn", "outp", "outn")
SETTLED_PORTS = ("iref",)
# ngspice's echo prints six digits, which is 1 uV on these nodes
START_TOLERANCE = 1e-5


def operating_point(text):
    """The node voltages of an operating point in ngspice's ASCII raw format, by node name."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        names = lines.index("Variables:")
        values = lines.index("Values:")
    except (StopIteration, ValueError):
        raise BenchError("the operating point file is not an ASCII raw file") from None
    variables = [line.split() for line in lines[names + 1:names + 1 + count]]
    numbers = " ".join(lines[values + 1:]).split()
    if len(variables) != count or any(len(fields) != 3 for fields in variables) or len(numbers) != count + 1:
        raise BenchError(f"the operating point file does not hold {count} variables and their values")
    point = {}
    for (_, name, kind), value in zip(variables, numbers[1:]):
        if kind != "voltage":
            continue
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"the operating point of {name} cannot be read: {value!r}")
        node = (name[2:-1] if name.startswith("v(") and name.endswith(")") else name).lower()
        # A device's own nodes (n.xlane.xctle.n1#di) take no .ic, so the transient's operating point solves them.
        if "#" not in node:
            point[node] = float(value)
    if not point:
        raise BenchError("the operating point holds no node voltage")
    return point


def initial_conditions(point):
    return [f".ic v({node})={value:.12g}" for node, value in point.items()]


def lane_node(name, place="xlane"):
    """The lane deck's name for a node of the front-end deck that the start takes, None for one it leaves."""
    if name in SETTLED_PORTS:
        return name
    if name in SETTLED_NETS or ("." in name and name.split(".", 1)[0] in SETTLED_BLOCKS):
        return f"{place}.{name}"
    return None


def settled_start(lane_point, front_point):
    """The nominal lane's operating point with every node of the references, the bias and the CTLE taken from the
    mismatched front end's own. Returns the start and the lane nodes that came from the front end."""
    missing = [net for net in (*SETTLED_NETS, *SETTLED_PORTS) if net not in front_point]
    missing += [f"any node of {block}" for block in SETTLED_BLOCKS
                if not any(name.startswith(f"{block}.") for name in front_point)]
    if missing:
        raise BenchError(f"the front end's operating point lacks {', '.join(missing)}")
    taken = {}
    for name, value in front_point.items():
        node = lane_node(name)
        if node is None:
            continue
        if node not in lane_point:
            raise BenchError(f"the front end's node {name} would be {node} in the lane, which has no such node")
        taken[node] = value
    return {**lane_point, **taken}, list(taken)


def start_probes(nodes):
    """Control lines that print each node's voltage at the transient's first point."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"let start{index} = v({node})[0]", f"echo START {node} $&start{index}"]
    return lines


def check_start(text, wanted, tolerance=START_TOLERANCE):
    """Refuse a lane deck whose log does not show every wanted node at its initial condition at time zero."""
    if not wanted:
        raise BenchError("no node of the start to check")
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "START":
            continue
        if len(fields) != 3 or not re.fullmatch(NUMBER, fields[2]):
            raise BenchError(f"the lane deck's start line cannot be read: {line[:80]!r}")
        if fields[1] in found:
            raise BenchError(f"the lane deck prints the start of {fields[1]} twice")
        found[fields[1]] = float(fields[2])
    for node, value in wanted.items():
        if node not in found:
            raise BenchError(f"the lane deck prints no start for {node}")
        if abs(found[node] - value) > tolerance:
            raise BenchError(f"{node} starts at {found[node] * 1e3:.3f} mV in the lane deck, not at its initial "
                             f"condition of {value * 1e3:.3f} mV")
    return len(wanted)


def front_end_deck(corner, registers, pad):
    """The front end alone, as the tables measure it, on the lane's register codes with the pad held at `pad` volts,
    and an operating point written as ASCII raw."""
    controls = lane_deck.control_sources(corner.vdd, **registers)
    own = {line.split()[0].lower() for line in controls.splitlines()}
    lines = [line.strip() for line in tables.front_end(corner, f"Vpad pad 0 {pad:.12g}")
             if line.split()[0].lower() not in own]
    return "\n".join([*lines, controls, ".control", "op", "set filetype=ascii", "write front_end_op.raw",
                      "echo ANALYSIS_END DONE", ".endc"])


def front_end_point(corner, registers, pad):
    """The front end's own operating point with the corner's mismatch, which draws each device as in the lane."""
    run_ngspice(corner, "front_end_op", front_end_deck(corner, registers, pad))
    return operating_point((corner.folder / "front_end_op.raw").read_text())


# ---------------------------------------------------------------- the lane deck

def run_lane(corner, trained, symbols, figures, stop=None):
    """The whole lane on the trained codes, the loop live from the trained interpolator code."""
    folder = corner.folder
    (folder / "lane_start.vh").write_text(f"localparam START_CODE = {int(trained['code'])};\n")
    rtl = [str(ROOT / "bench" / "parts" / "lane_logic.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    compile_run(["iverilog", "-g2012", "-s", "lane_logic", "-I", str(folder), "-o", "lane_logic.vvp", *rtl], folder,
                "lane_logic_compile.log")
    if stop is None:
        stop = T_SYMBOL0 + LANE_WORDS * WORD_SYMBOLS * UI + 1.5e-9 + STOP_SKEW
    extra = int((stop - T_SYMBOL0) / UI) + 8 - len(symbols)
    pattern = list(symbols) + lane_symbols(len(symbols) + max(extra, 0))[len(symbols):]
    metered, meters = lane_deck.metered_lane((ROOT / "analog" / "lane.sp").read_text())
    trims = [int(trained[f"trim{slicer}"]) for slicer in range(6)]
    registers = {"vref_code": int(trained["vref_code"]), "scale_code": int(trained["scale"]), "trim_codes": trims}
    circuit = [
        metered,
        ".include \"" + str(ROOT / "bench" / "parts" / "channel.sp") + "\"",
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
        sources.driver_spice(pattern, T_SYMBOL0, "drive"),
        "Xchannel drive pad channel",
        sources.wck_spice(T_WCK0),
        sources.iref_spice("iref"),
        f"Vrstn rstn 0 PWL(0 0 {T_RESET:.4g} 0 {T_RESET + 20e-12:.4g} {corner.vdd})",
        lane_deck.lane_instance("lane_metered"),
        logic_load.logic_load(vdd=corner.vdd)]

    # The whole mismatched lane finds no operating point at ss_hot, even with the nominal one as a nodeset. So an .ic
    # holds every node at the nominal lane's point (sel at the start code), and the references, bias and CTLE at the
    # mismatched front end's own, and the transient's operating point solves only the devices' internal nodes. We
    # avoid uic, which starts those nodes at 0 V: the kick took vref 10 ns to recover (Design failures, Lane bench).
    start_sel = lane_deck.sel_from_code(int(trained["code"]))
    run_ngspice(corner, "lane_op", "\n".join([
        *circuit, lane_deck.control_sources(corner.vdd, start_code_sel=start_sel, **registers),
        ".control", "op", "set filetype=ascii", "write lane_op.raw", "echo ANALYSIS_END DONE", ".endc"]), nominal=True)
    lane_point = operating_point((folder / "lane_op.raw").read_text())
    if "pad" not in lane_point:
        raise BenchError("the nominal lane's operating point has no pad voltage")
    front_started = cpu_seconds()
    front_point = front_end_point(corner, registers, lane_point["pad"])
    figures["cpu_front_end_op_s"] = cpu_seconds() - front_started
    start, settled = settled_start(lane_point, front_point)

    # d_cosim fills a Verilog vector from its most significant bit, so the lists run MSB first
    q = " ".join(f"q{index}" for index in range(11, -1, -1))
    sel = " ".join(f"sel{index}" for index in range(31, -1, -1))
    dsel = " ".join(f"dsel{index}" for index in range(31, -1, -1))
    clocks = ["ckd", "ckdb", "cke", "ckeb", "ckd_s0", "ckd_s1", "ckdb_s0", "ckdb_s1", "cke_s", "ckeb_s"]
    currents = [meter.vector for meter in meters]
    body = "\n".join([
        *circuit, lane_deck.control_sources(corner.vdd, **registers), *initial_conditions(start),
        "* logic: deser, phase loop and checker in Icarus",
        f"Aadc [rstn ck2 {q}] [grstn gck2 g{q.replace(' ', ' g')}] logic_in",
        f"Alogic [grstn gck2 g{q.replace(' ', ' g')}] [{dsel.replace('dsel', 'gsel')}] logic",
        f"Adac [{dsel.replace('dsel', 'gsel')}] [{dsel}] logic_out",
        "* sel holds the start code at the operating point, where the logic has not yet driven its outputs",
        *(f"Bsel{index} sel{index} 0 V = time < 5p ? {corner.vdd if (start_sel >> index) & 1 else 0} : v(dsel{index})"
          for index in range(32)),
        f".model logic_in adc_bridge(in_low={0.5 * corner.vdd} in_high={0.5 * corner.vdd} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} t_rise=20p t_fall=20p)",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"lane_logic.vvp\"] delay=1e-12",
        "* A 3 ps step limit saves CPU. A 5 ps limit ended some runs with \"Timestep too small\".",
        ".control", f"tran 1p {stop:.4g} 0 3p", "rusage all", *start_probes(settled),
        "set wr_singlescale", "set wr_vecnames",
        "wrdata lane.txt v(xlane.outp) v(xlane.outn) v(pad) v(xlane.vref) "
        + " ".join(f"v(xlane.{name})" for name in clocks) + " i(vvdd) i(vvddq) v(wck0) " + " ".join(currents),
        "echo ANALYSIS_END DONE", ".endc"])
    # ngspice ignores an .ic on a misspelt node inside a subcircuit without a warning
    check_start(run_ngspice(corner, "lane", body), {node: start[node] for node in settled})
    names = ["outp", "outn", "pad", "vref", *clocks, "ivdd", "ivddq", "wck0", *(meter.source for meter in meters)]
    waves = read_wrdata(folder / "lane.txt", names, stop=stop)
    log = folder / "logic.log"
    if not log.is_file():
        raise BenchError("the logic wrote no logic.log; d_cosim did not run it")
    return waves, parse_logic_log(log.read_text()), meters


# ---------------------------------------------------------------- vref over the compared symbols

def window_mean(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    inside = (times > start) & (times < stop)
    edges = np.concatenate([[start], times[inside], [stop]])
    levels = np.concatenate([[np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]])
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(edges)) / (stop - start))


def reference_drift(times, values, first, stop, delay, word=WORD_SYMBOLS, t_first=T_SYMBOL0):
    """A waveform's mean over sent symbols first to stop - 1, and its mean over the last word of them minus its mean
    over the first word. Each symbol spans the UI centred `delay` after its launch."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.size < 2 or values.shape != times.shape:
        raise BenchError("vref: waveform missing or garbled")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)) or np.any(np.diff(times) < 0):
        raise BenchError("vref: the waveform is not finite or its time does not rise")
    if not np.isfinite(delay):
        raise BenchError(f"vref: the sampling delay {delay!r} is not a number")
    if stop - first < 2 * word:
        raise BenchError(f"vref: {stop - first} compared symbols do not hold two separate words of {word}")

    def mean(begin, end):
        start, finish = (t_first + symbol * UI + delay - UI / 2 for symbol in (begin, end))
        if start < times[0] or finish > times[-1]:
            raise BenchError(f"vref: symbols {begin} to {end - 1} lie outside the waveform")
        return window_mean(times, values, start, finish)

    return mean(first, stop), mean(stop - word, stop) - mean(first, first + word)


# ---------------------------------------------------------------- training on the model

def train_on_model(corner, figures, table_folder, symbols):
    """The real logic trained on the model from reset, and the model's CTLE output and its loop's phases on the
    lane's own pattern."""
    started = cpu_seconds()
    # The lane runs the model for some 20 000 symbols, so its build is not worth optimising.
    model = Model(corner.folder, table_folder, optimised=False)

    def report(trained):
        figures["train_reached"] = int(trained["reached"])
        for key in ["words", "code", "vref_code", "scale", "flags", "cal_fail", *(f"trim{s}" for s in range(6))]:
            figures[f"trained_{key}"] = int(trained[key])
        figures["trained_vref_error_mv"] = trained["vref_error_mv"]
        figures["cpu_training_s"] = cpu_seconds() - started

    # A lane that does not train has no codes to run on, but the codes it stopped on are still printed.
    try:
        times, signal, trained, loop = model.eye(symbols, "model_eye")
    except BenchError:
        log = corner.folder / "model_eye.log"
        if log.is_file():
            try:
                report(parse_trained(log.read_text()))
            except BenchError:
                pass
        raise
    report(trained)
    return trained, times, signal, loop


# ---------------------------------------------------------------- the model against the transistors

def model_loop_figures(loop, times, signal, symbols):
    """The model's eye middle, its loop's phase of each data clock taken into the UI around that middle, the worst
    distance between them, the smaller opening at the loop's phase and the code's walk over the pattern."""
    scan = side_scan(times, signal, symbols, 0.0, loop)
    distances = [(scan["loop"][clock] - scan["middle"]) * 1e12 for clock in CLOCKS]
    figures = {"model_eye_middle_ps": scan["middle"] * 1e12}
    figures.update({f"model_loop_phase_{clock}_ps": scan["loop"][clock] * 1e12 for clock in CLOCKS})
    figures["model_loop_phase_error_ps"] = tables.worst_signed(distances)
    figures["model_loop_opening_mv"] = scan["opening"] * 1e3
    figures["model_loop_code_span"] = loop["code_high"] - loop["code_low"]
    return figures


def clock_levels(instants, times, signal, symbols, t_first, middle, read_first=None):
    """Levels, eyes and outer crossings of one waveform at one data clock's instants, the crossings taken on the
    boundaries into the symbols that clock samples."""
    levels = levels_at_instants(instants, times, signal, symbols, t_first, middle, read_first=read_first)
    first = t_first if read_first is None else read_first
    crossings = outer_crossings(times, signal, symbols, first, middle, later=levels["symbols"])
    levels.update(crossing=crossings["both"], crossing_rising=crossings["rising"],
                  crossing_falling=crossings["falling"], crossings_rising=crossings["rising_count"],
                  crossings_falling=crossings["falling_count"])
    return levels


def model_errors(measured, modelled):
    """The model's figure minus the transistors' for every compared kind."""
    missing = [kind for kind in COMPARED if kind not in measured or kind not in modelled]
    if missing:
        raise BenchError(f"the model's comparison lacks {', '.join(missing)}")
    return {kind: modelled[kind] - measured[kind] for kind in COMPARED}


def worst_model_errors(errors):
    """The worst signed model error of each kind over the data clocks, from {clock: {kind: error}}."""
    if not errors:
        raise BenchError("no data clock to compare the model on")
    kinds = set(next(iter(errors.values())))
    if not kinds or any(set(own) != kinds for own in errors.values()):
        raise BenchError("the data clocks' model errors do not cover the same kinds")
    return {kind: tables.worst_signed([own[kind] for own in errors.values()]) for kind in sorted(kinds)}


# ---------------------------------------------------------------- the lane bench

def bench_lane(corner):
    started = cpu_seconds()
    corner.seed = LANE_SEED
    folder = corner.folder
    figures = Figures()
    figures["mismatch_seed"] = LANE_SEED
    count = LANE_WORDS * WORD_SYMBOLS
    sent = lane_symbols(count + 64)

    # tables at this corner, transistors with seed-1 mismatch
    table_folder = folder / "tables"
    table_figures = tables.write_tables(corner, table_folder, pi_every=PI_EVERY)
    (folder / "tables.json").write_text(json.dumps(table_figures, indent=1, default=float))
    figures["pi_every"] = PI_EVERY
    figures["pulse_peak_ps"] = table_figures["pulse_peak_ps"]
    figures["pad_mid_mv"] = table_figures["pad_mid_mv"]
    figures["cpu_tables_s"] = cpu_seconds() - started

    # training on the model, and the model's eye on the same pattern and codes
    trained, model_times, model_signal, model_loop = train_on_model(corner, figures, table_folder, sent[:count])

    # each slicer's own threshold at its working level, transistors
    trims = [int(trained[f"trim{slicer}"]) for slicer in range(6)]
    pad_mid = table_figures["pad_mid_mv"] * 1e-3
    thresholds, levels, scale_threshold = tables.working_thresholds(corner, trims, int(trained["vref_code"]),
                                                                    int(trained["scale"]), pad_mid)
    figures["threshold_mv"] = scale_threshold * 1e3
    for slicer in range(6):
        figures[f"slicer{slicer}_threshold_mv"] = thresholds[slicer] * 1e3

    # the transistor lane on the trained codes
    lane_started = cpu_seconds()
    waves, logic, meters = run_lane(corner, trained, sent[:count], figures)
    figures["cpu_lane_deck_s"] = cpu_seconds() - lane_started - figures["cpu_front_end_op_s"]

    # symbols, counted by the bench and by the logic's checker
    decided, edges, cycle_times = decode_cycles(logic["cycles"])
    lag, score = align_by_correlation(decided, sent, largest_lag=48)
    figures["latency_symbols"] = lag
    figures["correlation"] = score
    expected, _ = check_latency(lag, cycle_times[0], table_figures["pulse_peak_ps"] * 1e-12)
    figures["latency_expected_symbols"] = expected
    updates = [word for word in logic["words"] if word["index"] >= 1]
    if not updates:
        raise BenchError("the loop never updated")
    first = int(np.searchsorted(cycle_times, updates[0]["time"], side="right"))
    errors, checked = count_symbol_errors(decided, sent, lag, first)
    start, stop = pairs_at_lag(decided, sent, lag, first)
    last = logic["words"][-1]
    figures["symbol_errors"] = errors
    figures["symbols_checked"] = checked
    figures["checker_symbol_errors"] = last["symbol_errors"]
    figures["checker_symbols_checked"] = last["symbols_checked"]
    figures["start_code"] = int(trained["code"])
    figures["final_code"] = last["code"]
    figures["code_excursion"] = code_excursion([word["code"] for word in logic["words"]], int(trained["code"]))
    agree = last["seeded"] == 1 and last["stuck"] == 0 and (errors == 0) == (last["symbol_errors"] == 0)
    figures["checker_agrees"] = int(agree)

    # vref over the compared symbols, and against the pad's mid level from this point's own tables
    vref, drift = reference_drift(waves["time"], waves["vref"], start + lag, stop + lag,
                                  table_figures["pulse_peak_ps"] * 1e-12)
    figures["vref_lane_mv"] = vref * 1e3
    figures["vref_drift_mv"] = drift * 1e3
    figures["vref_minus_pad_mid_mv"] = vref * 1e3 - table_figures["pad_mid_mv"]

    # eyes at the CTLE output, transistors and model, by the same definition on the same symbols
    signal = waves["outp"] - waves["outn"]
    symbols = np.array(sent[:count])
    height, width, phase = eye_metrics(waves["time"], signal, symbols, T_SYMBOL0)
    figures["eye_height_mv"] = height * 1e3
    figures["eye_width_ui"] = width
    figures["eye_phase_ps"] = phase * 1e12
    middle = eye_middle(*eye_openings(waves["time"], signal, symbols, T_SYMBOL0))
    figures["eye_middle_ps"] = middle * 1e12
    model_height, model_width, model_phase = eye_metrics(model_times, model_signal, symbols, 0.0)
    figures["model_eye_height_mv"] = model_height * 1e3
    figures["model_eye_width_ui"] = model_width
    figures["model_eye_phase_ps"] = model_phase * 1e12
    figures["model_eye_error_signed_pct"] = 100 * (model_height - height) / height
    figures["model_eye_error_pct"] = abs(figures["model_eye_error_signed_pct"])
    figures.update(model_loop_figures(model_loop, model_times, model_signal, symbols))
    np.savez_compressed(folder / "eye.npz", time=waves["time"], signal=signal, symbols=symbols, t_first=T_SYMBOL0,
                        model_time=model_times, model_signal=model_signal)

    # the loop's own sampling instants: the opening there, its distance from the eye's middle and each data
    # slicer's threshold against its own eye's centre at its own clock's instants
    half = corner.vdd / 2

    def clock_edges(*names):
        return sorted(t for name in names for t in rising_edges(waves["time"], waves[name], half) if t > T_RESET)

    after_update = updates[0]["time"]
    data_instants = [t for t in clock_edges("ckd_s0", "ckdb_s0") if t > after_update]
    at_loop = openings_at_instants(data_instants, waves["time"], signal, symbols, T_SYMBOL0, middle)
    figures["loop_opening_mv"] = at_loop["smaller"] * 1e3
    for clock in ["ckd_s0", "ckdb_s0"]:
        own = openings_at_instants([t for t in clock_edges(clock) if t > after_update], waves["time"], signal,
                                   symbols, T_SYMBOL0, middle)
        figures[f"loop_phase_{clock[:-3]}_ps"] = own["phase"] * 1e12
    distances = [figures[f"loop_phase_{clock}_ps"] - middle * 1e12 for clock in ["ckd", "ckdb"]]
    figures["loop_phase_error_ps"] = tables.worst_signed(distances)
    errors_by_side = {"upper": [], "lower": []}
    for slicer, clock in DATA_CLOCKS.items():
        own = openings_at_instants([t for t in clock_edges(clock) if t > after_update], waves["time"], signal,
                                   symbols, T_SYMBOL0, middle)
        side = "upper" if slicer % 2 == 0 else "lower"
        error = thresholds[slicer] - own[f"{side}_centre"]
        figures[f"slicer{slicer}_threshold_error_mv"] = error * 1e3
        errors_by_side[side].append(error)
    figures["threshold_error_upper_mv"] = tables.worst_signed(errors_by_side["upper"]) * 1e3
    figures["threshold_error_lower_mv"] = tables.worst_signed(errors_by_side["lower"]) * 1e3

    # every edge bit against the CTLE output at its own sampling instant
    data_edges = clock_edges("ckd_s0", "ckdb_s0")
    offset_index = match_samples(decided, np.interp(data_edges, waves["time"], signal), scale_threshold)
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
        faults, checked_bits, sampling_delay = edge_bit_faults(bits, instants=instants, times=waves["time"],
                                                               signal=signal, margin=EDGE_MARGIN)
        edge_faults_seen += faults
        edge_checks += checked_bits
        figures[f"edge_sampling_delay_{label}_ps"] = sampling_delay * 1e12
    figures["edge_bit_checks"] = edge_checks
    figures["edge_bit_faults"] = edge_faults_seen

    # every interpolator output edge
    edge_fault_total = 0
    keep = waves["time"] > T_RESET + 0.5e-9
    for name in ["ckd", "ckdb", "cke", "ckeb"]:
        edges_seen, faults = edge_faults(waves["time"][keep], waves[name][keep], half, WCK_PERIOD, 0.2 * WCK_PERIOD)
        figures[f"pi_edges_{name}"] = edges_seen
        edge_fault_total += faults
    figures["pi_edge_faults"] = edge_fault_total

    # energy by block over whole word clocks of traffic, the termination on its own source
    word_times = [word["time"] for word in logic["words"]]
    energy = lane_deck.block_energy(waves, meters, corner.vdd, corner.vddq, word_times[1], word_times[-1])
    for block, value in energy.blocks.items():
        if block != "pad":
            figures[f"energy_{block}_pj_per_bit"] = value * 1e12
    figures["termination_pj_per_bit"] = energy.termination * 1e12
    figures["supplies_pj_per_bit"] = energy.total * 1e12
    figures["energy_pj_per_bit"] = energy.lane * 1e12
    figures["energy_window_words"] = len(word_times) - 2

    # the model against the transistors at each data clock's own instants, the model read at the same phases
    errors = {}
    for clock in ["ckd_s0", "ckdb_s0"]:
        name = clock[:-3]
        instants = [t for t in clock_edges(clock) if t > after_update]
        measured = clock_levels(instants, waves["time"], signal, symbols, T_SYMBOL0, middle)
        modelled = clock_levels(instants, model_times, model_signal, symbols, T_SYMBOL0, middle, read_first=0.0)
        errors[name] = model_errors(measured, modelled)
        figures[f"level_samples_{name}"] = measured["count"]
        figures[f"crossings_rising_{name}"] = measured["crossings_rising"]
        figures[f"crossings_falling_{name}"] = measured["crossings_falling"]
        for kind, (figure, error, unit) in COMPARED.items():
            figures[f"{figure}_{name}_{unit}"] = measured[kind] * SCALES[unit]
            figures[f"model_{figure}_{name}_{unit}"] = modelled[kind] * SCALES[unit]
            figures[f"model_{error}_{name}_{unit}"] = errors[name][kind] * SCALES[unit]
    for kind, worst in worst_model_errors(errors).items():
        _, error, unit = COMPARED[kind]
        figures[f"model_{error}_{unit}"] = worst * SCALES[unit]

    figures["symbols_simulated"] = count
    figures["cpu_seconds"] = cpu_seconds() - started
    (folder / "figures.json").write_text(json.dumps({"corner": corner.name, "tables": table_figures,
                                                     "lane": dict(figures)}, indent=1, default=float))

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
