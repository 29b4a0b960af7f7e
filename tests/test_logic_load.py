"""The logic's input stage read from the kit's cell netlists."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from lib.common import BenchError  # noqa: E402
from parts import logic_load  # noqa: E402

CELLS = """* a two-cell library in the kit's format
.subckt PM_INVx1_ASAP7_75t_R%A vss 22 10
c1 22 vss 0.01f $X=0.072 $Y=0.135
r1 22 10 10.3 $w=1.3e-08 $l=4.95e-08
+ $Y=0.234
.ends
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 Y N_M0_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08
+ nfin=3 $X=0.071 $Y=0.162
x_PM_INVx1_ASAP7_75t_R%A vss A N_M0_g PM_INVx1_ASAP7_75t_R%A
.ends
.subckt BUFx4_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
.ends
"""


def test_cells_are_read_with_their_parasitics_and_transistors_as_osdi_instances(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS)
    text = logic_load.logic_load(vdd=0.7, netlist=netlist).splitlines()
    assert "N0 Y N_M0_g VSS VSS nmos_rvt l=2e-08 nfin=3" in text
    assert "N1 Y N_M0_g VDD VDD pmos_rvt l=2e-08 nfin=3" in text
    assert "r1 22 10 10.3" in text
    assert text.index(".subckt PM_INVx1_ASAP7_75t_R%A vss 22 10") < text.index(".subckt INVx1_ASAP7_75t_R VSS VDD A Y")
    assert "Vlogic_vdd logic_vdd 0 0.7" in text
    assert "Xlogic_ck2 0 logic_vdd ck2 logic_ck2_out BUFx4_ASAP7_75t_R" in text
    assert sum(line.startswith("Xlogic_q") for line in text) == 12
    assert not any("$" in line or line.startswith("M") for line in text)


def test_a_missing_cell_or_parasitic_part_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(CELLS.replace("BUFx4", "BUFx2"))
    with pytest.raises(BenchError, match="no cell BUFx4"):
        logic_load.logic_load(netlist=netlist)
    netlist.write_text(CELLS.replace(".subckt PM_INVx1", ".subckt PM_INVx2"))
    with pytest.raises(BenchError, match="does not define"):
        logic_load.logic_load(netlist=netlist)
    with pytest.raises(BenchError, match="no kit netlist"):
        logic_load.logic_load(netlist=tmp_path / "absent.sp")


@pytest.mark.parametrize("broken", [
    CELLS.replace("nfin=2\n.ends", "\n.ends"),
    CELLS.replace(".ends\n.subckt BUFx4", ".subckt BUFx4"),
    CELLS.replace("VSS VDD A Y\nM0 Y A", "VDD VSS A Y\nM0 Y A"),
])
def test_a_garbled_cell_fails(tmp_path, broken):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(broken)
    with pytest.raises(BenchError):
        logic_load.logic_load(netlist=netlist)


def test_the_kits_own_cells_are_found():
    text = logic_load.logic_load()
    assert ".subckt BUFx4_ASAP7_75t_R VSS VDD A Y" in text and ".subckt INVx1_ASAP7_75t_R VSS VDD A Y" in text
