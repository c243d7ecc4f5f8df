"""Trim bench: production search, then the three loads"""

import os
import re
import subprocess
import sys

from baolift import trim

TARGET_V = 5.0
TEST_VDD = 1.8
TEST_TEMP = 27
READ_LOAD = 100e-6
READ_WINDOW = (0.5e-6, 0.7e-6)
LOAD_WINDOWS = ((0.0, (0.5e-6, 0.8e-6)), (100e-6, (1.1e-6, 1.4e-6)), (200e-6, (1.7e-6, 2.0e-6)))
TEMPLATE = os.path.join("benches", "trim_part.sp")


class BenchError(Exception):
    pass


def tester_header(header):
    # Keep the corner's process lines and move the part to the tester's 1.8 V and 27 C
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {TEST_TEMP}", header)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TEST_VDD}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the header must hold exactly one .temp and one .param vdd line")
    return text


def expected_output(code):
    return 4.5 + 0.03125 * code


def write_deck(folder, name, header_path, netlist, code, steps, stop, measures):
    template = open(TEMPLATE).read()
    fields = {
        "HEADER": header_path,
        "NETLIST": netlist,
        "VREG": f"{expected_output(code):.5f}",
        "STEPS": steps,
        "STOP": stop,
        "MEASURES": "\n".join(measures),
    }
    for bit in range(5):
        fields[f"TRIM{bit}"] = "trim_hi" if code >> bit & 1 else "0"
    for key, value in fields.items():
        template = template.replace(f"@{key}@", value)
    template = template.replace("$ROOT", os.getcwd())
    if "@" in template:
        raise BenchError(f"{name}: a placeholder is left in the deck")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(template)
    return path


def simulate(path, names):
    log = path[:-3] + ".log"
    env = dict(os.environ, ROOT=os.getcwd())

    # Give ngspice the kit's start-up settings where the caller has not
    if "SPICE_USERINIT_DIR" not in env:
        folder = os.path.dirname(path)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        env["SPICE_USERINIT_DIR"] = folder
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, env=env,
                            cwd=os.path.dirname(path))
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{path}: ngspice exited with {result.returncode}, see {log}")
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path}: no value for {', '.join(missing)}, see {log}")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header_path and netlist):
        print("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    netlist = os.path.abspath(netlist)

    try:
        # Write the tester's header
        tester = os.path.join(folder, "tester_header.spice")
        with open(tester, "w") as handle:
            handle.write(tester_header(open(header_path).read()))

        # Read one code at 100 uA, as the tester does
        def read(code):
            measures = [f"meas tran vout_avg avg v(vout) from={READ_WINDOW[0]} to={READ_WINDOW[1]}"]
            steps = f"0 {READ_LOAD}"
            deck = write_deck(folder, f"read_{code:02d}", tester, netlist, code, steps, "0.72u", measures)
            value = simulate(deck, ["vout_avg"])["vout_avg"]
            print(f"code {code} reads {value:.4f} V", flush=True)
            return value

        code, readings = trim.search(read, target=TARGET_V)
        print(f"trim_code = {code}")
        print(f"trim_readings = {len(readings)}")

        # Measure the three loads at the corner with the chosen code
        measures = []
        names = []
        for index, (_, (start, stop)) in enumerate(LOAD_WINDOWS):
            measures.append(f"meas tran vout_load{index} avg v(vout) from={start} to={stop}")
            names.append(f"vout_load{index}")
        steps = "0 0 0.8u 0 0.81u 100u 1.4u 100u 1.41u 200u"
        deck = write_deck(folder, "trimmed", os.path.abspath(header_path), netlist, code, steps,
                          "2.02u", measures)
        values = simulate(deck, names)
    except (BenchError, trim.TrimError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(f"error_pct = {100.0 * (values[name] - TARGET_V) / TARGET_V:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
