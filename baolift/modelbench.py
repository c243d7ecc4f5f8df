"""Model benches: block runs, agreement with the transistors, and trim yield"""

import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from baolift import model, sizing, tester, trim, trimbench, waveform
from baolift.model import ModelError
from baolift.tester import ReadingError
from baolift.trimbench import BenchError
from baolift.values import finite
from baolift.waveform import WaveformError

CELLS = {
    "model": ("baolift_clkgate", "baolift_comparator", "baolift_clkgen", "baolift_rail",
              "baolift_core", "baolift_divider"),
    "trim_yield": ("baolift_comparator", "baolift_divider"),
}

CORE_TEMPLATE = os.path.join("benches", "model_core.sp")
DIVIDER_TEMPLATE = os.path.join("benches", "model_divider.sp")
NOISE_TEMPLATE = os.path.join("benches", "model_noise.sp")
LOADS_TEMPLATE = os.path.join("benches", "model_loads.sp")
OFFSET_DECK = os.path.join("benches", "comparator_offset.sp")

# Open-loop core: the held outputs of the deck, each with its window of whole 20 ns cycles
HELD = {5.3: (0.5e-6, 0.6e-6), 5.0: (0.7e-6, 0.8e-6), 4.7: (0.9e-6, 1.0e-6)}

# Whole circuit at mid code: load windows in the order of the deck's steps
LOAD_WINDOWS = {200e-6: (0.5e-6, 0.65e-6), 100e-6: (0.75e-6, 0.9e-6), 0.0: (1.0e-6, 1.4e-6)}
LOADS = (0.0, 100e-6, 200e-6)
MID_CODE = 16

# Comparator noise is an estimate, because ngspice has no periodic noise analysis: the
# preamplifier's .noise with the strobe low, integrated from the inverse of the longest
# record made with the model (1 ms) to far above the preamplifier's output pole (about
# 40 MHz), and referred to the tap by its low-frequency gain. The latch's own noise,
# divided by that gain, is left out.
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 10e9
NOISE_PROBE_OHM = 5.7e6

# Draw the loop noise from a fixed seed, joined with the sample's own in the trim yield
MODEL_SEED = 1

PARAMETERS = "model.json"
NUMBER = r"([-+0-9.eE]+)"


def note(text):
    # Diagnostics carry no equals sign, so they are never read as figures
    print(text.replace("=", ":"), flush=True)


def number(text, what):
    return finite(text, f"{what}:", BenchError)


def check_netlist(path, cells):
    """Every cell the bench needs is a subcircuit of kit transistors"""
    transistors = {}
    children = {}
    current = None
    with open(path, encoding="latin-1") as handle:
        for line in handle:
            words = [word for word in line.lower().split() if "=" not in word]
            if not words:
                continue
            if words[0] == ".subckt" and len(words) > 1:
                current = words[1]
                transistors.setdefault(current, 0)
                children.setdefault(current, set())
            elif words[0] == ".ends":
                current = None
            elif current and words[0].startswith("x"):
                if re.match(r"sky130_fd_pr__[np]fet_", words[-1]):
                    transistors[current] += 1
                else:
                    children[current].add(words[-1])

    # Count the transistors of the sub-blocks too
    def count(cell, depth=0):
        if depth > 20:
            raise BenchError(f"{path}: subcircuits nest too deep under {cell}")
        return transistors.get(cell, 0) + sum(count(child, depth + 1)
                                              for child in children.get(cell, ()))

    for cell in cells:
        if count(cell) == 0:
            raise BenchError(f"{path}: {cell} is missing or holds no transistor")


def fill(template, folder, name, fields):
    text = open(template).read()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    text = text.replace("$ROOT", os.getcwd())
    if re.search(r"@[A-Z0-9]+@", text):
        raise BenchError(f"{name}: a placeholder is left in the deck")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def with_includes(deck, folder, name, header, netlist):
    # Take a block bench as it is and put the corner and the cells after its title line
    lines = open(deck).read().splitlines(keepends=True)
    text = lines[0] + f".include {header}\n.include {netlist}\n" + "".join(lines[1:])
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_log(path):
    """Run a deck that prints its results, and return its output"""
    log = path[:-3] + ".log"
    folder = os.path.dirname(path)
    env = dict(os.environ, ROOT=os.getcwd())
    if "SPICE_USERINIT_DIR" not in env:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        env["SPICE_USERINIT_DIR"] = folder
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, env=env,
                            cwd=folder)
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise BenchError(f"{path}: ngspice exited with {result.returncode}, see {log}")

    # A failed measure or a bad expression in .control leaves only a message
    for line in output.splitlines():
        if re.match(r"\s*(error|warning from checkvalid)\b", line, re.IGNORECASE):
            raise BenchError(f"{path}: {line.strip()}, see {log}")
    return output


def figure(output, name, what):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} lines of {name}, one expected")
    return number(found[0], f"{what} {name}")


# Block runs

def pump_run(folder, header, netlist):
    deck = fill(CORE_TEMPLATE, folder, "core", {"HEADER": header, "NETLIST": netlist,
                                                "RAW": "core.raw"})
    waves = waveform.read_raw(trimbench.simulate(deck))
    for vector in ("time", "vout", "vhold#branch", "vdrv"):
        if vector not in waves:
            raise BenchError(f"core: vector {vector} is missing")

    # The held source takes the pump's current in at its positive node
    amps = []
    for held, window in HELD.items():
        vout = waveform.settled_average(waves["time"], waves["vout"], *window)
        if abs(vout - held) > 1e-3:
            raise BenchError(f"core: the output reads {vout:.4f} V where {held} V is held")
        current = waveform.settled_average(waves["time"], waves["vhold#branch"], *window)
        vdrv = waveform.settled_average(waves["time"], waves["vdrv"], *window)
        note(f"core held at {held:.2f} V takes {current * 1e6:.2f} uA, vdrv {vdrv:.4f} V")
        amps.append(current)
    pump = model.Pump.fit(list(HELD), amps)
    residual = max(abs(amp - (pump.voc_v - held) / pump.resistance_ohm)
                   for held, amp in zip(HELD, amps))
    note(f"Thevenin fit leaves {residual * 1e6:.2f} uA at the worst held output")
    return pump, amps


def parse_divider(output):
    rows = re.findall(rf"(?m)^code (\d+) ratio {NUMBER} conductance {NUMBER}\s*$", output)
    if [int(code) for code, _, _ in rows] != list(range(model.CODES)):
        raise BenchError(f"divider: codes {[int(code) for code, _, _ in rows]} read, "
                         f"0 to {model.CODES - 1} expected")
    ratios = tuple(number(ratio, f"divider ratio at code {code}") for code, ratio, _ in rows)
    conductance = number(rows[MID_CODE][2], "divider conductance")

    # Refuse a false operating point, which the poly resistors can give
    for code, (ratio, ideal) in enumerate(zip(ratios, model.ideal_ratios())):
        if abs(ratio / ideal - 1) > 0.05:
            raise BenchError(f"divider: ratio {ratio:.5f} at code {code} is more than 5% "
                             f"from {ideal:.5f}, a false operating point")
    return model.Divider(ratios, conductance)


def divider_run(folder, header, netlist):
    deck = fill(DIVIDER_TEMPLATE, folder, "divider", {"HEADER": header, "NETLIST": netlist})
    return parse_divider(run_log(deck))


def offset_run(folder, header, netlist):
    deck = with_includes(OFFSET_DECK, folder, "offset", header, netlist)
    return figure(run_log(deck), "offset_mv", "comparator offset") * 1e-3


def parse_noise(output, probe_ohm=NOISE_PROBE_OHM):
    values = {name: figure(output, name, "preamplifier noise")
              for name in ("load_drop", "load_current", "gain", "output_rms",
                           "probe_t_rms", "probe_r_rms")}
    if values["load_current"] <= 0 or values["gain"] <= 1:
        raise BenchError(f"preamplifier noise: bias or gain is wrong ({values})")

    # Put the loads' body noise in place of the probes' own
    load_ohm = values["load_drop"] / values["load_current"]
    scale = probe_ohm / load_ohm
    output_sq = values["output_rms"] ** 2
    for side in ("probe_t_rms", "probe_r_rms"):
        output_sq += (scale - 1) * values[side] ** 2
    note(f"preamplifier: load {load_ohm / 1e3:.1f} kOhm, gain {values['gain']:.2f}, output "
         f"{math.sqrt(output_sq) * 1e3:.3f} mV rms from {NOISE_START_HZ:g} to "
         f"{NOISE_STOP_HZ:g} Hz, an estimate from .noise")
    return math.sqrt(output_sq) / values["gain"]


def noise_run(folder, header, netlist):
    deck = fill(NOISE_TEMPLATE, folder, "noise", {"HEADER": header, "NETLIST": netlist,
                                                  "FSTART": f"{NOISE_START_HZ:g}",
                                                  "FSTOP": f"{NOISE_STOP_HZ:g}",
                                                  "PROBE": f"{NOISE_PROBE_OHM:g}"})
    return parse_noise(run_log(deck))


def whole_circuit_run(folder, header, netlist):
    deck = fill(LOADS_TEMPLATE, folder, "loads", {"HEADER": header, "NETLIST": netlist,
                                                  "RAW": "loads.raw"})
    averages = trimbench.cycle_averages(trimbench.simulate(deck), list(LOAD_WINDOWS.values()))
    return dict(zip(LOAD_WINDOWS, averages))


# Benches

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return folder, os.path.abspath(header), os.path.abspath(netlist)


def write_parameters(folder, record):
    with open(os.path.join(folder, PARAMETERS), "w") as handle:
        json.dump(record, handle, indent=1)


def agreement(folder, header, netlist):
    check_netlist(netlist, CELLS["model"])
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    note(f"model bench at {corner}")

    # Block runs for the model's parameters
    pump, amps = pump_run(folder, header, netlist)
    divider = divider_run(folder, header, netlist)
    offset = offset_run(folder, header, netlist)
    noise = noise_run(folder, header, netlist)
    part = model.Part(pump, model.Comparator(offset, noise), divider)
    note(f"divider steps {divider.steps_pct().min():.4f} to {divider.steps_pct().max():.4f}%")

    # Set the analysis beside the fit
    vdd = number(os.environ.get("SIGNOFF_VDD", "nan"), "SIGNOFF_VDD")
    corner_scale = {item.name: item.cap_scale for item in sizing.CORNERS}.get(corner)
    if corner_scale is not None:
        sized = sizing.size()
        analysis = model.Pump.analysis(vdd, sized.vdrv_v, corner_scale * sized.c_pf * 1e-12,
                                       sized.ctop_ff * 1e-15)
        note(f"sizing analysis at {corner}: {analysis.voc_v:.3f} V and "
             f"{analysis.resistance_ohm / 1e3:.3f} kOhm")

    # Whole circuit, then the model at the same loads
    note("whole circuit at 200, 100 and 0 uA")
    transistors = whole_circuit_run(folder, header, netlist)
    rng = np.random.default_rng(MODEL_SEED)
    modelled = {load: model.regulated_output(part, MID_CODE, load, rng) for load in LOADS}

    write_parameters(folder, {
        "corner": corner, "vdd_v": vdd,
        "temp_c": number(os.environ.get("SIGNOFF_TEMP", "nan"), "SIGNOFF_TEMP"),
        "pump": {"voc_v": pump.voc_v, "resistance_ohm": pump.resistance_ohm,
                 "held_v": list(HELD), "current_a": amps},
        "comparator": {"offset_v": offset, "noise_v": noise,
                       "noise_band_hz": [NOISE_START_HZ, NOISE_STOP_HZ]},
        "divider": {"ratios": list(divider.ratios), "conductance_s": divider.conductance_s},
        "code": MID_CODE,
        "transistors_v": {f"{load * 1e6:.0f}": transistors[load] for load in LOADS},
        "model_v": {f"{load * 1e6:.0f}": modelled[load] for load in LOADS},
    })

    figures = [("voc_v", pump.voc_v), ("thevenin_kohm", pump.resistance_ohm / 1e3),
               ("ratio16", divider.ratios[MID_CODE]), ("offset_mv", offset * 1e3),
               ("noise_uv", noise * 1e6)]
    for load in LOADS:
        note(f"{load * 1e6:.0f} uA: transistors {transistors[load]:.5f} V, "
             f"model {modelled[load]:.5f} V")
        figures.append(("error_pct", model.error_pct(modelled[load], transistors[load])))
    return figures


def trim_yield(folder, header, netlist):
    check_netlist(netlist, CELLS["trim_yield"])
    seed = int(os.environ.get("SIGNOFF_SEED", "0"))
    note(f"trim yield sample with seed {seed}")

    # The sample's blocks at the tester's 1.8 V and 27 C
    tester_path = os.path.join(folder, "tester_header.spice")
    with open(tester_path, "w") as handle:
        handle.write(trimbench.tester_header(open(header).read()))
    divider = divider_run(folder, tester_path, netlist)
    offset = offset_run(folder, tester_path, netlist)
    noise = noise_run(folder, tester_path, netlist)

    # The pump comes from the sizing analysis at tt, because the loop trims its strength
    # out and no pump run per sample fits in the budget
    sized = sizing.size()
    pump = model.Pump.analysis(tester.SUPPLY_V, sized.vdrv_v, sized.c_pf * 1e-12,
                               sized.ctop_ff * 1e-15)
    part = model.Part(pump, model.Comparator(offset, noise), divider)
    note(f"pump from the sizing analysis: {pump.voc_v:.3f} V and "
         f"{pump.resistance_ohm / 1e3:.3f} kOhm")

    # Production procedure on the model, then the trimmed output at the three loads
    rng = np.random.default_rng([MODEL_SEED, seed])
    socket = tester.ModelSocket(part, rng)
    code, readings = trim.search(socket, target=model.TARGET_V,
                                 least_step=tester.LEAST_STEP_V)
    for trial, value in readings:
        note(f"code {trial} reads {value:.4f} V")
    outputs = {load: model.regulated_output(part, code, load, rng) for load in LOADS}

    write_parameters(folder, {
        "seed": seed,
        "pump": {"voc_v": pump.voc_v, "resistance_ohm": pump.resistance_ohm},
        "comparator": {"offset_v": offset, "noise_v": noise},
        "divider": {"ratios": list(divider.ratios), "conductance_s": divider.conductance_s},
        "code": code, "readings": readings,
        "model_v": {f"{load * 1e6:.0f}": outputs[load] for load in LOADS},
    })

    figures = [("trim_code", code), ("offset_mv", offset * 1e3),
               ("ratio16", divider.ratios[MID_CODE]), ("noise_uv", noise * 1e6)]
    for load in LOADS:
        figures.append(("error_pct", model.error_pct(outputs[load], model.TARGET_V)))
    return figures


BENCHES = {"model": agreement, "trim_yield": trim_yield}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m baolift.modelbench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = environment()
        figures = BENCHES[argv[0]](folder, header, netlist)
    except (BenchError, ModelError, ReadingError, WaveformError, trim.TrimError,
            sizing.SizingError, OSError, ValueError) as error:
        print(f"{argv[0]} bench failed: {error}", file=sys.stderr)
        return 1

    # Print the figures only once every run has been read
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"ngspice used {used.ru_utime + used.ru_stime:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
