"""Control logic bench tests"""

import pytest

from baolift import logicbench
from baolift.logicbench import BenchError


def checks_text(slow, fast, markers=0):
    return (f"slack slow setup {slow[0]} hold {slow[1]}\n"
            f"slack fast setup {fast[0]} hold {fast[1]}\n"
            f"drc {markers}\ncells final_cells.v\n")


@pytest.mark.parametrize("slow, fast", [((5.4, 0.27), (7.1, 0.10)), ((7.1, 0.10), (5.4, 0.27))])
def test_worst_slack_either_order(slow, fast):
    setup, hold, markers = logicbench.read_checks(checks_text(slow, fast, 3))
    assert min(setup.values()) == 5.4
    assert min(hold.values()) == 0.10
    assert markers == 3


def test_missing_corner():
    text = "slack slow setup 5.4 hold 0.27\ndrc 0\n"
    with pytest.raises(BenchError, match="fast"):
        logicbench.read_checks(text)


def test_unconstrained_slack():
    with pytest.raises(BenchError, match="unconstrained"):
        logicbench.read_checks(checks_text((1e30, 0.2), (5.0, 0.1)))


def test_missing_route_check():
    with pytest.raises(BenchError, match="route check"):
        logicbench.read_checks(checks_text((5.4, 0.27), (7.1, 0.1)).replace("drc 0\n", ""))


def test_last_route_count():
    log = ("[INFO DRT-0199]   Number of violations = 12.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n")
    assert logicbench.route_violations(log) == 2
    with pytest.raises(BenchError):
        logicbench.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_testbench_figure():
    assert logicbench.figure("checks run 215\nfailures = 3\n", "failures") == 3
    with pytest.raises(BenchError):
        logicbench.figure("checks run 215\n", "failures")
    with pytest.raises(BenchError):
        logicbench.figure("failures = 0\nfailures = 1\n", "failures")
    with pytest.raises(BenchError):
        logicbench.figure("failures = x\n", "failures")


def test_netlist_ports(tmp_path):
    cell = tmp_path / "ctrl.spice"
    cell.write_text(".subckt baolift_ctrl clk en up\n+ run ready vdd vss\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{cell}"\n')
    logicbench.check_netlist(str(top))

    # Outputs swapped
    cell.write_text(".subckt baolift_ctrl clk en up ready run vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="not clk"):
        logicbench.check_netlist(str(top))

    # No such cell
    cell.write_text(".subckt baolift_clkgate clk en up done strobe phase vdd vss\n.ends\n")
    with pytest.raises(BenchError, match="0 times"):
        logicbench.check_netlist(str(top))

    with pytest.raises(BenchError):
        logicbench.check_netlist("")
