#!/usr/bin/env python3
"""Writes the lane model's hand-made table sets: python3 tests/cases/generate_model_cases.py [FOLDER]."""

import math
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
NAME = "tests/cases/generate_model_cases.py"

# demo files written by hand, copied as they are
KEPT = ["corner.txt", "vref.txt", "scale.txt", "trim.txt", "offset.txt", "pi.txt"]

KEYS = ["vdd_mv", "r_tail_pad_ohm", "r_tail_ref_ohm", "r_deg_ohm", "c_deg_ff", "r_load_p_ohm", "r_load_n_ohm",
        "c_gate_ff", "c_source_pad_ff", "c_source_ref_ff", "c_outp_ff", "c_outn_ff"]
AXES = ["vgs", "vds", "vsb"]

# the model's limits on its grids
PAIR_CAPACITY = 65536
SWITCH_CAPACITY = 16384
LEAKAGE_UA = 0.01


def number(value):
    return f"{value + 0.0:.7g}"


def axis(first, step, count):
    return [first + step * index for index in range(count)]


class Ctle:
    """A CTLE of linear devices: I = G (vgs - Vt) in each device of the pair, no charges, and a switch that passes
    G_switch (pad - gate) into the gate. Voltages in mV, conductances in mS, so currents come out in uA. The model
    interpolates such tables exactly, so a grid of three points an axis will do if it spans the nodes' range."""

    def __init__(self, elements, pair, switch, n1=(0.0, 0.0), n2=(0.0, 0.0), switch_ms=10.0):
        self.elements = elements
        self.pair = pair
        self.switch = switch
        self.devices = {"ctle_n1.txt": n1, "ctle_n2.txt": n2}
        self.switch_ms = switch_ms

    def keys(self):
        rows = [(key, self.elements[key]) for key in KEYS]
        for name in AXES:
            first, step, count = self.pair[name]
            rows += [(f"pair_{name}_first_mv", first), (f"pair_{name}_step_mv", step), (f"pair_{name}_count", count)]
        first, step, count = self.switch
        rows += [("switch_first_mv", first), ("switch_step_mv", step), ("switch_count", count)]
        return rows

    def pair_rows(self, name, current=None):
        g, vt = self.devices[name]
        if current is None:
            current = lambda vgs, vds: g * (vgs - vt)  # noqa: E731
        vgs, vds, vsb = (axis(*self.pair[axis_name]) for axis_name in AXES)
        return [[current(gate, drain), 0.0, 0.0, 0.0] for _ in vsb for drain in vds for gate in vgs]

    def switch_rows(self, current=None):
        if current is None:
            current = lambda gate, pad: self.switch_ms * (pad - gate)  # noqa: E731
        points = axis(*self.switch)
        return [[current(gate, pad), 0.0] for pad in points for gate in points]

    def check(self):
        """The model's own rules for its tables (ctle_model load, check_pair and check_switch)."""
        for name in AXES:
            first, step, count = self.pair[name]
            if count != int(count) or count < 2 or step <= 0:
                raise SystemExit(f"the {name} axis needs a positive step and a whole count of 2 or more")
        vgs, vds, vsb = (self.pair[name][2] for name in AXES)
        if vgs * vds * vsb > PAIR_CAPACITY or self.switch[2] ** 2 > SWITCH_CAPACITY:
            raise SystemExit("a device grid is larger than the model holds")
        for name in self.devices:
            current = [row[0] for row in self.pair_rows(name)]
            drains = axis(*self.pair["vds"])
            for index, value in enumerate(current):
                gate, drain = index % vgs, (index // vgs) % vds
                if drains[drain] > 0 and value < -LEAKAGE_UA:
                    raise SystemExit(f"{name}: negative current at row {index}")
                if gate > 0 and value < current[index - 1] - LEAKAGE_UA:
                    raise SystemExit(f"{name}: the current falls with vgs at row {index}")
                if drain > 0 and value < current[index - vgs] - LEAKAGE_UA:
                    raise SystemExit(f"{name}: the current falls with vds at row {index}")
        current = [row[0] for row in self.switch_rows()]
        count = self.switch[2]
        for index, value in enumerate(current):
            if index % count > 0 and value > current[index - 1] + LEAKAGE_UA:
                raise SystemExit(f"ctle_switch.txt: the current rises with the gate at row {index}")
            if index >= count and value < current[index - count] - LEAKAGE_UA:
                raise SystemExit(f"ctle_switch.txt: the current falls with the pad at row {index}")

    def write(self, folder, note):
        self.check()
        write_keys(folder / "ctle.txt", [note], self.keys())
        for name in self.devices:
            write_rows(folder / name, [note, "id_ua qg_fc qd_fc qs_fc"], self.pair_rows(name))
        write_rows(folder / "ctle_switch.txt", [note, "i_ua q_fc"], self.switch_rows())


def write_keys(path, comments, rows):
    path.write_text("".join(f"# {line}\n" for line in comments) + "".join(f"{key} {number(value)}\n"
                                                                          for key, value in rows))


def write_rows(path, comments, rows):
    path.write_text("".join(f"# {line}\n" for line in comments)
                    + "".join(" ".join(number(value) for value in row) + "\n" for row in rows))


# demonstration set

GAIN = 0.8
DEMO_PAIR_MS = 100.0
DEMO_VT_MV = 150.0
DEMO_TAIL_OHM = 1000.0
DEMO_DEG_OHM = 2000.0
PULSE_PEAK_MV = 150.0
PULSE_PEAK_PS = 325.0
PULSE_WIDTH_PS = 250.0
PULSE_ROWS = 601


def demo_ctle():
    # The differential drain current is G a / (G + a) times (pad - vref), with a = 1/r_tail + 2/r_deg, so the
    # loads are sized for the gain.
    a = 1e3 / DEMO_TAIL_OHM + 2e3 / DEMO_DEG_OHM
    load = GAIN * (DEMO_PAIR_MS + a) / (DEMO_PAIR_MS * a) * 1e3
    # vdd is well above the lane's 0.7 V so that both devices keep vds above zero over the pad's whole range
    elements = {"vdd_mv": 1200, "r_tail_pad_ohm": DEMO_TAIL_OHM, "r_tail_ref_ohm": DEMO_TAIL_OHM,
                "r_deg_ohm": DEMO_DEG_OHM, "c_deg_ff": 0, "r_load_p_ohm": load, "r_load_n_ohm": load,
                "c_gate_ff": 0, "c_source_pad_ff": 0, "c_source_ref_ff": 0, "c_outp_ff": 0, "c_outn_ff": 0}
    pair = {"vgs": (DEMO_VT_MV, 5, 3), "vds": (0, 600, 3), "vsb": (0, 400, 3)}
    device = (DEMO_PAIR_MS, DEMO_VT_MV)
    return Ctle(elements, pair, (250, 300, 3), n1=device, n2=device)


def pulse_rows():
    rows = []
    for t in range(PULSE_ROWS):
        phase = 2 * math.pi * (t - PULSE_PEAK_PS) / PULSE_WIDTH_PS
        value = PULSE_PEAK_MV * (1 + math.cos(phase)) / 2 if abs(phase) < math.pi else 0.0
        rows.append(f"{t} {value:.4f}")
    return rows


def write_demo(folder, source):
    folder.mkdir(parents=True, exist_ok=True)
    for name in KEPT:
        if (source / name).resolve() != (folder / name).resolve():
            shutil.copyfile(source / name, folder / name)
    note = (f"Generated by {NAME}: memoryless linear CTLE, devices of {DEMO_PAIR_MS:g} mS from Vt = "
            f"{DEMO_VT_MV:g} mV, output {GAIN:g} (pad - vref)")
    demo_ctle().write(folder, note)
    (folder / "pulse.txt").write_text(
        f"# Generated by {NAME}: the pad's raised-cosine pulse, {PULSE_PEAK_MV:g} mV peak at {PULSE_PEAK_PS:g} ps,"
        f" {PULSE_WIDTH_PS:g} ps wide, {GAIN * PULSE_PEAK_MV:g} mV at the demonstration CTLE's output\n"
        "# t_ps v_mv\n" + "\n".join(pulse_rows()) + "\n")


# broken copies of the demonstration set

def edit(name, change, why, header="Broken on purpose by"):
    def fault(folder):
        path = folder / name
        lines = path.read_text().splitlines()
        path.write_text(f"# {header} {NAME}: {why}\n" + "\n".join(change(lines)) + "\n")
    return fault


def remove(name):
    def fault(folder):
        (folder / name).unlink()
    return fault


def replace_line(start, old, new):
    """Replaces the first line that starts with `start`, after checking that it holds `old`."""
    def change(lines):
        index = next(position for position, line in enumerate(lines) if line.startswith(start))
        if old not in lines[index]:
            raise SystemExit(f"line {index + 1} is {lines[index]!r}, without {old!r}")
        return lines[:index] + [lines[index].replace(old, new)] + lines[index + 1:]
    return change


def drop_line(start):
    def change(lines):
        index = next(position for position, line in enumerate(lines) if line.startswith(start))
        return lines[:index] + lines[index + 1:]
    return change


def rewrite_rows(comments, rows):
    def change(lines):
        kept = [line for line in lines if line.startswith("#")][:comments]
        return kept + [" ".join(number(value) for value in row) for row in rows]
    return change


def broken_sets():
    demo = demo_ctle()
    g, vt = demo.devices["ctle_n1.txt"]
    # Swapped, the device's own source sits on the table's drain, so it sees vgs - vds as its vgs and its current
    # flows the other way.
    swapped_pair = demo.pair_rows("ctle_n1.txt", lambda vgs, vds: -g * (vgs - vds - vt))
    swapped_switch = demo.switch_rows(lambda gate, pad: demo.switch_ms * (gate - pad))
    return {
        "model_bad_missing_file": remove("trim.txt"),
        "model_bad_missing_offset": remove("offset.txt"),
        "model_bad_garbled_number": edit("ctle_n1.txt", replace_line("500 ", "500", "5O0"),
                                         "a letter O in place of a zero in id_ua at vgs 155 mV"),
        "model_bad_short_table": edit("scale.txt", drop_line("15 "), "the row of code 15 is missing"),
        "model_bad_pi_order": edit("pi.txt", replace_line("40 ", "321.25000", "317.34375"),
                                   "ckdb_ps at code 40 repeats code 39, so the column does not increase"),
        "model_bad_corner_key": edit("corner.txt", drop_line("pad_mid_mv"), "the pad_mid_mv line is missing"),
        "model_bad_pulse_tail": edit("pulse.txt", lambda lines: lines[:403],
                                     "the table stops at 400 ps, on the falling side of the pulse"),
        "model_bad_pair_swapped": edit("ctle_n1.txt", rewrite_rows(2, swapped_pair),
                                       "N1 with drain and source swapped, so its current is negative"),
        "model_bad_switch_swapped": edit("ctle_switch.txt", rewrite_rows(2, swapped_switch),
                                         "the switch table with pad and gate swapped"),
        "model_bad_ctle_key_missing": edit("ctle.txt", drop_line("c_deg_ff"), "the c_deg_ff line is missing"),
        "model_bad_ctle_key_misspelt": edit("ctle.txt", replace_line("r_load_p_ohm", "r_load_p_ohm", "r_load_p_ohms"),
                                            "r_load_p_ohm is spelt r_load_p_ohms"),
        "model_bad_pair_short": edit("ctle_n2.txt", lambda lines: lines[:-1], "the last row is missing"),
    }


# the CTLE's own test sets

def ctle_dc():
    # N1 alone with its tail and load: N2 carries nothing and r_deg is open
    elements = {"vdd_mv": 700, "r_tail_pad_ohm": 500, "r_tail_ref_ohm": 500, "r_deg_ohm": 1e12, "c_deg_ff": 0,
                "r_load_p_ohm": 1000, "r_load_n_ohm": 1000, "c_gate_ff": 0, "c_source_pad_ff": 0,
                "c_source_ref_ff": 0, "c_outp_ff": 0, "c_outn_ff": 0}
    pair = {"vgs": (250, 200, 3), "vds": (0, 350, 3), "vsb": (0, 250, 3)}
    return Ctle(elements, pair, (250, 50, 13), n1=(2.0, 250.0))


def ctle_linear():
    elements = {"vdd_mv": 1000, "r_tail_pad_ohm": 1000, "r_tail_ref_ohm": 1000, "r_deg_ohm": 2000, "c_deg_ff": 100,
                "r_load_p_ohm": 500, "r_load_n_ohm": 500, "c_gate_ff": 0, "c_source_pad_ff": 0,
                "c_source_ref_ff": 0, "c_outp_ff": 40, "c_outn_ff": 40}
    pair = {"vgs": (150, 1, 3), "vds": (0, 500, 3), "vsb": (0, 400, 3)}
    device = (1000.0, 150.0)
    return Ctle(elements, pair, (250, 50, 13), n1=device, n2=device)


def write_ctle_set(folder, ctle, what):
    folder.mkdir(parents=True, exist_ok=True)
    ctle.write(folder, f"Generated by {NAME}: {what}")


def write_zero_below(folder, demo):
    shutil.copytree(demo, folder)
    edit("corner.txt", replace_line("zero_threshold_mv", "zero_threshold_mv 0", "zero_threshold_mv -20"),
         "zero_threshold_mv is -20 mV, a replica offset below zero", header="Edited from model_demo by")(folder)


def main(arguments):
    out = Path(arguments[0]).resolve() if arguments else HERE
    demo = out / "model_demo"
    write_demo(demo, HERE / "model_demo")
    for name, fault in broken_sets().items():
        shutil.rmtree(out / name, ignore_errors=True)
        shutil.copytree(demo, out / name)
        fault(out / name)
    shutil.rmtree(out / "model_zero_below", ignore_errors=True)
    write_zero_below(out / "model_zero_below", demo)
    write_ctle_set(out / "model_ctle_dc", ctle_dc(),
                   "one linear device N1 of 2 mS from Vt = 250 mV, N2 off, r_deg open, no capacitance")
    write_ctle_set(out / "model_ctle_linear", ctle_linear(),
                   "linear devices of 1000 mS from Vt = 150 mV, c_deg 100 fF, 40 fF on each output")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
