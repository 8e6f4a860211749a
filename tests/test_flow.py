# Tests of the flow script's measurements

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

FLOW_DIR = Path(__file__).resolve().parent.parent / "flow"
sys.path.insert(0, str(FLOW_DIR))
import run_flow  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 133 violations.
[INFO DRT-0199]   Number of violations = 133.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 15.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
[INFO DRT-0180] Post processing.
"""

VIOLATION_REPORT = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
violation type: Metal2.MinSpacing
\tsrcs: net7 PIN/VDD
\tbbox = ( 30.0, 5.0 ) - ( 30.2, 5.1 ) on Layer Metal2
"""

SLACK_LOG = """\
corner slow
Startpoint: flag (input port clocked by clk)
            79.3291   slack (MET)
worst slack max {setup}
worst slack min {hold}
slack report done
"""


# Route violations

def test_route_log_takes_last_iteration():
    assert run_flow.parse_route_log(ROUTE_LOG.format(last=0)) == 0
    assert run_flow.parse_route_log(ROUTE_LOG.format(last=24)) == 24


def test_route_log_without_end_fails():
    text = ROUTE_LOG.format(last=0).replace("Complete detail routing", "Start 3rd iteration")
    with pytest.raises(ValueError):
        run_flow.parse_route_log(text)


def test_route_log_without_count_fails():
    with pytest.raises(ValueError):
        run_flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def test_violation_report_counts_entries():
    assert run_flow.count_report_violations(VIOLATION_REPORT) == 2
    assert run_flow.count_report_violations("") == 0


def test_garbled_violation_report_fails():
    with pytest.raises(ValueError):
        run_flow.count_report_violations(VIOLATION_REPORT + "violations: many\n")


# Slack reports

def test_slack_report_reads_both_checks():
    text = SLACK_LOG.format(setup="77.9727", hold="-0.0125")
    assert run_flow.parse_slack_report(text, "slow") == (77.9727, -0.0125)


def test_slack_report_of_other_corner_fails():
    with pytest.raises(ValueError):
        run_flow.parse_slack_report(SLACK_LOG.format(setup="1.0", hold="0.1"), "fast")


@pytest.mark.parametrize("broken", [
    SLACK_LOG.format(setup="7O.12", hold="0.1"),
    SLACK_LOG.format(setup="INF", hold="0.1"),
    SLACK_LOG.format(setup="1e+30", hold="0.1"),
    SLACK_LOG.format(setup="1.0", hold="0.1").replace("worst slack min 0.1\n", ""),
    SLACK_LOG.format(setup="1.0", hold="0.1").replace("slack report done\n", ""),
    SLACK_LOG.format(setup="1.0", hold="0.1") + "worst slack max 2.0\n",
    SLACK_LOG.format(setup="1.0", hold="0.1") + "[WARNING STA-1554] net n1 not found.\n",
])
def test_garbled_slack_report_fails(broken):
    with pytest.raises(ValueError):
        run_flow.parse_slack_report(broken, "slow")


def test_worst_picks_smaller_slack_in_either_order():
    assert run_flow.worst({"slow": 0.42, "fast": 0.15}) == (0.15, "fast")
    assert run_flow.worst({"slow": 0.15, "fast": 0.42}) == (0.15, "slow")
    assert run_flow.worst({"slow": -0.3, "fast": 0.2}) == (-0.3, "slow")


def test_flow_runs_as_a_make_of_its_own(monkeypatch):
    # make test runs the sign-off runs under make -j3 -k, whose flags and job
    # server would reach the stock flow through the environment
    monkeypatch.setenv("MAKEFLAGS", " -kj3 --jobserver-auth=fifo:/tmp/x")
    monkeypatch.setenv("MFLAGS", "-kj3")
    monkeypatch.setenv("MAKELEVEL", "2")
    monkeypatch.setenv("MAKEOVERRIDES", "")
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    environment = run_flow.flow_environment()
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        assert name not in environment
    assert environment["FLOW_HOME"] == "/opt/orfs/flow"


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        run_flow.worst({})


# Derate in OpenSTA

CHAIN = """\
module chain (input clk, input reset_n, output q);
  wire q1, n1, n2, n3;
  sg13g2_dfrbpq_1 launch (.CLK(clk), .D(q), .RESET_B(reset_n), .Q(q1));
  sg13g2_buf_1 b1 (.A(q1), .X(n1));
  sg13g2_buf_1 b2 (.A(n1), .X(n2));
  sg13g2_buf_1 b3 (.A(n2), .X(n3));
  sg13g2_dfrbpq_1 capture (.CLK(clk), .D(n3), .RESET_B(reset_n), .Q(q));
endmodule
"""

CHAIN_SPEF = """\
*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE "0"
*VENDOR "0"
*PROGRAM "0"
*VERSION "0"
*DESIGN_FLOW "0"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n2 0.02
*CONN
*I b2:X O
*I b3:A I
*CAP
1 b3:A 0.02
*END
"""

DERATE_LINES = ("set_timing_derate -early 0.95\n", "set_timing_derate -late 1.05\n")


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    """Write a register-to-register chain of kit cells as an odb, with its SDC and SPEF."""
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set"
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"
    folder = tmp_path_factory.mktemp("chain")
    (folder / "chain.v").write_text(CHAIN)
    (folder / "chain.sdc").write_text("create_clock -name clk -period 2.0 [get_ports clk]\n")
    (folder / "chain.spef").write_text(CHAIN_SPEF)
    (folder / "make_db.tcl").write_text(
        f"read_lef {platform}/lef/sg13g2_tech.lef\n"
        f"read_lef {platform}/lef/sg13g2_stdcell.lef\n"
        f"read_liberty {platform}/lib/sg13g2_stdcell_typ_1p20V_25C.lib\n"
        "read_verilog chain.v\nlink_design chain\nwrite_db chain.odb\n")
    print("== writing the chain's odb")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "make_db.tcl"], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder, platform / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"


def time_chain(folder, library, script, spef="chain.spef"):
    environment = os.environ | {"SLACK_ODB": "chain.odb", "SLACK_LIBS": str(library), "SLACK_SDC": "chain.sdc",
                                "SLACK_SPEF": spef, "SLACK_CORNER": "slow"}
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], cwd=folder,
                          env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def arrivals(text):
    """Return the data arrival times of the reported max and min paths."""
    found = [float(value) for value in re.findall(r"^\s+(\d+\.\d+)\s+data arrival time$", text, re.M)]
    assert len(found) == 2, f"expected one max and one min path, found {found}"
    return found


def test_derate_moves_slack_by_five_percent_of_the_path(chain):
    folder, library = chain
    script = FLOW_DIR / "slack.tcl"
    text = script.read_text()
    for line in DERATE_LINES:
        assert line in text, f"slack.tcl no longer holds {line.strip()}"
    plain = folder / "slack_plain.tcl"
    plain.write_text(text.replace(DERATE_LINES[0], "").replace(DERATE_LINES[1], ""))

    print("== timing the chain with and without the derate")
    code, derated = time_chain(folder, library, script)
    assert code == 0, derated
    code, underated = time_chain(folder, library, plain)
    assert code == 0, underated

    setup, hold = run_flow.parse_slack_report(derated, "slow")
    setup_plain, hold_plain = run_flow.parse_slack_report(underated, "slow")
    late_path, early_path = arrivals(underated)

    # Ideal clock pins, so only the data path carries the derate
    assert late_path > 0.3 and early_path > 0.1
    assert setup_plain - setup == pytest.approx(0.05 * late_path, rel=0.1, abs=0.0005)
    assert hold_plain - hold == pytest.approx(0.05 * early_path, rel=0.1, abs=0.0005)


def test_missing_parasitics_stop_the_timing(chain):
    folder, library = chain
    code, text = time_chain(folder, library, FLOW_DIR / "slack.tcl", spef="absent.spef")
    assert code != 0
    assert "cannot read" in text
