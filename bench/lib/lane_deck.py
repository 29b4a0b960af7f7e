"""Deck pieces of the lane that several benches share: register sources, the lane instance and its timing decks."""

from pathlib import Path

import numpy as np

from lib.common import BenchError
from lib.lane_constants import (CODES, SCALE_CODE_DEFAULT, STOP_SKEW, T_RESET, T_SYMBOL0, T_WCK0, TRIM_ZERO, UI,
                                VREF_CODE_DEFAULT, WCK_PERIOD)
from lib.measurements import rising_edges
from lib.simulation import read_wrdata, run_ngspice
from parts import sources

ROOT = Path(__file__).resolve().parents[2]


def control_sources(vdd, start_code_sel=None, vref_code=VREF_CODE_DEFAULT, scale_code=SCALE_CODE_DEFAULT, park=0, zero=0):
    """Static register bits as DC sources at CMOS levels."""
    lines = []

    def bit(net, value):
        lines.append(f"V{net} {net} 0 {vdd if value else 0}")

    for index in range(6):
        bit(f"vref_code{index}", (vref_code >> index) & 1)
    for index in range(4):
        bit(f"scale{index}", (scale_code >> index) & 1)
    for slicer in range(6):
        for index in range(7):
            bit(f"trim{slicer}_{index}", (TRIM_ZERO >> index) & 1)
    bit("park", park)
    bit("zero", zero)
    if start_code_sel is not None:
        for index in range(32):
            bit(f"sel{index}", (start_code_sel >> index) & 1)
    return "\n".join(lines)


def lane_instance():
    sel = " ".join(f"sel{index}" for index in range(31, -1, -1))
    vref = " ".join(f"vref_code{index}" for index in range(5, -1, -1))
    scale = " ".join(f"scale{index}" for index in range(3, -1, -1))
    trims = " ".join(f"trim{slicer}_{index}" for slicer in range(6) for index in range(6, -1, -1))
    q = " ".join(f"q{index}" for index in range(11, -1, -1))
    return (f"Xlane pad wck0 wck90 wck180 wck270 iref {sel} rstn park zero {vref} {scale} {trims} {q} ck2 avdd avddq 0 lane")


def sel_from_code(code):
    """The registered unit-select bus for an interpolator code, as the logic decodes it."""
    gray = [0b00, 0b01, 0b11, 0b10]
    quadrant, rest = divmod(code % CODES, 16)
    word = 0
    for unit in range(16):
        phase = (quadrant + (1 if unit < rest else 0)) % 4
        word |= gray[phase] << (2 * unit)
    return word


# ---------------------------------------------------------------- timing tables from transistors

def measure_pulse(corner, symbols_before=24, symbols_after=24):
    """Pulse response of one +1 symbol through driver, channel, pad and CTLE, against the all-mid pattern."""
    total = symbols_before + 1 + symbols_after
    stop = T_SYMBOL0 + total * UI + STOP_SKEW
    waves = {}
    # the pattern runs two symbols past the stop so that no driver corner lands on the last time point
    for label, pattern in [("mid", [0] * (total + 2)), ("pulse", [0] * symbols_before + [1] + [0] * (symbols_after + 2))]:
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
            ".control", f"tran 1p {stop:.4g} 0 2p", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {label}.txt v(outp) v(outn) v(vthp) v(vthn)", "echo ANALYSIS_END DONE", ".endc"])
        run_ngspice(corner, f"pulse_{label}", body)
        waves[label] = read_wrdata(corner.folder / f"{label}.txt", ["outp", "outn", "vthp", "vthn"], stop=stop)
    grid = np.arange(0, stop, 1e-12)
    mid = np.interp(grid, waves["mid"]["time"], waves["mid"]["outp"] - waves["mid"]["outn"])
    pulse = np.interp(grid, waves["pulse"]["time"], waves["pulse"]["outp"] - waves["pulse"]["outn"])
    response = pulse - mid
    start = T_SYMBOL0 + symbols_before * UI
    keep = grid >= start
    times, values = grid[keep] - start, response[keep]
    threshold = float(np.median(waves["mid"]["vthp"] - waves["mid"]["vthn"]))
    offset = float(np.median(mid[grid > T_SYMBOL0 + 8 * UI]))
    return times, values, threshold, offset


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
