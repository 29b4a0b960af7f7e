#!/usr/bin/env python3
"""Writes analog/demux.sp: python3 analog/generate_demux.py [OUTPUT]."""
import sys
from pathlib import Path

OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("demux.sp")

lines = []
caps = []

def dev(name, d, g, s, kind, fins, why):
    b = "vdd" if kind.startswith("p") else "vss"
    lines.append(f"N{name} {d} {g} {s} {b} {kind}_lvt l=21n nfin={fins} $ {fins} fin{'s' if fins > 1 else ''}: {why}")

def local(*nets):
    for n in nets:
        caps.append(n)

def inverter(name, a, z, pf, nf, why):
    dev(f"{name}_p", z, a, "vdd", "pmos", pf, why)
    dev(f"{name}_n", z, a, "vss", "nmos", nf, why)

# 9T TSPC, positive edge, output is the complement of d; out floats while clk is low
def tspc(name, d, clk, out, reset=None, strong=False):
    a, x, y, m, n = (f"{name}_{s}" for s in "axymn")
    top = "vdd"
    if reset:
        top = f"{name}_r"
        dev(f"{name}_pr", top, reset, "vdd", "pmos", 2, "cuts the pull-up of x in reset")
        local(top)
    dev(f"{name}_p1", a, d, top, "pmos", 2, "input stack, sets the setup time")
    dev(f"{name}_p2", x, clk, a, "pmos", 2, "input stack, sets the setup time")
    dev(f"{name}_n1", x, d, "vss", "nmos", 1, "input pull-down, x has a whole low phase to settle")
    if reset:
        dev(f"{name}_nr", x, reset, "vss", "nmos", 2, "holds x low in reset, so ck2 stays low")
    dev(f"{name}_p3", y, clk, "vdd", "pmos", 2, "precharges y while clk is low")
    dev(f"{name}_n2", y, x, m, "nmos", 2, "fast y discharge keeps the q dip short")
    dev(f"{name}_n3", m, clk, "vss", "nmos", 2, "fast y discharge keeps the q dip short")
    sf = 3 if strong else 2
    dev(f"{name}_p4", out, y, "vdd", "pmos", sf, "output pull-up" + (", drives the clock buffer" if strong else ""))
    dev(f"{name}_n4", out, clk, n, "nmos", 1, "weak pull-down limits the q dip at the clk edge")
    dev(f"{name}_n5", n, y, "vss", "nmos", 1 if not strong else 2, "weak pull-down limits the q dip at the clk edge")
    local(a, x, y, m, n)

streams = [
    ("odd_edge", "d5"), ("even_edge", "d4"), ("odd_lo", "d3"), ("odd_up", "d2"), ("even_lo", "d1"), ("even_up", "d0"),
]
rank1 = {"even_up": "ckdb", "even_lo": "ckdb", "odd_up": "ckd", "odd_lo": "ckd", "even_edge": "ckeb_late", "odd_edge": "cke_late"}
rank2 = {"even_up": "ckd", "even_lo": "ckd", "odd_up": "ckdb", "odd_lo": "ckdb", "even_edge": "ckdb", "odd_edge": "ckeb"}
# outputs: (stream) -> (first bit pin, second bit pin)
pins = {"even_up": ("q0", "q4"), "even_lo": ("q1", "q5"), "odd_up": ("q2", "q6"), "odd_lo": ("q3", "q7"),
        "even_edge": ("q8", "q10"), "odd_edge": ("q9", "q11")}

out = []
out.append("* Pomtra demux: slicer retiming, edge resolving stage and 1:2 onto ck2 (written by analog/generate_demux.py)")
out.append(".subckt demux d5 d4 d3 d2 d1 d0 ckd ckdb cke ckeb rstn q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ck2 vdd vss")
out.append("* Every TSPC output floats while its clock is low, so the block has no DC operating point of its own.")
out.append("* Start a deck with uic, or with .options rshunt=1e9, which is enough for the operating point.")

def flush(label, note=()):
    out.append("")
    out.append(f"* {label}")
    out.extend(f"* {line}" for line in note)
    out.extend(lines)
    lines.clear()

# divider
inverter("reset_inv", "rstn", "rst", 2, 2, "reset is slow, two gate loads")
local("rst")
tspc("divider", "ck2_loop", "ckd", "divider_q", reset="rst", strong=True)
inverter("loop_inv1", "ck2", "ck2_loopn", 1, 1, "delay, minimum size")
inverter("loop_inv2", "ck2_loopn", "ck2_loop", 1, 1, "delay, minimum size")
local("divider_q", "ck2_loopn", "ck2_loop")
flush("ckd divider", ("It toggles from ck2 behind its two buffers and two more inverters, whose delay is the loop's hold",
                     "time (ck2 alone leaves 26 ps at ff_cold), and it reads no other clock, so it divides by two",
                     "whatever the spacing of ckd and ckdb.",
                     "Its release from rstn takes effect only while ckd is low, so ck2 never starts with a runt pulse."))

inverter("ck2_inv1", "divider_q", "ck2n", 4, 3, "drives both buffers and the retimer")
inverter("ck2_inv2", "ck2n", "ck2", 6, 4, "drives the port route, four holding flops and the loop's delay")
inverter("ck2b_inv1", "ck2n", "ck2b_pre", 3, 2, "drives the output clock's buffer only")
inverter("ck2b_inv2", "ck2b_pre", "ck2b", 6, 4, "drives the twelve output flops")
local("ck2n", "ck2b_pre", "ck2b")
flush("ck2 and ck2b", ("The output rank switches on ck2b, so q is steady around every rising ck2 at the logic. ck2b is",
                       "buffered from ck2n rather than from the loaded ck2, so it takes the odd streams' second bits",
                       "well before ckdb moves them."))

for clock, count in (("cke", 2), ("ckeb", 4)):
    chain = [clock] + [f"{clock}_delay{i}" for i in range(1, count)] + [f"{clock}_late"]
    for i in range(count):
        last = i == count - 1
        inverter(chain[i + 1] if not last else f"{clock}_delay{count}", chain[i], chain[i + 1], 2 if last else 1,
                 2 if last else 1, "drives one flop" if last else "delay, minimum size")
    local(*chain[1:])
flush("cke and ckeb delayed for the edge rank 1", (
    "An edge slicer with a tiny input resolves late. The delay moves its capture later, out of hold margin that",
    "rank 1 does not need. cke takes two inverters, not four, because the odd edge's rank 2 follows on ckeb, which",
    "the interpolator's duty-cycle error brings to within 97 ps of cke at ss_hot."))

tspc("retime", "ck2n", "ckdb", "retime_q")
inverter("ck2db_inv", "retime_q", "ck2db", 3, 2, "drives two early flops and one inverter")
inverter("ck2d_inv", "ck2db", "ck2d", 3, 2, "drives two late flops")
local("retime_q", "ck2d", "ck2db")
flush("ck2 retimed on ckdb", ("The even data streams change on ckd, as ck2 does, so they are split on ck2d and ck2db instead.",
                              "The retimer samples ck2n, which settles about 45 ps before the loaded ck2 at ss_hot, because",
                              "the interpolator's duty-cycle error brings ckdb to within 93 ps of ckd there."))

out.append("")
out.append("* Rank 2 gives a late edge decision a second flop to resolve in. The data streams take the same")
out.append("* stage, so all twelve q bits have the same latency.")
for s, d in streams:
    r1, r2 = f"{s}_rank1", f"{s}_rank2"
    tspc(r1, d, rank1[s], r1)
    tspc(r2, r1, rank2[s], r2)
    local(r1, r2)
    flush(f"{s.replace('_', ' ')} ({d}), rank 1 on {rank1[s]}, rank 2 on {rank2[s]}")

def flop11(name, d, clk, q, outputfins):
    tspc(name, d, clk, f"{name}_b")
    inverter(f"{name}_inv", f"{name}_b", q, outputfins[0], outputfins[1],
             "drives the 30 um route to the logic" if q.startswith("q") else "static copy, held for a ck2 period")
    local(f"{name}_b")
    if not q.startswith("q"):
        local(q)

for s, d in streams:
    r2 = f"{s}_rank2"
    first, second = pins[s]
    if s.startswith("even") and "edge" not in s:
        flop11(f"{s}_early", r2, "ck2db", f"{s}_early", (2, 2))
        flop11(f"{s}_late", r2, "ck2d", f"{s}_late", (2, 2))
        flop11(f"{s}_out1", f"{s}_early", "ck2b", first, (3, 3))
        flop11(f"{s}_out2", f"{s}_late", "ck2b", second, (3, 3))
    else:
        flop11(f"{s}_early", r2, "ck2", f"{s}_early", (2, 2))
        flop11(f"{s}_out1", f"{s}_early", "ck2b", first, (3, 3))
        flop11(f"{s}_out2", r2, "ck2b", second, (3, 3))
    flush(f"{s.replace('_', ' ')}, 1:2 onto ck2 ({first}, {second})")

out.append("")
out.append("* wire load on local nets")
for c in caps:
    out.append(f"C{c} {c} vss {{0.15f*wire*cfac}}")
out.append(".ends demux")
OUTPUT.write_text("\n".join(out) + "\n")
n = sum(1 for l in out if l.startswith("N"))
print("devices", n, "local nets", len(caps))
