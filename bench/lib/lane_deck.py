"""Deck pieces that several lane benches share: register sources, the lane instance, supply meters and timing decks."""

from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lib import mismatch
from lib.common import BenchError
from lib.lane_constants import (CODES, SCALE_CODE_DEFAULT, STOP_SKEW, T_RESET, T_SYMBOL0, T_WCK0, TRIM_ZERO, UI,
                                VREF_CODE_DEFAULT, WCK_PERIOD)
from lib.measurements import energy_per_bit, rising_edges
from lib.simulation import read_wrdata, run_ngspice
from parts import sources

ROOT = Path(__file__).resolve().parents[2]


def control_sources(vdd, start_code_sel=None, vref_code=VREF_CODE_DEFAULT, scale_code=SCALE_CODE_DEFAULT, park=0, zero=0,
                    trim_codes=None):
    """Static register bits as DC sources at CMOS levels, with one trim code a slicer (slicer 0 first)."""
    if trim_codes is None:
        trim_codes = [TRIM_ZERO] * 6
    trim_codes = list(trim_codes)
    if len(trim_codes) != 6:
        raise BenchError(f"the lane has six slicer trims, {len(trim_codes)} codes were given")
    for slicer, code in enumerate(trim_codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 128:
            raise BenchError(f"trim code {code!r} of slicer {slicer} is not a 7-bit code")

    lines = []

    def bit(net, value):
        lines.append(f"V{net} {net} 0 {vdd if value else 0}")

    for index in range(6):
        bit(f"vref_code{index}", (vref_code >> index) & 1)
    for index in range(4):
        bit(f"scale{index}", (scale_code >> index) & 1)
    for slicer, code in enumerate(trim_codes):
        for index in range(7):
            bit(f"trim{slicer}_{index}", (int(code) >> index) & 1)
    bit("park", park)
    bit("zero", zero)
    if start_code_sel is not None:
        for index in range(32):
            bit(f"sel{index}", (start_code_sel >> index) & 1)
    return "\n".join(lines)


def lane_instance(cell="lane"):
    sel = " ".join(f"sel{index}" for index in range(31, -1, -1))
    vref = " ".join(f"vref_code{index}" for index in range(5, -1, -1))
    scale = " ".join(f"scale{index}" for index in range(3, -1, -1))
    trims = " ".join(f"trim{slicer}_{index}" for slicer in range(6) for index in range(6, -1, -1))
    q = " ".join(f"q{index}" for index in range(11, -1, -1))
    return (f"Xlane pad wck0 wck90 wck180 wck270 iref {sel} rstn park zero {vref} {scale} {trims} {q} ck2 avdd avddq 0 {cell}")


def sel_from_code(code):
    """The registered unit-select bus for an interpolator code, as the logic decodes it."""
    gray = [0b00, 0b01, 0b11, 0b10]
    quadrant, rest = divmod(code % CODES, 16)
    word = 0
    for unit in range(16):
        phase = (quadrant + (1 if unit < rest else 0)) % 4
        word |= gray[phase] << (2 * unit)
    return word


# ---------------------------------------------------------------- supply meters

SUPPLIES = ("vdd", "vddq")

# terminals that come before the value or model, by element letter
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
                 "e": 4, "g": 4, "n": 4, "m": 4}


class Meter(NamedTuple):
    block: str
    supply: str
    source: str
    vector: str


def port_names(header):
    """Ports of a .subckt statement, lower case, up to its parameters."""
    names = []
    for token in header.tokens[2:]:
        if token.text.lower() == "params:" or mismatch.is_parameter(token.text):
            break
        names.append(token.text.lower())
    return names


def block_ports(folder=ROOT / "analog"):
    """The ports of every subcircuit defined in the folder's SPICE files, by subcircuit name."""
    ports = {}
    for path in sorted(Path(folder).glob("*.sp")):
        for item in mismatch.split(path.read_text(), path.name):
            if not isinstance(item, mismatch.Statement) or item.keyword != ".subckt":
                continue
            if len(item.tokens) < 2:
                raise BenchError(f"{item.where}: .subckt without a name")
            key = item.tokens[1].text.lower()
            if key in ports:
                raise BenchError(f"{item.where}: subcircuit {key} is defined twice in {folder}")
            ports[key] = port_names(item)
    return ports


def lane_subcircuit(items, source):
    """The header, body and .ends of the one lane subcircuit among parsed statements."""
    starts = [index for index, item in enumerate(items) if isinstance(item, mismatch.Statement)
              and item.keyword == ".subckt" and len(item.tokens) > 1 and item.tokens[1].text.lower() == "lane"]
    if len(starts) != 1:
        raise BenchError(f"{source} defines the subcircuit lane {len(starts)} times, not once")
    start = starts[0]
    for end in range(start + 1, len(items)):
        item = items[end]
        if not isinstance(item, mismatch.Statement):
            continue
        if item.keyword in (".subckt", ".end"):
            raise BenchError(f"{item.where}: {item.keyword} inside the subcircuit lane")
        if item.keyword == ".ends":
            if len(item.tokens) > 1 and item.tokens[1].text.lower() != "lane":
                raise BenchError(f"{item.where}: .ends {item.tokens[1].text} closes the subcircuit lane")
            return items[start], items[start + 1:end], item
    raise BenchError(f"{items[start].where}: the subcircuit lane has no .ends")


def metered_lane(text, ports=None, name="lane_metered", instance="xlane", source="analog/lane.sp"):
    """A copy of the lane subcircuit, with the same ports, in which every block draws vdd and vddq through 0 V
    sources of its own.

    Supply pins are the ports named vdd or vddq on each block's own .subckt line (`ports`, read from analog/*.sp
    by default). A block placed once is named after its subcircuit, one placed several times after its instance.
    Elements of the lane itself on a supply are metered as the block lane. Returns the text and one Meter a block
    and supply, whose vector is the current that wrdata writes with the copy placed as `instance`."""
    if ports is None:
        ports = block_ports()
    ports = {key.lower(): [pin.lower() for pin in pins] for key, pins in ports.items()}
    header, body, ends = lane_subcircuit(mismatch.split(text, source), source)
    lane_ports = port_names(header)
    missing = [supply for supply in SUPPLIES if supply not in lane_ports]
    if missing:
        raise BenchError(f"{header.where}: the lane has no port {', '.join(missing)}")

    statements = [item for item in body if isinstance(item, mismatch.Statement)]
    nets = {token.text.lower() for item in [header, *statements] for token in item.tokens[1:]}
    elements = Counter(item.name.lower() for item in statements if item.keyword[:1] != ".")
    twice = sorted(element for element, count in elements.items() if count > 1)
    if twice:
        raise BenchError(f"{header.where}: the lane names {', '.join(twice)} more than once")
    placed = Counter(mismatch.subcircuit_of(item).text.lower() for item in statements if item.keyword[:1] == "x")
    owners = {"lane": "the lane's own elements"}
    meters = {}

    def meter(block, supply, item):
        if (block, supply) not in meters:
            net = f"{supply}_{block}"
            source_name = f"Vmeter_{block}_{supply}"
            if net in nets or source_name.lower() in elements:
                raise BenchError(f"{item.where}: the meter of {block} on {supply} would reuse the name {net} "
                                 f"or {source_name}")
            meters[(block, supply)] = (net, Meter(block, supply, source_name, f"i(v.{instance}.{source_name.lower()})"))
        return meters[(block, supply)][0]

    rewritten = []
    for item in body:
        if not isinstance(item, mismatch.Statement):
            rewritten.append(item)
            continue
        letter = item.keyword[:1]
        changes = []
        if letter == "x":
            cell = mismatch.subcircuit_of(item)
            key = cell.text.lower()
            block = key if placed[key] == 1 else item.name.lower()[1:]
            if not block:
                raise BenchError(f"{item.where}: the instance {item.name} has no name to meter it by")
            if block in owners:
                raise BenchError(f"{item.where}: {item.name} would be metered as {block}, which {owners[block]} "
                                 "already is")
            owners[block] = item.name
            nodes = item.tokens[1:item.tokens.index(cell)]
            if key not in ports:
                raise BenchError(f"{item.where}: {item.name} places {key}, which no block file defines, "
                                 "so its supply pins cannot be found")
            pins = ports[key]
            if len(pins) != len(nodes):
                raise BenchError(f"{item.where}: {item.name} connects {len(nodes)} nets to {key}, "
                                 f"whose .subckt line has {len(pins)} ports")
            if not any(pin in SUPPLIES for pin in pins):
                raise BenchError(f"{item.where}: {item.name} places {key}, whose .subckt line has no vdd or vddq port")
            for pin, node in zip(pins, nodes):
                net = node.text.lower()
                if pin in SUPPLIES and net not in SUPPLIES:
                    raise BenchError(f"{item.where}: {item.name} has its {pin} pin on {node.text}, "
                                     "not on the lane's vdd or vddq")
                if net in SUPPLIES and pin not in SUPPLIES:
                    raise BenchError(f"{item.where}: {item.name} has the lane's {net} on its pin {pin}, "
                                     "which is no supply pin")
                if net in SUPPLIES:
                    changes.append((node, meter(block, net, item)))
        elif letter == ".":
            if item.keyword in (".include", ".inc", ".lib"):
                raise BenchError(f"{item.where}: {item.keyword} inside the lane hides what sits on its supplies")
        else:
            count = ELEMENT_NODES.get(letter)
            on_supply = [token for token in item.tokens[1:] if token.text.lower() in SUPPLIES]
            if count is None and on_supply:
                raise BenchError(f"{item.where}: {item.name} is on a lane supply, and its terminals cannot be "
                                 "told from its other fields")
            if count is not None:
                if len(item.tokens) <= count:
                    raise BenchError(f"{item.where}: {item.name} needs {count} terminals")
                changes += [(node, meter("lane", node.text.lower(), item))
                            for node in item.tokens[1:count + 1] if node.text.lower() in SUPPLIES]
        lines = list(item.lines)
        # right to left, so that earlier tokens on a line keep their columns
        for token, net in sorted(changes, key=lambda change: (change[0].line, change[0].start), reverse=True):
            mismatch.replace_token(lines, token, net)
        rewritten.extend(lines)

    if not meters:
        raise BenchError(f"{header.where}: nothing in the lane is on vdd or vddq")
    top = list(header.lines)
    mismatch.replace_token(top, header.tokens[1], name)
    bottom = list(ends.lines)
    if len(ends.tokens) > 1:
        mismatch.replace_token(bottom, ends.tokens[1], name)
    else:
        bottom[-1] = f"{bottom[-1].rstrip()} {name}"
    sources_text = [f"{meter.source} {meter.supply} {net} 0" for net, meter in meters.values()]
    lines = [*top, "", "* supply meters", *sources_text, *rewritten, *bottom]
    return "\n".join(lines) + "\n", [meter for _, meter in meters.values()]


@dataclass
class BlockEnergy:
    """Energies in joules a bit: each block on its own sources, the supply sources and the termination."""
    blocks: dict
    total: float
    termination: float
    lane: float


def block_energy(waves, meters, vdd, vddq, start, stop, termination=("pad", "vddq"), tolerance=0.01):
    """Energy a bit of every block over [start, stop], from meter currents keyed by source name and the supply
    currents ivdd and ivddq (as ngspice signs a source's current). The blocks must add up to the supplies."""
    levels = {}
    for supply, level in zip(SUPPLIES, (vdd, vddq)):
        if isinstance(level, bool) or not isinstance(level, (int, float)) or not np.isfinite(level) or level <= 0:
            raise BenchError(f"the {supply} level {level!r} is not a positive number")
        levels[supply] = float(level)
    if not meters:
        raise BenchError("no supply meters were given")
    if "time" not in waves:
        raise BenchError("the waveforms have no time")
    time = np.asarray(waves["time"], dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise BenchError("the waveforms' time is not a rising run of numbers")

    def column(name):
        if name not in waves:
            raise BenchError(f"no waveform of {name}")
        try:
            values = np.asarray(waves[name], dtype=float)
        except (TypeError, ValueError):
            raise BenchError(f"the waveform of {name} is not numeric") from None
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise BenchError(f"the waveform of {name} does not match the time points or is not finite")
        return values

    total = energy_per_bit(time, -(levels["vdd"] * column("ivdd") + levels["vddq"] * column("ivddq")), start, stop)
    if not total > 0:
        raise BenchError(f"the supplies deliver {total * 1e12:.4f} pJ/bit, no power")

    energies = {}
    for meter in meters:
        block, supply, source = meter[:3]
        if supply not in levels:
            raise BenchError(f"the meter {source} is on {supply!r}, not on vdd or vddq")
        if (block, supply) in energies:
            raise BenchError(f"{block} has two meters on {supply}")
        energies[(block, supply)] = energy_per_bit(time, levels[supply] * column(source), start, stop)
    if tuple(termination) not in energies:
        raise BenchError(f"no meter of {termination[0]} on {termination[1]}, the termination")
    pad = energies[tuple(termination)]
    blocks = {}
    for (block, _), energy in energies.items():
        blocks[block] = blocks.get(block, 0.0) + energy

    added = sum(blocks.values())
    if abs(added - total) > tolerance * total:
        raise BenchError(f"the blocks add up to {added * 1e12:.4f} pJ/bit and the supplies give "
                         f"{total * 1e12:.4f} pJ/bit, {abs(added - total) / total:.2%} apart")
    return BlockEnergy(blocks, total, pad, total - pad)


# ---------------------------------------------------------------- timing tables from transistors

def measure_pulse(corner, symbols_before=24, symbols_after=32, symbols_step=16):
    """The pad's and the CTLE output's response to one +1 symbol among middle-level ones, then to a step to +1,
    through driver, channel, pad and CTLE with the references and six slicers as its load (clocks low).

    The symbols before the pulse are the middle level, so the deck's operating point is the all-middle one and the
    responses are taken against it, up to the step. Returns times from the pulse's launch, the pad's and the CTLE
    output's responses to the pulse, the levels at the operating point (pad, vref, outp, outn, vthp, vthn) and the
    whole record on a 1 ps grid from t = 0 (time, pad, vref and outp - outn), all in seconds and volts."""
    total = symbols_before + 1 + symbols_after + symbols_step
    stop = T_SYMBOL0 + total * UI + STOP_SKEW
    # the pattern runs two symbols past the stop so that no driver corner lands on the last time point
    pattern = [0] * symbols_before + [1] + [0] * symbols_after + [1] * (symbols_step + 2)
    nets = ["pad", "vref", "outp", "outn", "vthp", "vthn"]
    body = "\n".join([
        ".include \"" + str(ROOT / "bench" / "parts" / "channel.sp") + "\"",
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
        sources.driver_spice(pattern, T_SYMBOL0, "drive"),
        "Xchannel drive pad channel",
        "Xpad pad avddq 0 pad",
        sources.iref_spice("iref"),
        "Xbias iref vbn avdd 0 bias",
        "Xctle pad vref park outp outn vbn avdd 0 ctle",
        "Xref avddq vref vthp vthn " + " ".join(f"vref_code{index}" for index in range(5, -1, -1)) + " "
        + " ".join(f"scale{index}" for index in range(3, -1, -1)) + " zero vbn avdd 0 references",
        "* slicer inputs as the CTLE's load",
        *[f"Xslicer{slicer} outp outn vthp vthn vss_clk d{slicer} db{slicer} "
          + " ".join(f"trim{slicer}_{index}" for index in range(6, -1, -1)) + " avdd 0 slicer" for slicer in range(6)],
        "Vclk vss_clk 0 0",
        "Cpad pad 0 {0.2f*20*wire*cfac}", "Coutp outp 0 {0.2f*15*wire*cfac}", "Coutn outn 0 {0.2f*15*wire*cfac}",
        control_sources(corner.vdd),
        ".control", f"tran 1p {stop:.4g} 0 1p", "set wr_singlescale", "set wr_vecnames",
        "wrdata pulse.txt " + " ".join(f"v({net})" for net in nets), "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "pulse", body)
    waves = read_wrdata(corner.folder / "pulse.txt", nets, stop=stop)
    if waves["time"][0] != 0.0:
        raise BenchError("the pulse deck's waveform does not start at its operating point")
    levels = {net: float(waves[net][0]) for net in nets}
    launch = T_SYMBOL0 + symbols_before * UI
    step = launch + (1 + symbols_after) * UI
    grid = np.arange(0, stop, 1e-12)
    pad = np.interp(grid, waves["time"], waves["pad"])
    vref = np.interp(grid, waves["time"], waves["vref"])
    out = np.interp(grid, waves["time"], waves["outp"] - waves["outn"])
    # The grid is cut by index, because the launch, a sum of UIs, can lie a rounding error above its own grid point.
    keep = slice(int(round(launch * 1e12)), int(round(step * 1e12)))
    record = {"time": grid, "pad": pad, "vref": vref, "out": out}
    return (grid[keep] - grid[keep][0], pad[keep] - levels["pad"], out[keep] - (levels["outp"] - levels["outn"]),
            levels, record)


def measure_clock_delay(corner, start_code=0, duration=2.0e-9 + STOP_SKEW):
    """Rising edges at the loaded slicer clock pins at one code, against the WCK phase-0 edges."""
    body = "\n".join([
        ".include \"" + str(ROOT / "analog" / "lane.sp") + "\"",
        f"Vvdd avdd 0 {corner.vdd}", f"Vvddq avddq 0 {corner.vddq}",
        f"Vpad pad 0 {0.75 * corner.vddq}",
        sources.wck_spice(T_WCK0),
        sources.iref_spice("iref"),
        f"Vrstn rstn 0 PWL(0 0 {T_RESET:.4g} 0 {T_RESET + 20e-12:.4g} {corner.vdd})",
        control_sources(corner.vdd, start_code_sel=sel_from_code(start_code)),
        lane_instance(),
        ".control", f"tran 1p {duration:.4g} 0 2p", "set wr_singlescale", "set wr_vecnames",
        "wrdata clock.txt v(wck0) v(xlane.ckd_s0) v(xlane.cke_s) v(xlane.ckdb_s0) v(xlane.ckeb_s)",
        "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "clock", body)
    waves = read_wrdata(corner.folder / "clock.txt", ["wck0", "ckd", "cke", "ckdb", "ckeb"], stop=duration)
    half = corner.vdd / 2
    settle = duration / 2
    ckd = [t for t in rising_edges(waves["time"], waves["ckd"], half) if t > settle]
    cke = [t for t in rising_edges(waves["time"], waves["cke"], half) if t > ckd[0]] if ckd else []
    if not ckd or not cke:
        raise BenchError("the clock path gave no rising edge at ckd_s0 or cke_s after settling")
    return ckd[0] % WCK_PERIOD, cke[0] - ckd[0]
