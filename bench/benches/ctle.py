"""The CTLE bench: its AC gain in the lane's loading, from a 40 ohm source at the far end's middle level."""

import numpy as np

from lib import tables
from lib.common import BenchError, cpu_seconds
from lib.simulation import read_wrdata, run_ngspice

LANE_SEED = 1
AC_POINTS = 50
AC_START, AC_STOP = 10e6, 60e9


def measure_ctle_ac(corner):
    """CTLE gain from a 40 ohm source at the far end's middle level, through the pad, to outp - outn.

    The front end is loaded as in the lane (six slicers, routes), with vref and scale at their design defaults."""
    body = "\n".join([
        *tables.front_end(corner, f"Vsrc src 0 dc {corner.vddq - 0.35} ac 1"),
        "Rsource src pad 40", "Xpad pad avddq 0 pad", "Croute_pad pad 0 {0.2f*20*wire*cfac}",
        *tables.bit_sources("vref_code", 6, tables.VREF_CODE_DEFAULT, corner.vdd),
        *tables.bit_sources("scale", 4, tables.SCALE_CODE_DEFAULT, corner.vdd),
        ".control", f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}", "set wr_singlescale", "set wr_vecnames",
        "let gain = mag(v(outp) - v(outn))", "wrdata ctle_ac.txt gain", "echo ANALYSIS_END DONE", ".endc"])
    run_ngspice(corner, "ctle_ac", body)
    waves = read_wrdata(corner.folder / "ctle_ac.txt", ["gain"])
    return peaking(waves["time"], waves["gain"])


def peaking(frequency, gain):
    """Peak gain over the gain at the lowest frequency, in dB, with the peak's frequency."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if frequency.size < 10 or frequency.size != gain.size or not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise BenchError("the CTLE's AC response is missing or garbled")
    if np.any(np.diff(frequency) <= 0):
        raise BenchError("the CTLE's AC frequencies do not rise")
    peak = int(np.argmax(gain))
    if peak == frequency.size - 1:
        raise BenchError("the CTLE's gain still rises at the end of the sweep")
    dc = 20 * np.log10(gain[0])
    return {"peaking_db": 20 * np.log10(gain[peak]) - dc, "peak_ghz": frequency[peak] / 1e9, "dc_gain_db": dc}


def bench_ctle(corner):
    started = cpu_seconds()
    corner.seed = LANE_SEED
    figures = {"mismatch_seed": LANE_SEED, **measure_ctle_ac(corner)}
    figures["cpu_seconds"] = cpu_seconds() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return figures
