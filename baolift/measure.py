"""Bench figures from a whole-circuit transient"""

import os
import sys

import numpy as np

from baolift import waveform
from baolift.waveform import WaveformError

TARGET_V = 5.0

# Bench timing in microseconds, matching the decks in benches/
TIMING = {
    "startup": {"en": 0.02, "settled": (2.5, 3.0)},
    "loadstep": {"before": (0.5, 1.0), "step": 1.0, "after": (1.0, 2.0), "stress": (0.1, 2.0)},
    "ripple": {"window": (0.5, 1.5)},
    "supply": {"window": (0.5, 1.5)},
    "untrimmed": {"windows": ((0.5, 0.8), (1.1, 1.4), (1.7, 2.0))},
}
MICRO = 1e-6


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    # Diagnostics carry no equals sign, so they are never read as figures
    print(text.replace("=", ":"), flush=True)


def wave(waves, name):
    if name not in waves:
        raise WaveformError(f"vector {name} is missing from the raw file")
    return waves[name]


def window_of(spec):
    return spec[0] * MICRO, spec[1] * MICRO


def supply_current(waves):
    # The bench's supply source sits between vsup and 0, so its branch current is negative
    return -wave(waves, "vsup#branch")


def stress_and_bias(waves, netlist, start, stop):
    devices, junctions = waveform.netlist_devices(netlist)
    if not devices:
        raise WaveformError(f"{netlist}: no 1.8 V device found")
    volts, device, pair = waveform.device_stress(waves, devices, start, stop)
    emit("stress_max_v", volts)
    note(f"largest stress on {device} between {pair[0]} and {pair[1]}")
    bias, junction = waveform.junction_forward_bias(waves, junctions, start, stop)
    emit("junction_forward_v", bias)
    note(f"largest forward bias on {junction}")


def vdd_ring(waves, start, stop):
    time = wave(waves, "time")
    vdd = wave(waves, "vdd")
    mean = waveform.settled_average(time, vdd, start, stop)
    mask = (time >= start) & (time <= stop)
    emit("vdd_ring_v", float(np.max(np.abs(vdd[mask] - mean))))


def startup(waves, netlist):
    timing = TIMING["startup"]
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    start, stop = window_of(timing["settled"])
    settled = waveform.settled_average(time, vout, start, stop)
    emit("vout_avg_v", settled)

    # Rise time runs from en to the last entry into the 2% band of the settled output
    first = (time <= stop)
    rise = waveform.rise_time(time[first], vout[first], timing["en"] * MICRO, settled)
    emit("rise_time_us", rise / MICRO)

    # Stress and ring cover both starts, the restart included
    end = float(time[-1])
    stress_and_bias(waves, netlist, 0.0, end)
    vdd_ring(waves, timing["en"] * MICRO, end)
    note(f"output at the end of the restart {float(vout[-1]):.4f} V")


def loadstep(waves, netlist):
    timing = TIMING["loadstep"]
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    before, step = window_of(timing["before"])
    after_start, after_stop = window_of(timing["after"])
    disturbance = waveform.step_disturbance(time, vout, after_start, after_stop, before)
    emit("disturbance_mv", disturbance * 1e3)
    stress_and_bias(waves, netlist, *window_of(timing["stress"]))
    vdd_ring(waves, *window_of(timing["stress"]))


def ripple(waves, netlist):
    timing = TIMING["ripple"]
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    start, stop = window_of(timing["window"])
    emit("ripple_mv", waveform.ripple(time, vout, start, stop) * 1e3)

    # Efficiency is output power over supply power in the same window
    load = wave(waves, "vsink#branch")
    supply = wave(waves, "vsup") * supply_current(waves)
    p_out = waveform.settled_average(time, vout * load, start, stop)
    p_in = waveform.settled_average(time, supply, start, stop)
    if p_in <= 0:
        raise WaveformError("supply power is not positive")
    emit("efficiency_pct", 100.0 * p_out / p_in)


def supply(waves, netlist):
    time = wave(waves, "time")
    start, stop = window_of(TIMING["supply"]["window"])
    emit("idd_ma", waveform.settled_average(time, supply_current(waves), start, stop) * 1e3)


def untrimmed(waves, netlist):
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    for window in TIMING["untrimmed"]["windows"]:
        average = waveform.settled_average(time, vout, *window_of(window))
        emit("error_pct", 100.0 * (average - TARGET_V) / TARGET_V)


BENCHES = {"startup": startup, "loadstep": loadstep, "ripple": ripple,
           "supply": supply, "untrimmed": untrimmed}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m baolift.measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    os.environ.setdefault("ROOT", os.getcwd())
    try:
        waves = waveform.read_raw(os.path.join(folder, bench + ".raw"))
        BENCHES[bench](waves, os.path.join(folder, "run.sp"))
    except WaveformError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
