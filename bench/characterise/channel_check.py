#!/usr/bin/env python3
"""Checks bench/parts/channel.sp: loss at 4 GHz, and a transient pulse against the one its own S21 predicts."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCH))
from lib.corners import spiceinit  # noqa: E402

CHANNEL = BENCH / "parts" / "channel.sp"
LOSS_PLOT = BENCH.parent / "doc" / "channel_loss.png"

PORT_OHMS = 40.0
SWEEP_START = 10e6
SWEEP_STOP = 40e9
SWEEP_POINTS = 4000
CHECK_FREQUENCY = 4e9
LOSS_TARGET_DB = -6.0
LOSS_TOLERANCE_DB = 0.2

# one PAM3 level step of the driver, open circuit
PULSE_VOLTS = 0.35
PULSE_START = 50e-12
PULSE_WIDTH = 125e-12
PULSE_EDGE = 25e-12
TRAN_STEP = 1e-12
TRAN_STOP = 3e-9

# The transient and the prediction differ by the integration error of 1 ps steps and by
# the input spectrum above 40 GHz that the sweep leaves out, together well under 1 % of
# the peak. A wrong sign, a factor of 2 or a pulse shifted by one edge gives 10 % or more,
# so 2 % separates the two with room on both sides.
PULSE_ERROR_LIMIT_PCT = 2.0


class CheckError(Exception):
    pass


def spice_environment(run_folder):
    environment = dict(os.environ)
    init_folder = environment.get("SPICE_USERINIT_DIR")
    if init_folder:
        if not (Path(init_folder) / ".spiceinit").is_file():
            raise CheckError(f"SPICE_USERINIT_DIR is {init_folder} but it holds no .spiceinit")
        return environment
    (Path(run_folder) / ".spiceinit").write_text(spiceinit())
    environment["SPICE_USERINIT_DIR"] = str(run_folder)
    return environment


def run_ngspice(deck, run_folder, environment):
    """Run one batch deck and return the CPU seconds ngspice used."""
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise CheckError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"ngspice did not finish {deck.name} within 600 s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)

    lines = (result.stdout + result.stderr).splitlines()
    errors = [index for index, line in enumerate(lines) if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        if errors:
            detail = " ".join(line.strip() for line in lines[errors[0]:errors[0] + 3])
        else:
            detail = f"exit code {result.returncode}"
        raise CheckError(f"ngspice failed on {deck.name} ({detail}), see {log}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def read_columns(path, columns):
    """Read a wrdata file as floats, at least `columns` columns and two rows."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing, the simulation wrote no data")
    text = path.read_text()
    if not text.strip():
        raise CheckError(f"{path} is empty")
    try:
        rows = [[float(word) for word in line.split()] for line in text.splitlines() if line.strip()]
    except ValueError:
        raise CheckError(f"{path} holds data that is not numeric") from None
    widths = {len(row) for row in rows}
    if len(widths) != 1 or min(widths) < columns or len(rows) < 2:
        raise CheckError(f"{path} has the wrong shape ({len(rows)} rows of {sorted(widths)} columns), "
                         f"expected {columns} columns and two rows or more")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path} holds values that are not finite")
    return data


def read_value(path):
    """Last number of a one-row wrdata file (an operating point)."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing, the simulation wrote no data")
    try:
        values = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise CheckError(f"{path} holds data that is not numeric") from None
    if not values:
        raise CheckError(f"{path} is empty")
    if not np.isfinite(values[-1]):
        raise CheckError(f"{path} holds a value that is not finite")
    return values[-1]


def trapezoid(t, volts, start, width, edge):
    """Pulse that rises over `edge` from `start` and falls over `edge` from `start + width`."""
    t = np.asarray(t, dtype=float)
    rising = np.clip((t - start) / edge, 0.0, 1.0)
    falling = np.clip((t - start - width) / edge, 0.0, 1.0)
    return volts * (rising - falling)


def trapezoid_spectrum(frequency, volts, start, width, edge):
    frequency = np.asarray(frequency, dtype=float)
    flat = width * np.sinc(frequency * width) * np.exp(-1j * np.pi * frequency * (2 * start + width))
    ramp = np.sinc(frequency * edge) * np.exp(-1j * np.pi * frequency * edge)
    return volts * flat * ramp


def predicted_pulse(frequency, s21, s21_dc, times, volts, start, width, edge, step=0.5e-12):
    """Far-end voltage for a trapezoid from a matched source, by an inverse FFT of S21.

    `frequency` must be the uniform grid df, 2 df, ... The source is open-circuit `volts`
    behind the port resistance, so the far end sees S21 times half the source spectrum.
    """
    frequency = np.asarray(frequency, dtype=float)
    s21 = np.asarray(s21, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.size != s21.size:
        raise CheckError("S21 needs a frequency column and a value for every frequency")
    spacing = frequency[0]
    if spacing <= 0 or not np.allclose(np.diff(frequency), spacing, rtol=1e-6, atol=0):
        raise CheckError("S21 must be sampled on the uniform grid df, 2 df, 3 df, ...")

    count = int(round(1.0 / (spacing * step)))
    count += count % 2
    bins = count // 2 + 1
    if bins <= frequency.size:
        raise CheckError("time step too coarse for the S21 bandwidth")
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[0] = s21_dc * volts * width
    spectrum[1:frequency.size + 1] = s21 * trapezoid_spectrum(frequency, volts, start, width, edge)
    wave = np.fft.irfft(spectrum / 2, count) * count * spacing

    grid = np.arange(count) / (count * spacing)
    return np.interp(np.asarray(times, dtype=float), grid, wave)


def pulse_error_pct(simulated, predicted):
    """Largest difference over the simulated peak, in percent."""
    simulated = np.asarray(simulated, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    peak = np.max(np.abs(simulated))
    if peak == 0:
        raise CheckError("the simulated pulse is zero everywhere")
    return 100.0 * np.max(np.abs(simulated - predicted)) / peak


def ac_deck():
    return f"""channel S21 between {PORT_OHMS:g} ohm ports
.include {CHANNEL}
vsource source 0 dc 1 ac 1
rsource source near {PORT_OHMS:g}
xchannel near far channel
rload far 0 {PORT_OHMS:g}
.control
ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}
let s21 = 2*v(far)
wrdata channel_ac.txt s21
op
let s21dc = 2*v(far)
wrdata channel_dc.txt s21dc
.endc
.end
"""


def tran_deck():
    points = [(0.0, 0.0), (PULSE_START, 0.0), (PULSE_START + PULSE_EDGE, PULSE_VOLTS),
              (PULSE_START + PULSE_WIDTH, PULSE_VOLTS), (PULSE_START + PULSE_WIDTH + PULSE_EDGE, 0.0)]
    pwl = " ".join(f"{t * 1e12:g}p {v:g}" for t, v in points)
    return f"""channel pulse, one symbol from a {PORT_OHMS:g} ohm source
.include {CHANNEL}
vsource source 0 pwl({pwl})
rsource source near {PORT_OHMS:g}
xchannel near far channel
rload far 0 {PORT_OHMS:g}
.control
tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}
linearize v(far)
wrdata channel_tran.txt v(far)
.endc
.end
"""


def plot_loss(frequency, s21, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loss = -20 * np.log10(np.abs(s21))
    at_check = -20 * np.log10(np.abs(np.interp(CHECK_FREQUENCY, frequency, s21)))
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(frequency / 1e9, loss, color="tab:blue")
    axes.axvline(CHECK_FREQUENCY / 1e9, color="gray", linestyle="--", linewidth=0.8)
    axes.plot([CHECK_FREQUENCY / 1e9], [at_check], "o", color="tab:red")
    axes.annotate(f"{at_check:.2f} dB at 4 GHz", (CHECK_FREQUENCY / 1e9, at_check),
                  xytext=(-110, 12), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.set_title("Read channel, 40 ohm ports")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def check(run_folder, plot_path=LOSS_PLOT):
    run_folder = Path(run_folder).resolve()
    run_folder.mkdir(parents=True, exist_ok=True)
    environment = spice_environment(run_folder)

    # clear old results so that a failed run cannot pass on stale data
    for name in ("channel_ac.txt", "channel_dc.txt", "channel_tran.txt"):
        (run_folder / name).unlink(missing_ok=True)

    # S21
    deck = run_folder / "channel_ac.sp"
    deck.write_text(ac_deck())
    ac_cpu = run_ngspice(deck, run_folder, environment)
    ac = read_columns(run_folder / "channel_ac.txt", 3)
    dc = read_value(run_folder / "channel_dc.txt")
    frequency = ac[:, 0]
    s21 = ac[:, 1] + 1j * ac[:, 2]
    s21_check_db = 20 * np.log10(np.abs(np.interp(CHECK_FREQUENCY, frequency, s21)))
    phase = np.unwrap(np.angle(s21))
    delay_check = -np.interp(CHECK_FREQUENCY, frequency, phase) / (2 * np.pi * CHECK_FREQUENCY)
    np.savetxt(run_folder / "channel_s21.txt",
               np.column_stack([frequency, 20 * np.log10(np.abs(s21)), np.degrees(phase)]),
               header="frequency_hz s21_db s21_phase_deg")

    # pulse
    deck = run_folder / "channel_tran.sp"
    deck.write_text(tran_deck())
    tran_cpu = run_ngspice(deck, run_folder, environment)
    tran = read_columns(run_folder / "channel_tran.txt", 2)
    times, simulated = tran[:, 0], tran[:, 1]
    predicted = predicted_pulse(frequency, s21, dc, times, PULSE_VOLTS, PULSE_START, PULSE_WIDTH, PULSE_EDGE)
    error = pulse_error_pct(simulated, predicted)
    peak = np.argmax(simulated)

    plot_loss(frequency, s21, Path(plot_path))
    np.savetxt(run_folder / "channel_pulse.txt", np.column_stack([times, simulated, predicted]),
               header="time_s simulated_v predicted_v")

    print(f"s21_4ghz_db = {s21_check_db:.3f}")
    print(f"s21_dc_db = {20 * np.log10(abs(dc)):.3f}")
    print(f"delay_4ghz_ps = {1e12 * delay_check:.1f}")
    print(f"pulse_peak_mv = {1e3 * simulated[peak]:.2f}")
    print(f"pulse_peak_ps = {1e12 * times[peak]:.1f}")
    print(f"pulse_error_pct = {error:.3f}")
    print(f"ac_cpu_s = {ac_cpu:.3f}")
    print(f"tran_cpu_s = {tran_cpu:.3f}")

    failures = []
    if abs(s21_check_db - LOSS_TARGET_DB) > LOSS_TOLERANCE_DB:
        failures.append(f"S21 at 4 GHz is {s21_check_db:.3f} dB, outside {LOSS_TARGET_DB} +- {LOSS_TOLERANCE_DB} dB")
    if error > PULSE_ERROR_LIMIT_PCT:
        failures.append(f"transient pulse differs from the S21 prediction by {error:.2f} % of its peak, "
                        f"limit {PULSE_ERROR_LIMIT_PCT} %")
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: python3 bench/characterise/channel_check.py RUNFOLDER", file=sys.stderr)
        return 2
    try:
        failures = check(argv[1])
    except CheckError as problem:
        print(f"channel_check: ERROR: {problem}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"channel_check: FAIL: {failure}", file=sys.stderr)
    if failures:
        return 1
    print("channel_check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
