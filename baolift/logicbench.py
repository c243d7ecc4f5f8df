"""Control logic benches: Icarus testbenches and the stock flow"""

import math
import os
import re
import subprocess
import sys

CELL = "baolift_ctrl"
PORTS = ["clk", "en", "up", "run", "ready", "vdd", "vss"]
RTL = os.path.join("rtl", "baolift_ctrl.sv")
TESTBENCHES = (
    ("baolift_ctrl_tb", os.path.join("benches", "rtl", "baolift_ctrl_tb.sv"), "failures"),
    ("baolift_ctrl_reset_tb", os.path.join("benches", "rtl", "baolift_ctrl_reset_tb.sv"), "unknown_outputs"),
)
FLOW_SCRIPT = os.path.join("flow", "run.sh")
FLOW_RESULTS = os.path.join("results", "sky130hd", CELL, "base")
FLOW_REPORTS = os.path.join("reports", "sky130hd", CELL, "base")
FLOW_CORNERS = ("slow", "fast")


class BenchError(Exception):
    pass


def log(message):
    # Diagnostics carry no equals sign, because signoff reads every name = value line
    print(message.replace("=", ":"), file=sys.stderr, flush=True)


def subckt_ports(text, name):
    # Join continuation lines, then find the one definition of the cell
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = [line.split()[2:] for line in lines
             if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"
             and line.split()[1].lower() == name.lower()]
    if len(found) != 1:
        raise BenchError(f"the netlist defines .subckt {name} {len(found)} times")
    return [port.lower() for port in found[0]]


def read_included(path, depth=0):
    # Follow .include lines, because signoff hands over a file that includes the cell netlists
    if depth > 8:
        raise BenchError(f"{path}: .include nested too deeply")
    text = open(path).read()
    parts = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise BenchError(f"{path}: an .include line without a file")
            included = words[1].strip().strip("\"'")
            included = os.path.join(os.path.dirname(path), os.path.expandvars(included))
            parts.append(read_included(included, depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


def check_netlist(path):
    if not path:
        raise BenchError("SIGNOFF_NETLIST is not set")
    try:
        text = read_included(path)
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}")
    ports = subckt_ports(text, CELL)
    if ports != PORTS:
        raise BenchError(f".subckt {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    log(f"netlist: .subckt {CELL} {' '.join(ports)}")


def figure(output, name):
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", output)
    if len(values) != 1:
        raise BenchError(f"the testbench printed {name} {len(values)} times")
    try:
        return int(values[0])
    except ValueError:
        raise BenchError(f"{name} is not a count: {values[0]}")


def run_tool(command, log_path):
    with open(log_path, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log_path})")
    return text


def run_rtl(folder):
    figures = {}
    for name, testbench, count in TESTBENCHES:
        image = os.path.join(folder, name + ".vvp")
        log(f"rtl: compiling {testbench}")
        run_tool(["iverilog", "-g2012", "-Wall", "-o", image, testbench, RTL],
                 os.path.join(folder, name + ".compile.log"))
        log(f"rtl: running {name}")
        output = run_tool(["vvp", "-n", image], os.path.join(folder, name + ".log"))
        if "FAIL" in output:
            log(f"rtl: {name} reported failures, see {name}.log")
        figures[count] = figure(output, count)
    return figures


def read_checks(text):
    setup = {}
    hold = {}
    markers = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["slack"] and len(words) == 6 and words[2] == "setup" and words[4] == "hold":
            setup[words[1]] = float(words[3])
            hold[words[1]] = float(words[5])
        elif words[:1] == ["drc"] and len(words) == 2:
            markers = int(words[1])
    for corner in FLOW_CORNERS:
        if corner not in setup:
            raise BenchError(f"no slack for the {corner} corner")
    for value in list(setup.values()) + list(hold.values()):
        # OpenSTA reports an unconstrained design as a huge slack
        if not math.isfinite(value) or abs(value) > 1e3:
            raise BenchError(f"slack {value} shows unconstrained paths")
    if markers is None:
        raise BenchError("no route check count")
    return setup, hold, markers


def route_violations(text):
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        raise BenchError("the detailed router reported no violation count")
    return int(counts[-1])


def run_flow(folder):
    work = os.path.join(folder, "flow")
    result = subprocess.run(["bash", FLOW_SCRIPT, work], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in result.stdout.splitlines():
        log(line)
    if result.returncode != 0:
        raise BenchError(f"the flow exited with {result.returncode} (logs under {work})")
    checks = open(os.path.join(work, FLOW_REPORTS, "final_checks.txt")).read()
    setup, hold, markers = read_checks(checks)
    routed = route_violations(open(os.path.join(work, "logs", "sky130hd", CELL, "base", "5_2_route.log")).read())
    for corner in FLOW_CORNERS:
        log(f"flow: {corner} corner, setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
    log(f"flow: {routed} violations after detailed routing, {markers} markers on the final layout")
    return {
        "setup_slack_ns": min(setup[corner] for corner in FLOW_CORNERS),
        "hold_slack_ns": min(hold[corner] for corner in FLOW_CORNERS),
        "violations": max(routed, markers),
    }


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("rtl", "flow"):
        log("usage: python3 -m baolift.logicbench rtl|flow")
        return 2
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logicbench")
    os.makedirs(folder, exist_ok=True)
    try:
        check_netlist(os.environ.get("SIGNOFF_NETLIST"))
        if arguments[0] == "rtl":
            figures = run_rtl(folder)
        else:
            figures = run_flow(folder)
    except (OSError, ValueError, BenchError) as error:
        log(f"logicbench: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
