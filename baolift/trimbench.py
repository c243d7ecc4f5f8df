"""Trim bench: production search, then the three loads"""

import os
import re
import subprocess
import sys

import numpy as np

from baolift import trim, waveform
from baolift.waveform import WaveformError

TARGET_V = 5.0
TEST_VDD = 1.8
TEST_TEMP = 27
VREF_V = 1.2
READ_LOAD = 100e-6
READ_WINDOW = (0.5e-6, 0.6e-6)
READ_STOP = "0.62u"

# The loads in the order of the untrimmed bench: two 0 uA limit cycles first
LOAD_STEPS = "0 0 1.3u 0 1.31u 100u 1.65u 100u 1.66u 200u"
LOAD_WINDOWS = ((0.5e-6, 1.3e-6), (1.45e-6, 1.65e-6), (1.8e-6, 2.0e-6))
LOAD_STOP = "2.02u"
PHASE = "xdut.phase"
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


def write_deck(folder, name, header_path, netlist, code, steps, stop, vref=VREF_V):
    template = open(TEMPLATE).read()
    fields = {
        "HEADER": header_path,
        "NETLIST": netlist,
        "VREG": f"{expected_output(code) * vref / VREF_V:.5f}",
        "VREF": f"{vref:.4f}",
        "STEPS": steps,
        "STOP": stop,
        "RAW": name + ".raw",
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


def cycle_averages(raw, windows):
    waves = waveform.read_raw(raw)
    for name in ("time", "vout", "vdd", PHASE):
        if name not in waves:
            raise BenchError(f"{raw}: vector {name} is missing")
    level = 0.5 * float(np.mean(waves["vdd"]))
    return [waveform.cycle_average(waves["time"], waves["vout"], waves[PHASE], level, *window)
            for window in windows]


def simulate(path):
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
    raw = path[:-3] + ".raw"
    if not os.path.isfile(raw):
        raise BenchError(f"{path}: ngspice wrote no waveform, see {log}")
    return raw


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    mode = argv[0] if argv else "trimmed"
    if mode not in ("trimmed", "vref"):
        print("usage: python3 -m baolift.trimbench [trimmed|vref]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header_path and netlist):
        print("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    netlist = os.path.abspath(netlist)

    # A moved reference must push the search off the mid code
    vref = VREF_V
    if mode == "vref":
        text = os.environ.get("SIGNOFF_VREF")
        if text is None:
            print("the vref mode needs SIGNOFF_VREF from the row's 'at'", file=sys.stderr)
            return 2
        vref = float(text)

    try:
        # Write the tester's header
        tester = os.path.join(folder, "tester_header.spice")
        with open(tester, "w") as handle:
            handle.write(tester_header(open(header_path).read()))

        # Read one code at 100 uA over whole limit cycles, as the tester does
        def read(code):
            deck = write_deck(folder, f"read_{code:02d}", tester, netlist, code,
                              f"0 {READ_LOAD}", READ_STOP, vref)
            value = cycle_averages(simulate(deck), [READ_WINDOW])[0]
            print(f"code {code} reads {value:.4f} V", flush=True)
            return value

        code, readings = trim.search(read, target=TARGET_V)
        print(f"trim_code = {code}")
        print(f"trim_readings = {len(readings)}")

        if mode == "vref":
            value = dict(readings)[code]
            print(f"error_pct = {100.0 * (value - TARGET_V) / TARGET_V:.4f}")
            return 0

        # Measure the three loads at the corner with the chosen code
        deck = write_deck(folder, "trimmed", os.path.abspath(header_path), netlist, code,
                          LOAD_STEPS, LOAD_STOP)
        values = cycle_averages(simulate(deck), LOAD_WINDOWS)
    except (BenchError, WaveformError, trim.TrimError, OSError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1

    for value in values:
        print(f"error_pct = {100.0 * (value - TARGET_V) / TARGET_V:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
