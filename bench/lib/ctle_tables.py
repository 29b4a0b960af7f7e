"""The CTLE's element values and device tables for the model's circuit equations, measured at one corner."""

import re
from pathlib import Path

import numpy as np

from lib import mismatch
from lib.common import NUMBER, BenchError
from lib.simulation import run_ngspice

ROOT = Path(__file__).resolve().parents[2]

# Every element of analog/ctle.sp by its terminals. The model's equations know this circuit and no other, so a
# changed netlist stops the tables instead of being modelled wrongly.
TOPOLOGY = {
    "ninvn": ("parkb", "park", "vss", "vss"),
    "ninvp": ("parkb", "park", "vdd", "vdd"),
    "nsn": ("in", "parkb", "pad_gate", "vss"),
    "nsp": ("in", "park", "pad_gate", "vdd"),
    "npn": ("vref", "park", "pad_gate", "vss"),
    "npp": ("vref", "parkb", "pad_gate", "vdd"),
    "n1": ("outn", "pad_gate", "source_pad", "vss"),
    "n2": ("outp", "vref", "source_ref", "vss"),
    "rtail_pad": ("source_pad", "vss"),
    "rtail_ref": ("source_ref", "vss"),
    "rdeg": ("source_pad", "source_ref"),
    "cdeg": ("source_pad", "source_ref"),
    "rlp": ("vdd", "outp"),
    "rln": ("vdd", "outn"),
    "cl_parkb": ("parkb", "vss"),
    "cl_gate": ("pad_gate", "vss"),
    "cl_pad": ("source_pad", "vss"),
    "cl_ref": ("source_ref", "vss"),
}
PORTS = ["in", "vref", "park", "outp", "outn", "vbn", "vdd", "vss"]

# Values of the model's equations, by key of ctle.txt, and the element of analog/ctle.sp each comes from
ELEMENTS = {"r_tail_pad_ohm": "rtail_pad", "r_tail_ref_ohm": "rtail_ref", "r_deg_ohm": "rdeg", "c_deg_ff": "cdeg",
            "r_load_p_ohm": "rlp", "r_load_n_ohm": "rln", "c_gate_ff": "cl_gate", "c_source_pad_ff": "cl_pad",
            "c_source_ref_ff": "cl_ref"}

# Grids of the device tables, in volts: (first, step, count). The pair's grid is relative to its source, which
# sits at vsb above ground, since the current and charges vary mostly with vgs and vds and little with the body.
# With the pad at its top the input device sits near the edge of saturation, where a 25 mV step in vds put the DC
# output 1.6 mV off the transistors' at tt and 12.5 mV steps 1.1 mV.
PAIR_AXES = {"vgs": (0.05, 0.01, 71), "vds": (0.0, 0.0125, 65), "vsb": (0.0, 0.05, 11)}
SWITCH_STEP = 0.01
SWITCH_BELOW = 0.25
SWITCH_ABOVE_VDDQ = 0.15
# vref at the park switch's far terminal while the pad switch is swept; the park switch is open there and carries
# only its charge, which moves by well under a tenth of a femtocoulomb over the vref range.
PARK_VREF_SHARE = 0.77


def netlist_elements(text, source="analog/ctle.sp"):
    """The statements of the ctle subcircuit by lower-case element name, checked against TOPOLOGY."""
    items = [item for item in mismatch.split(text, source) if isinstance(item, mismatch.Statement)]
    starts = [index for index, item in enumerate(items)
              if item.keyword == ".subckt" and len(item.tokens) > 1 and item.tokens[1].text.lower() == "ctle"]
    if len(starts) != 1:
        raise BenchError(f"{source} defines the subcircuit ctle {len(starts)} times, not once")
    header = items[starts[0]]
    ports = [token.text.lower() for token in header.tokens[2:]]
    if ports != PORTS:
        raise BenchError(f"{header.where}: the ctle's ports are {ports}, the model's equations know {PORTS}")
    found = {}
    for item in items[starts[0] + 1:]:
        if item.keyword == ".ends":
            break
        if item.keyword.startswith("."):
            raise BenchError(f"{item.where}: {item.keyword} inside the ctle")
        name = item.name.lower()
        if name not in TOPOLOGY:
            raise BenchError(f"{item.where}: the model's equations have no element {item.name}")
        terminals = tuple(token.text.lower() for token in item.tokens[1:1 + len(TOPOLOGY[name])])
        if terminals != TOPOLOGY[name]:
            raise BenchError(f"{item.where}: {item.name} sits on {' '.join(terminals)}, the model's equations have "
                             f"it on {' '.join(TOPOLOGY[name])}")
        found[name] = item
    else:
        raise BenchError(f"{source}: the ctle has no .ends")
    missing = sorted(set(TOPOLOGY) - set(found))
    if missing:
        raise BenchError(f"{source}: the ctle lacks {', '.join(missing)}")
    return found


def device_line(item, terminals):
    """A transistor's line with other terminals, its model and sizes as in the netlist."""
    rest = " ".join(token.text for token in item.tokens[5:])
    return f"{item.name} {' '.join(terminals)} {rest}"


def read_sweep(path, names):
    """Columns that wrdata wrote from a DC sweep, by name, the sweep's own value first ("sweep")."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no sweep file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or len(lines[0].split()) != len(names) + 1:
        raise BenchError(f"{path} does not hold {len(names)} vectors and the sweep")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path} holds a line that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or not np.all(np.isfinite(table)):
        raise BenchError(f"{path} is garbled")
    return {"sweep": table[:, 0], **{name: table[:, index + 1] for index, name in enumerate(names)}}


def axis(first, step, count):
    return first + step * np.arange(count)


def switch_axis(corner):
    first = SWITCH_BELOW
    count = int(np.floor((corner.vddq + SWITCH_ABOVE_VDDQ - first) / SWITCH_STEP + 1e-6)) + 1
    return first, SWITCH_STEP, count


def measure_devices(corner, netlist=ROOT / "analog" / "ctle.sp"):
    """The input pair's and the switches' DC currents and terminal charges on their grids, and the ctle's resistors
    and capacitors at the corner, from one DC deck. The devices sit in a subcircuit placed as Xctle under their own
    names, so each carries the draw of its namesake in the lane."""
    elements = netlist_elements(Path(netlist).read_text(), str(netlist))
    vdd = corner.vdd
    park_vref = PARK_VREF_SHARE * corner.vddq
    lines = [
        ".subckt ctle_devices g1 d1 s1 g2 d2 s2 pad gate vref on off vdd",
        device_line(elements["n1"], ["d1", "g1", "s1", "0"]),
        device_line(elements["n2"], ["d2", "g2", "s2", "0"]),
        device_line(elements["nsn"], ["pad", "on", "gate", "0"]),
        device_line(elements["nsp"], ["pad", "off", "gate", "vdd"]),
        device_line(elements["npn"], ["vref", "off", "gate", "0"]),
        device_line(elements["npp"], ["vref", "on", "gate", "vdd"]),
        ".ends ctle_devices",
        "Xctle g1 d1 s1 g2 d2 s2 swpad swgate swvref avdd 0 avdd ctle_devices",
        "* the pair, the second device following the first one's sweep",
        "Vgs1 g1 s1 0", "Vds1 d1 s1 0", "Vsb1 s1 0 0",
        "Egs2 g2 s2 g1 s1 1", "Eds2 d2 s2 d1 s1 1", "Esb2 s2 0 s1 0 1",
        "* the switches",
        f"Vswpad swpad 0 {0.75 * corner.vddq:.6g}", f"Vswgate swgate 0 {0.75 * corner.vddq:.6g}",
        f"Vswvref swvref 0 {park_vref:.6g}",
        f"Vvdd avdd 0 {vdd}",
        "* the whole ctle for its element values",
        f"Vfullpad fullpad 0 {0.75 * corner.vddq:.6g}", f"Vfullref fullref 0 {0.75 * corner.vddq:.6g}",
        "Xfull fullpad fullref 0 fulloutp fulloutn fullvbn avdd 0 ctle"]

    vgs, vds, vsb = (PAIR_AXES[name] for name in ("vgs", "vds", "vsb"))
    pad_first, pad_step, pad_count = switch_axis(corner)
    pad_last = pad_first + pad_step * (pad_count - 1)
    pair = ["i(vds1)", "i(eds2)", *(f"@n.xctle.{device}[{charge}]" for device in ("n1", "n2") for charge in ("qg", "qd", "qs"))]
    switch = ["i(vswgate)", *(f"@n.xctle.{device}[qs]" for device in ("nsn", "nsp", "npn", "npp"))]
    values = [f"@{'r' if name.startswith('r') else 'c'}.xfull.{element}[{'resistance' if name.startswith('r') else 'capacitance'}]"
              for name, element in ELEMENTS.items()]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(pair + switch),
               "set appendwrite = false"]
    for index, value in enumerate(axis(*vsb)):
        control += [f"alter vsb1 dc = {value:.6g}",
                    f"dc vgs1 {vgs[0]:.6g} {vgs[0] + vgs[1] * (vgs[2] - 1):.6g} {vgs[1]:.6g} "
                    f"vds1 {vds[0]:.6g} {vds[0] + vds[1] * (vds[2] - 1):.6g} {vds[1]:.6g}",
                    f"wrdata ctle_pair_{index}.txt " + " ".join(pair)]
    control += [f"dc vswgate {pad_first:.6g} {pad_last:.6g} {pad_step:.6g} vswpad {pad_first:.6g} {pad_last:.6g} "
                f"{pad_step:.6g}", "wrdata ctle_switch.txt " + " ".join(switch), "op"]
    for name, value in zip(ELEMENTS, values):
        control += [f"let element = {value}", f"echo ELEMENT {name} $&element"]
    control += ["echo ANALYSIS_END DONE", ".endc"]
    text = run_ngspice(corner, "ctle_devices", "\n".join(lines + control))

    # element values, SI
    found = {}
    for key, value in re.findall(rf"^ELEMENT (\w+) ({NUMBER})\s*$", text, re.M):
        found[key] = float(value)
    if sorted(found) != sorted(ELEMENTS):
        raise BenchError(f"the ctle_devices deck printed {sorted(found)}, not every element of {sorted(ELEMENTS)}")

    # pair tables, rows with vgs fastest, then vds, then vsb
    count = vgs[2] * vds[2]
    names = ["id1", "id2", "qg1", "qd1", "qs1", "qg2", "qd2", "qs2"]
    blocks = []
    for index in range(vsb[2]):
        waves = read_sweep(corner.folder / f"ctle_pair_{index}.txt", names)
        if waves["sweep"].size != count:
            raise BenchError(f"ctle_pair_{index}.txt holds {waves['sweep'].size} points, not {count}")
        if np.any(np.abs(waves["sweep"] - np.tile(axis(*vgs), vds[2])) > 1e-9):
            raise BenchError(f"ctle_pair_{index}.txt is not swept over vgs in the grid's order")
        blocks.append(waves)
    pair_tables = {}
    for device in ("1", "2"):
        # i(v) is the current into the source's + terminal, so the drain current is its negative
        pair_tables[f"n{device}"] = np.column_stack([
            np.concatenate([-block[f"id{device}"] for block in blocks]),
            *(np.concatenate([block[f"{charge}{device}"] for block in blocks]) for charge in ("qg", "qd", "qs"))])

    waves = read_sweep(corner.folder / "ctle_switch.txt", ["i", "qsn", "qsp", "qpn", "qpp"])
    if waves["sweep"].size != pad_count * pad_count:
        raise BenchError(f"ctle_switch.txt holds {waves['sweep'].size} points, not {pad_count ** 2}")
    if np.any(np.abs(waves["sweep"] - np.tile(axis(pad_first, pad_step, pad_count), pad_count)) > 1e-9):
        raise BenchError("ctle_switch.txt is not swept over the gate in the grid's order")
    # The switches drive the gate node through the gate source, whose current i(v) enters the node from them.
    switch_table = np.column_stack([waves["i"], waves["qsn"] + waves["qsp"] + waves["qpn"] + waves["qpp"]])
    return found, pair_tables, switch_table, (pad_first, pad_step, pad_count)
