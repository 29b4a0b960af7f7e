"""The logic's input stage as the demux sees it: the kit's BUFx4 on ck2, as the logic's clock buffer, and an INVx1 on
each q, read from the kit's extracted cell netlists at run time."""

import re
from pathlib import Path

from lib.common import BenchError
from lib.corners import kit_file

CLOCK_CELL = "BUFx4_ASAP7_75t_R"
DATA_CELL = "INVx1_ASAP7_75t_R"
KIT_NETLIST = ("netlist", "asap7sc7p5t_28_R.sp")
Q_BITS = 12


def subcircuits(text):
    """Every .subckt of a netlist by name, its continuation lines joined and its `$` comments left out."""
    found, current, name = {}, None, None
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+"):
            if current is not None and line[1:].strip():
                current[-1] += " " + line[1:].strip()
            continue
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"the kit's netlist opens .subckt {fields[1]} inside {name}")
            name, current = fields[1], [line.strip()]
        elif keyword == ".ends":
            if current is None:
                raise BenchError("the kit's netlist closes a subcircuit it never opened")
            found[name] = current + [".ends"]
            current, name = None, None
        elif current is not None:
            current.append(line.strip())
    if current is not None:
        raise BenchError(f"the kit's netlist never closes .subckt {name}")
    return found


def as_osdi_device(line):
    """A kit transistor line (M name, four nodes, model, L, W, nfin) as a BSIM-CMG instance (N name, l, nfin)."""
    fields = line.split()
    params = {key.lower(): value for key, _, value in (field.partition("=") for field in fields[6:])}
    if len(fields) < 8 or not fields[5].lower().startswith(("nmos", "pmos")) or "l" not in params \
            or "nfin" not in params:
        raise BenchError(f"the kit's transistor line is not M d g s b model L= W= nfin=: {line[:60]!r}")
    return " ".join(["N" + fields[0][1:], *fields[1:6], f"l={params['l']}", f"nfin={params['nfin']}"])


def cell_spice(cells, names=(CLOCK_CELL, DATA_CELL)):
    """Each named cell and the parasitic subcircuits it calls, its transistors as BSIM-CMG instances."""
    lines = []
    for name in names:
        if name not in cells:
            raise BenchError(f"the kit's netlist has no cell {name}")
        body = cells[name]
        called = [fields[-1] for fields in (line.split() for line in body[1:-1]) if fields[0][:1].lower() == "x"]
        for part in called:
            if part not in cells:
                raise BenchError(f"cell {name} calls {part}, which the kit's netlist does not define")
            lines += cells[part]
        lines += [as_osdi_device(line) if line[:1].lower() == "m" else line for line in body]
    return lines


PORTS = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)


def ports_of(lines, name):
    """The ports of one subcircuit in the given lines, in order."""
    for line in lines:
        match = PORTS.match(line)
        if match and match[1] == name:
            return match[2].split()
    raise BenchError(f"no subcircuit {name}")


def logic_load(supply="logic_vdd", vdd=None, netlist=None):
    """The load subcircuits and their instances on ck2 and q0 to q11, powered from their own supply so that the
    lane's meters and totals leave them out."""
    path = Path(netlist) if netlist is not None else kit_file(*KIT_NETLIST)
    if not path.is_file():
        raise BenchError(f"no kit netlist {path}")
    cells = cell_spice(subcircuits(path.read_text(errors="replace")))
    for name in (CLOCK_CELL, DATA_CELL):
        if [port.lower() for port in ports_of(cells, name)] != ["vss", "vdd", "a", "y"]:
            raise BenchError(f"cell {name} does not have the ports VSS VDD A Y")
    lines = ["* the logic's input stage: its clock buffer on ck2 and one gate on each q", *cells]
    if vdd is not None:
        lines.append(f"V{supply} {supply} 0 {vdd}")
    lines.append(f"Xlogic_ck2 0 {supply} ck2 logic_ck2_out {CLOCK_CELL}")
    lines += [f"Xlogic_q{bit} 0 {supply} q{bit} logic_q{bit}_out {DATA_CELL}" for bit in range(Q_BITS)]
    return "\n".join(lines)
