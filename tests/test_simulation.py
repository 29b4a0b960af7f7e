"""Known answers for the corner settings, the waveform reader and the mismatch drawn on a deck."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib import simulation  # noqa: E402
from lib.common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def corner_environment(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_VDDQ": "0.7",
            "SIGNOFF_TEMP": "25", "SIGNOFF_RFAC": "1.0", "SIGNOFF_CFAC": "1.0", "SIGNOFF_WIRE": "1",
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}


# corner settings

def test_corner_is_read(tmp_path):
    corner = simulation.corner_from_environment(corner_environment(tmp_path))
    assert (corner.vdd, corner.wire, corner.rfac) == (0.7, 1.0, 1.0)


@pytest.mark.parametrize("name", ["SIGNOFF_WIRE", "SIGNOFF_NETLIST", "SIGNOFF_VDDQ", "SIGNOFF_CORNER"])
def test_missing_setting_stops(tmp_path, name):
    environment = corner_environment(tmp_path)
    del environment[name]
    with pytest.raises(BenchError, match=name):
        simulation.corner_from_environment(environment)


def test_garbled_setting_stops(tmp_path):
    environment = corner_environment(tmp_path) | {"SIGNOFF_RFAC": "1.1x"}
    with pytest.raises(BenchError, match="SIGNOFF_RFAC"):
        simulation.corner_from_environment(environment)


def test_missing_netlist_file_stops(tmp_path):
    environment = corner_environment(tmp_path) | {"SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    with pytest.raises(BenchError, match="names no file"):
        simulation.corner_from_environment(environment)


# waveforms

def test_waveform_is_read():
    waves = simulation.read_wrdata(CASES / "wave_short.txt", ["a", "b"])
    assert waves["a"][2] == 1.0 and waves["b"][0] == 1.0


def test_waveform_faults(tmp_path):
    with pytest.raises(BenchError, match="not numeric"):
        simulation.read_wrdata(CASES / "wave_garbled.txt", ["a", "b"])
    with pytest.raises(BenchError, match="no waveform"):
        simulation.read_wrdata(tmp_path / "missing.txt", ["a", "b"])
    with pytest.raises(BenchError, match="columns"):
        simulation.read_wrdata(CASES / "wave_short.txt", ["a"])
    with pytest.raises(BenchError, match="before the analysis"):
        simulation.read_wrdata(CASES / "wave_short.txt", ["a", "b"], stop=10e-12)


# mismatch

def test_mismatch_reaches_subcircuits_a_deck_defines_or_includes(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a b\nN1 a b 0 0 nmos_lvt l=21n nfin=4\n.ends cell\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    corner = simulation.Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, tmp_path / "header.spice", netlist, tmp_path,
                            seed=1)
    body = "\n".join([f'.include "{cell}"', ".subckt bank a b", "Xslicer2 a b cell", ".ends bank",
                      "Xlane 1 2 bank", "Xslicer3 1 2 cell", ".control", "op", ".endc"])
    path, top = simulation.with_mismatch(corner, "deck", body)
    draws = (tmp_path / "deck_draws.txt").read_text()
    assert "xlane.xslicer2.n1 " in draws and "xslicer3.n1 " in draws and ".subckt" not in top
    assert "Xlane 1 2 bank__xlane" in top and ".control" in top
    body = body.replace("Xlane 1 2 bank", "Xother 1 2 bank")
    simulation.with_mismatch(corner, "placed", body)
    assert "xlane.xslicer3.n1 " in (tmp_path / "placed_draws.txt").read_text()
    with pytest.raises(BenchError, match="does not exist"):
        simulation.with_mismatch(corner, "bad", '.include "/no/such/file.sp"\nXlane 1 2 cell\n')


def test_mismatch_reaches_subcircuits_that_the_netlist_includes(tmp_path):
    cell = tmp_path / "cell.sp"
    cell.write_text(".subckt cell a b\nN1 a b 0 0 nmos_lvt l=21n nfin=4\n.ends cell\n")
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(f'* leaves\n.include "{cell}"\n')
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* leaf blocks\n.include "{leaves}"\n')
    corner = simulation.Corner("tt", "tt", 0.7, 0.7, 25, 1.0, 1.0, 1.0, tmp_path / "header.spice", netlist, tmp_path,
                            seed=1)
    path, top = simulation.with_mismatch(corner, "deck", "Xlane 1 2 cell\n.control\nop\n.endc")
    assert "xlane.n1 " in (tmp_path / "deck_draws.txt").read_text()
    assert ".include" not in path.read_text() and ".subckt cell__xlane" in path.read_text().lower()
    netlist.write_text('.include "/no/such/leaf.sp"\n')
    with pytest.raises(BenchError, match="does not exist"):
        simulation.with_mismatch(corner, "bad", "Xlane 1 2 cell\n")
