"""Known answers for the threshold mismatch transform."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib import corners, lane_deck, mismatch  # noqa: E402
from lib.mismatch import SIGMA_ONE_FIN, BenchError, draw, transform  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

LEAF = """\
* leaf with two devices
.subckt leaf a b vdd vss
Nup a b vdd vdd pmos_lvt l=21n nfin=2 $ pull-up
Ndown a b vss vss nmos_lvt l=21n nfin=3
.ends leaf
"""

FILTER = """\
.subckt filter a b r=1k
Rseries a b {r}
Cshunt b 0 1f
.ends filter
"""

PAIR = """\
.subckt pair in out vdd vss
Xone in mid vdd vss leaf
Xtwo mid out vdd vss leaf
Xrc out load filter r=2k
.ends pair
"""


def two_level(seed=3):
    return transform(LEAF + FILTER + PAIR, "Xtop in out vdd 0 pair\nXload out far filter\nVdd vdd 0 0.7\n", seed)


def subcircuits(text):
    return re.findall(r"^\.subckt (\S+)", text, flags=re.MULTILINE)


# draws

def test_draw_depends_on_seed_and_path_only():
    first = draw(1, "xlane.xslicer0.ninp", 4)
    assert draw(1, "xlane.xslicer0.ninp", 4) == first
    assert draw(1, "XLANE.XSLICER0.NINP", 4) == first
    assert draw(2, "xlane.xslicer0.ninp", 4) != first
    assert draw(1, "xlane.xslicer1.ninp", 4) != first
    assert draw(1, "xlane.xslicer0.ninp", 16) == pytest.approx(first / 2, rel=1e-12)


def test_draw_statistics_and_fin_scaling():
    one = np.array([draw(7, f"xbench.xcell{index}.n1", 1) for index in range(8000)])
    sixteen = np.array([draw(7, f"xbench.xcell{index}.n2", 16) for index in range(8000)])
    assert np.std(one) == pytest.approx(SIGMA_ONE_FIN, rel=0.03)
    assert abs(np.mean(one)) < 3 * SIGMA_ONE_FIN / np.sqrt(len(one))
    assert np.std(one) / np.std(sixteen) == pytest.approx(4, rel=0.04)


def test_fins_count_nfin_nf_and_m():
    cell = """\
.subckt four a g vss
Nfin a g vss vss nmos_lvt l=21n nfin=16
Nfingers a g vss vss nmos_lvt l=21n nfin=4 nf=4
Nmultiple a g vss vss nmos_lvt l=21n nfin=2 nf=2 m=4
Nsingle a g vss vss nmos_lvt l=21n NFIN=1
.ends four
"""
    top = "\n".join(f"Xcell{index} a g 0 four" for index in range(2000))
    draws = transform(cell, top, 5).draws
    assert draws["xcell7.nfin"][0] == draws["xcell7.nfingers"][0] == draws["xcell7.nmultiple"][0] == 16
    assert draws["xcell7.nsingle"][0] == 1
    assert draws["xcell7.nmultiple"][1] == pytest.approx(draw(5, "xcell7.nmultiple", 16), rel=1e-6)
    single = np.array([value for path, (fins, value) in draws.items() if fins == 1])
    many = np.array([value for path, (fins, value) in draws.items() if fins == 16])
    assert len(single) == 2000 and len(many) == 6000
    assert np.std(single) / np.std(many) == pytest.approx(4, rel=0.04)


# hierarchy

def test_two_level_copies_and_paths():
    result = two_level()
    assert subcircuits(result.definitions) == ["leaf__xtop_xone", "leaf__xtop_xtwo", "filter", "pair__xtop"]
    assert sorted(result.draws) == ["xtop.xone.ndown", "xtop.xone.nup", "xtop.xtwo.ndown", "xtop.xtwo.nup"]
    assert result.draws["xtop.xone.nup"] == (2, pytest.approx(draw(3, "xtop.xone.nup", 2), rel=1e-6))
    assert result.draws["xtop.xone.nup"][1] != result.draws["xtop.xtwo.nup"][1]
    assert "Xone in mid vdd vss leaf__xtop_xone\n" in result.definitions
    assert "Xtwo mid out vdd vss leaf__xtop_xtwo\n" in result.definitions
    assert "Xrc out load filter r=2k\n" in result.definitions
    assert FILTER in result.definitions
    assert result.top == "Xtop in out vdd 0 pair__xtop\nXload out far filter\nVdd vdd 0 0.7\n"


def test_draw_goes_before_the_trailing_comment():
    value = two_level().draws["xtop.xone.nup"][1]
    assert f"Nup a b vdd vdd pmos_lvt l=21n nfin=2 delvtrand={value:.6e} $ pull-up\n" in two_level().definitions


def test_every_transistor_line_carries_its_draw():
    result = two_level()
    lines = [line for line in result.definitions.splitlines() if line.startswith("N")]
    assert len(lines) == len(result.draws) == 4
    assert all(line.count("delvtrand=") == 1 for line in lines)


def test_continuation_lines_and_parameters_survive():
    definitions = """\
.subckt cell a b
+ c vdd
+ vss gain=1
Nwide a b
* a comment inside the statement
+ c vss nmos_lvt l=21n
+ nfin = 4 ; nf=99 is commented out
Rload c vdd {1k*gain}
.ends cell
"""
    top = """\
.include "bench header.spice"
.param shared=2
Xfirst n1 n2
+ n3 vdd 0 cell
+ gain={shared*2}
Xsecond n1 n2 n3 vdd 0 cell gain = 3
Xthird n1 n2 n3 vdd 0 cell gain='shared + 1'
"""
    result = transform(definitions, top, 1)
    assert result.top.splitlines() == [".include \"bench header.spice\"", ".param shared=2", "Xfirst n1 n2",
                                       "+ n3 vdd 0 cell__xfirst", "+ gain={shared*2}",
                                       "Xsecond n1 n2 n3 vdd 0 cell__xsecond gain = 3",
                                       "Xthird n1 n2 n3 vdd 0 cell__xthird gain='shared + 1'"]
    value = result.draws["xfirst.nwide"][1]
    assert f"+ nfin = 4 delvtrand={value:.6e} ; nf=99 is commented out" in result.definitions
    assert result.draws["xfirst.nwide"][0] == 4
    assert ".subckt cell__xsecond a b\n+ c vdd\n+ vss gain=1\n" in result.definitions
    assert "Rload c vdd {1k*gain}" in result.definitions


def test_top_level_transistor_and_control_block():
    top = "Nalone d g 0 0 nmos_lvt l=21n nfin=2\n.control\nop\nXnot a circuit line\n.endc\n"
    result = transform("", top, 1)
    assert list(result.draws) == ["nalone"]
    assert result.top.splitlines()[1:] == [".control", "op", "Xnot a circuit line", ".endc"]


def test_same_text_twice():
    assert two_level(11) == two_level(11)
    assert two_level(11).definitions != two_level(12).definitions


# refusals

REFUSED = {
    "unclosed": (LEAF.replace(".ends leaf\n", ""), "Xa a b vdd 0 leaf", "has no .ends"),
    "stray ends": (LEAF + ".ends\n", "Xa a b vdd 0 leaf", "outside any .subckt"),
    "ends names another": (LEAF.replace(".ends leaf", ".ends pair"), "Xa a b vdd 0 leaf", "closes"),
    "nested": (LEAF.replace(".ends leaf", ".subckt inner a\n.ends inner\n.ends leaf"), "Xa a b vdd 0 leaf",
               "nested"),
    "defined twice": (LEAF + LEAF, "Xa a b vdd 0 leaf", "defined twice"),
    "unknown in top": (LEAF, "Xa a b vdd 0 leaves", "unknown subcircuit leaves"),
    "unknown below": (LEAF + PAIR, "Xa a b vdd 0 leaf", "unknown subcircuit filter"),
    "already drawn": (LEAF.replace("nfin=3", "nfin=3 delvtrand=0.01"), "Xa a b vdd 0 leaf", "already carries"),
    "no nfin": (LEAF.replace("nfin=3", ""), "Xa a b vdd 0 leaf", "has no nfin"),
    "words for nfin": (LEAF.replace("nfin=3", "nfin=three"), "Xa a b vdd 0 leaf", "not a positive number"),
    "zero fins": (LEAF.replace("nfin=3", "nfin=0"), "Xa a b vdd 0 leaf", "not a positive number"),
    "nfin expression": (LEAF.replace("nfin=3", "nfin={2*k}"), "Xa a b vdd 0 leaf", "an expression"),
    "nf expression": (LEAF.replace("nfin=3", "nfin=3 nf={k}"), "Xa a b vdd 0 leaf", "an expression"),
    "m non-numeric": (LEAF.replace("nfin=3", "nfin=3 m=1x"), "Xa a b vdd 0 leaf", "not a positive number"),
    "nfin twice": (LEAF.replace("nfin=3", "nfin=3 nfin=4"), "Xa a b vdd 0 leaf", "twice"),
    "no model": (LEAF, "Nbare d g s", "four terminals and a model"),
    "recursion": (".subckt loop a\nXagain a loop\nNd a a 0 0 nmos_lvt l=21n nfin=1\n.ends loop\n", "Xa a loop",
                  "recursive"),
    "recursion through two": (".subckt ping a\nXb a pong\n.ends ping\n.subckt pong a\nXc a ping\n.ends pong\n"
                              + LEAF, "Xa a b vdd 0 leaf", "recursive"),
    "no transistor": (FILTER, "Xa a b filter", "without mismatch"),
    "transistor not reached": (LEAF + FILTER, "Xa a b filter", "without mismatch"),
    "empty": ("", "Vdd vdd 0 0.7", "without mismatch"),
    "instance twice": (LEAF, "Xa a b vdd 0 leaf\nXA c d vdd 0 leaf", "second instance"),
    "M device": (".subckt old a\nMone a a 0 0 nmos l=1u w=1u\n.ends old\n", "Xa a old", "M device"),
    "element outside": (LEAF + "Nloose d g 0 0 nmos_lvt l=21n nfin=1\n", "Xa a b vdd 0 leaf", "belongs in the top"),
    "subckt in top": (LEAF, ".subckt extra a\n.ends extra\nXa a b vdd 0 leaf", "belongs in the definitions"),
    "leading continuation": ("+ a b\n" + LEAF, "Xa a b vdd 0 leaf", "follows no statement"),
    "open brace": (LEAF.replace("nfin=3", "nfin={3"), "Xa a b vdd 0 leaf", "unbalanced"),
    "open quote": (LEAF, "Xa a b vdd 0 leaf gain='2", "unbalanced"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refusal(case):
    definitions, top, message = REFUSED[case]
    with pytest.raises(BenchError, match=message):
        transform(definitions, top, 1)


@pytest.mark.parametrize("seed", [1.0, "1", True, None])
def test_seed_must_be_an_integer(seed):
    with pytest.raises(BenchError, match="integer"):
        transform(LEAF, "Xa a b vdd 0 leaf", seed)


def test_command_line(tmp_path, capsys):
    (tmp_path / "cells.sp").write_text(LEAF)
    (tmp_path / "top.sp").write_text("Xa a b vdd 0 leaf\n")
    assert mismatch.main(["--seed", "2", str(tmp_path / "cells.sp"), "--top", str(tmp_path / "top.sp"),
                          "--out", str(tmp_path / "out")]) == 0
    rows = (tmp_path / "out" / "draws.txt").read_text().splitlines()
    assert rows[0] == "path fins delvtrand_mV" and rows[1].startswith("xa.nup 2 ")
    assert float(rows[1].split()[2]) == pytest.approx(draw(2, "xa.nup", 2) * 1e3, rel=1e-6)
    assert (tmp_path / "out" / "top.spice").read_text() == "Xa a b vdd 0 leaf__xa\n"
    (tmp_path / "top.sp").write_text("Xa a b vdd 0 leaves\n")
    assert mismatch.main(["--seed", "2", str(tmp_path / "cells.sp"), "--top", str(tmp_path / "top.sp"),
                          "--out", str(tmp_path / "out")]) == 1
    assert "unknown subcircuit" in capsys.readouterr().err


# ngspice applies the draw

def currents(folder, name, circuit):
    """Drain currents of the deck's sources at one operating point, by source name."""
    models = PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    assert models.is_file(), f"no model file {models}"
    (folder / ".spiceinit").write_text(corners.spiceinit())
    sources = re.findall(r"^(V\w+)", circuit, flags=re.MULTILINE)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* mismatch check {name}\n.include \"{models}\"\n{circuit}\n.control\nop\n"
                    + "".join(f"print i({source})\n" for source in sources) + ".endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|unknown parameter", log, flags=re.MULTILINE), log[-2000:]
    found = {match[0]: -float(match[1]) for match in re.findall(r"^i\((v\w+)\)\s*=\s*(\S+)", log, flags=re.MULTILINE)}
    assert set(found) == {source.lower() for source in sources}, log[-2000:]
    return found


def test_ngspice_applies_the_listed_draw(tmp_path):
    cell = ".subckt one d g s\nN1 d g s s nmos_lvt l=21n nfin=2\n.ends one\n"
    top = "Xa da g 0 one\nXb db g 0 one\nVda da 0 0.7\nVdb db 0 0.7\nVg g 0 0.35\n"
    result = transform(cell, top, 1)
    first, second = result.draws["xa.n1"][1], result.draws["xb.n1"][1]
    assert abs(first - second) > 5e-3

    # the same draws typed on plain devices, and one device without any
    plain = (f"Npa pa g 0 0 nmos_lvt l=21n nfin=2 delvtrand={first:.6e}\n"
             f"Npb pb g 0 0 nmos_lvt l=21n nfin=2 delvtrand={second:.6e}\n"
             "Nzero pz g 0 0 nmos_lvt l=21n nfin=2\nVpa pa 0 0.7\nVpb pb 0 0.7\nVpz pz 0 0.7\nVg g 0 0.35\n")
    drawn = currents(tmp_path, "drawn", result.definitions + result.top)
    typed = currents(tmp_path, "typed", plain)
    assert drawn["vda"] > 0 and drawn["vdb"] > 0
    assert abs(drawn["vda"] / drawn["vdb"] - 1) > 0.05
    assert drawn["vda"] == pytest.approx(typed["vpa"], rel=1e-6)
    assert drawn["vdb"] == pytest.approx(typed["vpb"], rel=1e-6)
    assert (drawn["vda"] > typed["vpz"]) == (first > 0)


# the lane

def lane_text():
    leaves = sorted(path for path in (ROOT / "analog").glob("*.sp") if path.name != "lane.sp")
    return leaves, "\n".join(path.read_text() for path in leaves) + "\n" + (ROOT / "analog" / "lane.sp").read_text()


def test_every_lane_transistor_gets_a_draw():
    leaves, definitions = lane_text()
    devices = {path.stem: len(re.findall(r"^N", path.read_text(), flags=re.MULTILINE)) for path in leaves}
    lane = re.sub(r"\n\+", " ", (ROOT / "analog" / "lane.sp").read_text())
    instances = re.findall(r"^(X\w+) .* (\w+)$", lane, flags=re.MULTILINE)
    assert ("Xslicer3", "slicer") in instances and len(instances) == 14

    result = transform(definitions, lane_deck.lane_instance(), 1)
    assert len(result.draws) == sum(devices[cell] for _, cell in instances) == 1300
    for instance, cell in instances:
        prefix = f"xlane.{instance.lower()}."
        assert sum(path.startswith(prefix) for path in result.draws) == devices[cell], instance
    assert sum(path.startswith("xlane.xslicer") for path in result.draws) == 6 * devices["slicer"]
    assert result.draws["xlane.xslicer3.ninp"][0] == 4
    assert result.definitions.count("delvtrand=") == len(result.draws)
    assert result.top.endswith(" lane__xlane\n")
    assert "\n.subckt pad pad vddq vss\n" in result.definitions

    again = transform(definitions, lane_deck.lane_instance(), 1)
    assert (again.definitions, again.top, again.draws) == (result.definitions, result.top, result.draws)


def test_top_level_blocks_placed_under_the_lane_draw_as_in_the_lane():
    cell = ".subckt cell a b\nN1 a b 0 0 nmos_lvt l=21n nfin=4\n.ends cell\n"
    lane = ".subckt lane a b\nXslicer3 a b cell\n.ends lane\n"
    placed = mismatch.transform(cell, "Xslicer3 1 2 cell\n", 1, place="xlane")
    whole = mismatch.transform(lane + cell, "Xlane 1 2 lane\n", 1)
    assert list(placed.draws) == ["xlane.xslicer3.n1"]
    assert placed.draws == whole.draws
    with pytest.raises(BenchError, match="place"):
        mismatch.transform(cell, "Xslicer3 1 2 cell\n", 1, place="xLane.")
