"""Known answers for the flow bench's reading of the flow's reports, and the constraints read by OpenSTA."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
from benches import flow as flow_bench  # noqa: E402
from lib.common import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
REPORT = (CASES / "flow_report.rpt").read_text()


def run_folder(folder, report="flow_report.rpt", sdc="flow_final.sdc"):
    """A finished run folder laid out as the flow leaves it, from the short cases."""
    files = {"reports": [(report, "6_flow.rpt"), ("flow_power_tt.txt", "6_power_tt.txt")],
             "results": [(sdc, "6_final.sdc")],
             "logs": [("flow_route.json", "5_2_route.json"), ("flow_finish.json", "6_report.json")]}
    for kind, pairs in files.items():
        target = folder / kind / flow_bench.DESIGN_FOLDER
        target.mkdir(parents=True)
        for case, name in pairs:
            shutil.copy(CASES / case, target / name)
    return folder


def reversed_rows(text, name):
    """The report with the rows of one section in the opposite order."""
    lines = text.splitlines()
    start = lines.index(f"== {name}") + 3
    end = next(index for index in range(start, len(lines)) if lines[index].startswith("== "))
    return "\n".join(lines[:start] + lines[start:end][::-1] + lines[end:]) + "\n"


# the final report

def test_report_figures():
    report = flow_bench.parse_flow_report(REPORT)
    assert report["periods"] == {"ck2": 500.0, "wclk": 2000.0}
    assert report["setup"]["WC"][0] == ("regs_i.prbs_select[0]$_DFFE_PN0P_/QN",
                                        "check_i.symbol_errors[25]$_DFFE_PN0P_/D", -938.39)
    assert report["setup"]["BC"][0][2] == 112.5
    assert report["hold"]["BC"][0] == ("q[3]", "deser_i.q_reg[3]$_DFF_PN0_/D", -6.25)
    assert report["hold"]["WC"][0][2] == 41.2
    assert report["electrical"] == {"WC": 3, "BC": 1}


@pytest.mark.parametrize("name", ["setup WC", "hold BC"])
def test_worst_path_in_either_order(name):
    for text in (REPORT, reversed_rows(REPORT, name)):
        report = flow_bench.parse_flow_report(text)
        kind, corner = name.split()
        assert report[kind][corner][0][2] == {"setup": -938.39, "hold": -6.25}[kind]


def test_report_in_nanoseconds_gives_picoseconds():
    report = flow_bench.parse_flow_report((CASES / "flow_report_ns.rpt").read_text())
    assert report["periods"] == {"ck2": 500.0, "wclk": 2000.0}
    assert report["setup"]["WC"][0][2] == pytest.approx(-938.39)
    assert report["hold"]["BC"][0][2] == pytest.approx(-6.25)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("== hold BC\n", "== hold fast\n"), "no section 'hold BC'"),
    (lambda text: text.replace("== end\n", ""), "stops before its 'end'"),
    (lambda text: text.replace("time 1ps", "time 1 ps"), "unread line in the units"),
    (lambda text: text.replace("time 1ps\n", ""), "no time unit"),
    (lambda text: text.replace("wclk                   2000.00", "wclk                   2e3ps"), "unread line in the clock"),
    (lambda text: text.replace("-938.39", "-938.39 (VIOLATED)", 1), "unread line in the setup WC paths"),
    (lambda text: text.replace("  -6.25", "  n/a"), "unread line in the hold BC paths"),
    (lambda text: text.replace("-458.78 (VIOLATED)", "-458.78"), "unread line in the electrical checks at BC"),
    (lambda text: "stray line\n" + text, "before its first section"),
    (lambda text: text + "== setup WC\n", "section 'setup WC' twice"),
    (lambda text: text.replace("rstn (input)", "rstn"), "unread line in the setup WC paths"),
])
def test_garbled_report_fails(change, message):
    with pytest.raises(BenchError, match=message):
        flow_bench.parse_flow_report(change(REPORT))


def test_section_without_paths_fails():
    lines = REPORT.splitlines()
    start = lines.index("== hold WC")
    text = "\n".join(lines[:start + 3] + lines[start + 4:]) + "\n"
    with pytest.raises(BenchError, match="no hold WC path"):
        flow_bench.parse_flow_report(text)


# the final SDC

def test_derate_from_final_sdc():
    assert flow_bench.parse_derate((CASES / "flow_final.sdc").read_text()) == 5.0


def test_uneven_derate_gives_the_smaller_side():
    assert flow_bench.parse_derate((CASES / "flow_final_uneven_derate.sdc").read_text()) == 3.0


def test_missing_derate_reads_zero():
    assert flow_bench.parse_derate((CASES / "flow_final_no_derate.sdc").read_text()) == 0.0


@pytest.mark.parametrize("text, message", [
    ("create_clock -name ck2 -period 500 [get_ports ck2]\nset_timing_derate -late five\n", "unread derate line"),
    ("create_clock -name ck2 -period 500 [get_ports ck2]\nset_timing_derate 1.05\n", "without -early or -late"),
    ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n", "creates no clock"),
])
def test_garbled_sdc_fails(text, message):
    with pytest.raises(BenchError, match=message):
        flow_bench.parse_derate(text)


# a whole run folder

def test_figures_of_a_run(tmp_path):
    values, _ = flow_bench.figures(run_folder(tmp_path))
    assert values["setup_slack_ps"] == -938.39
    assert values["hold_slack_ps"] == -6.25
    assert values["setup_slack_fast_ps"] == 112.5
    assert values["hold_slack_slow_ps"] == 41.2
    assert values["violations"] == 3 + 3 + 1
    assert values["drc_violations"] == 3
    assert values["derate_pct"] == 5.0
    assert (values["fast_clock_period_ps"], values["word_clock_period_ps"]) == (500.0, 2000.0)
    assert values["cells"] == 9120
    assert values["power_tt_mw"] == 1.71


@pytest.mark.parametrize("kind, name, text, message", [
    ("reports", "6_flow.rpt", None, "6_flow.rpt is missing"),
    ("reports", "6_flow.rpt", "", "6_flow.rpt is empty"),
    ("results", "6_final.sdc", None, "6_final.sdc is missing"),
    ("logs", "5_2_route.json", None, "5_2_route.json is missing"),
    ("logs", "5_2_route.json", "{\"detailedroute__route__wirelength\": 5}", "has no detailedroute__route__drc_errors"),
    ("logs", "5_2_route.json", "{\"detailedroute__route__drc_errors\": \"ERR\"}", "gives detailedroute__route__drc_errors"),
    ("logs", "5_2_route.json", "{\"detailedroute__route__drc_errors\": -1}", "gives detailedroute__route__drc_errors"),
    ("logs", "5_2_route.json", "drc_errors 3", "is not JSON"),
    ("logs", "6_report.json", None, "6_report.json is missing"),
    ("reports", "6_power_tt.txt", "power_tt_mw = ?\n", "gives no power_tt_mw"),
])
def test_run_with_a_missing_or_garbled_file_fails(tmp_path, kind, name, text, message):
    path = run_folder(tmp_path) / kind / flow_bench.DESIGN_FOLDER / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        flow_bench.figures(tmp_path)


def test_run_without_word_clock_fails(tmp_path):
    report = REPORT.replace("wclk   ", "wck    ")
    folder = run_folder(tmp_path / "run")
    (folder / "reports" / flow_bench.DESIGN_FOLDER / "6_flow.rpt").write_text(report)
    with pytest.raises(BenchError, match="no clock wclk"):
        flow_bench.figures(folder)


def test_failed_flow_fails_the_bench(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo 'Error: floorplan.tcl, 12 ORD-2010' >&2\nexit 3\n")
    monkeypatch.setattr(flow_bench, "FLOW_SCRIPT", script)
    with pytest.raises(BenchError, match="exit code 3: Error: floorplan.tcl, 12 ORD-2010"):
        flow_bench.bench_flow(tmp_path)


def test_bench_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["flow"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# the constraints with and without the host clock

SDC = ROOT / "flow" / "rx_logic.sdc"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7"

NETLIST = """module rx_logic(input ck2, {host_port} input rstn, input [11:0] q, output wclk, input reg_write,
  input [4:0] reg_address, input [31:0] reg_write_data, output [31:0] reg_read_data, output [31:0] sel,
  output [41:0] trim, output [5:0] vref_code, output [3:0] scale, output zero, output park,
  output [15:0] pattern_upper, output [15:0] pattern_lower);
  wire divider, host_data, word_data;
  DFFHQNx1_ASAP7_75t_R divider_flop (.CLK(ck2), .D(divider), .QN(divider));
  BUFx4_ASAP7_75t_R \\deser_i.word_clock_buffer  (.A(divider), .Y(wclk));
  DFFHQNx1_ASAP7_75t_R host_flop (.CLK({host_clock}), .D(reg_write_data[0]), .QN(host_data));
  DFFHQNx1_ASAP7_75t_R word_flop (.CLK(wclk), .D(host_data), .QN(word_data));
  DFFHQNx1_ASAP7_75t_R read_flop (.CLK({host_clock}), .D(word_data), .QN(reg_read_data[0]));
endmodule
"""

SCRIPT = """read_lef {platform}/lef/asap7_tech_1x_201209.lef
read_lef {platform}/lef/asap7sc7p5t_28_R_1x_220121a.lef
read_liberty {platform}/lib/NLDM/asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib
read_liberty {platform}/lib/NLDM/asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz
read_verilog {netlist}
link_design rx_logic
read_sdc {sdc}
report_clock_properties
report_checks -to word_flop/D -path_delay min_max -format end
"""


def read_constraints(folder, host):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on PATH")
    netlist = folder / "rx_logic.v"
    netlist.write_text(NETLIST.format(host_port="input hclk," if host else "", host_clock="hclk" if host else "wclk"))
    script = folder / "read.tcl"
    script.write_text(SCRIPT.format(platform=PLATFORM, netlist=netlist, sdc=SDC))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_constraints_with_host_clock(tmp_path):
    text = read_constraints(tmp_path, host=True)
    assert re.search(r"^hclk\s+1000\.00\s", text, re.MULTILINE)
    assert re.search(r"^wclk\s+2000\.00\s.*\(generated\)", text, re.MULTILINE)
    # the crossing keeps a bound of one word clock and loses its hold check
    assert "max_delay/setup group path delay" in text
    assert re.search(r"^word_flop/D \S+\s+19\d\d\.\d\d\s", text, re.MULTILINE)
    assert "min_delay/hold" not in text
    assert "STA-0366" not in text


def test_constraints_without_host_clock(tmp_path):
    text = read_constraints(tmp_path, host=False)
    assert not re.search(r"^hclk\s", text, re.MULTILINE)
    assert re.search(r"^ck2\s+500\.00\s", text, re.MULTILINE)
    assert "max_delay/setup group wclk" in text
    assert "STA-0366" not in text
