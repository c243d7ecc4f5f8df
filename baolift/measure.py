"""Bench figures from a whole-circuit transient"""

import os
import sys

import numpy as np

from baolift import waveform
from baolift.waveform import WaveformError

TARGET_V = 5.0

# Bench timing in microseconds, matching the decks in benches/
TIMING = {
    "startup": {"en": 0.02, "settled": (2.5, 3.0), "vref": (0.02, 1.0), "en_low": (3.01, 4.0)},
    "loadstep": {"before": (0.5, 0.8), "after": (0.8, 1.3), "stress": (0.1, 1.3)},
    "ripple": {"window": (0.5, 0.8), "returned": 5.0e-3},
    "supply": {"window": (0.5, 0.8)},
    "untrimmed": {"windows": ((0.5, 1.3), (1.45, 1.65), (1.8, 2.0))},
}
MICRO = 1e-6
VREF_V = 1.2

# The pumped phase is the clock gate's output, one toggle for each pumped half cycle
PHASE = "xdut.phase"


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


def phase_level(waves):
    return 0.5 * float(np.mean(wave(waves, "vdd")))


def cycle_average(waves, value, window):
    time = wave(waves, "time")
    return waveform.cycle_average(time, value, wave(waves, PHASE), phase_level(waves),
                                  *window_of(window))


def stress_and_bias(waves, path, start, stop):
    netlist = waveform.read_netlist(path)
    if not netlist.devices:
        raise WaveformError(f"{path}: no 1.8 V device found")
    volts, device, pair = waveform.device_stress(waves, netlist.devices, start, stop)
    emit("stress_max_v", volts)
    note(f"largest stress on {device} between {pair[0]} and {pair[1]}")

    # Device junctions and the tubs of the pump stages
    junctions = netlist.junctions + waveform.tub_junctions(netlist)
    bias, junction = waveform.junction_forward_bias(waves, junctions, start, stop)
    emit("junction_forward_v", bias)
    note(f"largest forward bias on {junction}")

    volts, mim = waveform.mim_voltage(waves, netlist.mims, start, stop)
    emit("mim_max_v", volts)
    note(f"largest voltage across a MIM on {mim}")


def vdd_ring(waves, start, stop):
    time = wave(waves, "time")
    vdd = wave(waves, "vdd")
    mean = waveform.settled_average(time, vdd, start, stop)
    mask = (time >= start) & (time <= stop)
    emit("vdd_ring_v", float(np.max(np.abs(vdd[mask] - mean))))


def settling(waves, en, start, stop):
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    settled = waveform.cycle_average(time, vout, wave(waves, PHASE), phase_level(waves),
                                     start, stop)
    emit("vout_avg_v", settled)

    # Rise time runs from en to the last entry into the 2% band of the settled output
    first = (time <= stop)
    rise = waveform.rise_time(time[first], vout[first], en, settled)
    emit("rise_time_us", rise / MICRO)
    return settled


def startup(waves, netlist):
    timing = TIMING["startup"]
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    start, stop = window_of(timing["settled"])
    settled = settling(waves, timing["en"] * MICRO, start, stop)

    # Ready rises at the first down decision, so the output must already be in its band
    level = phase_level(waves)
    ready = wave(waves, "ready")
    raised = waveform.first_rise(time, ready, level, timing["en"] * MICRO, stop)
    emit("ready_us", (raised - timing["en"] * MICRO) / MICRO)
    at_ready = float(np.interp(raised, time, vout))
    emit("ready_error_pct", 100.0 * (at_ready - settled) / settled)
    low_start, low_stop = window_of(timing["en_low"])
    mask = (time >= low_start) & (time <= low_stop)
    emit("ready_en_low_v", float(np.max(ready[mask])))

    # Stress and ring cover both starts, the restart included
    end = float(time[-1])
    stress_and_bias(waves, netlist, 0.0, end)
    vdd_ring(waves, timing["en"] * MICRO, end)
    note(f"output at the end of the restart {float(vout[-1]):.4f} V")

    # The reference pin sits behind 10 kOhm, so any charge the rail takes at en shows
    vref_start, vref_stop = window_of(timing["vref"])
    mask = (time >= vref_start) & (time <= vref_stop)
    emit("vref_dip_mv", (VREF_V - float(np.min(wave(waves, "vref")[mask]))) * 1e3)


def loadstep(waves, netlist):
    timing = TIMING["loadstep"]
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    # The baseline is the average over the whole window before the step, which at 0 uA
    # holds one or two limit cycles and no more
    before_start, _ = window_of(timing["before"])
    after_start, after_stop = window_of(timing["after"])
    disturbance = waveform.step_disturbance(time, vout, after_start, after_stop, before_start)
    emit("disturbance_mv", disturbance * 1e3)
    stress_and_bias(waves, netlist, *window_of(timing["stress"]))
    vdd_ring(waves, *window_of(timing["stress"]))


def ripple(waves, netlist):
    timing = TIMING["ripple"]
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    start, stop = window_of(timing["window"])
    emit("ripple_mv", waveform.ripple(time, vout, start, stop) * 1e3)

    # Charge that runs back from the output into the pump after each pumped phase
    returned = waveform.returned_charge(time, wave(waves, "vpin#branch"), wave(waves, PHASE),
                                        phase_level(waves), start, stop,
                                        timing["returned"] * MICRO)
    emit("returned_pc", returned * 1e12)

    # Efficiency is output power over supply power over whole limit cycles
    first, last = waveform.cycle_window(time, wave(waves, PHASE), phase_level(waves), start, stop)
    load = wave(waves, "vsink#branch")
    supply = wave(waves, "vsup") * supply_current(waves)
    p_out = waveform.settled_average(time, vout * load, first, last)
    p_in = waveform.settled_average(time, supply, first, last)
    if p_in <= 0:
        raise WaveformError("supply power is not positive")
    emit("efficiency_pct", 100.0 * p_out / p_in)


def supply(waves, netlist):
    emit("idd_ma", cycle_average(waves, supply_current(waves), TIMING["supply"]["window"]) * 1e3)


def untrimmed(waves, netlist):
    vout = wave(waves, "vout")
    for window in TIMING["untrimmed"]["windows"]:
        average = cycle_average(waves, vout, window)
        emit("error_pct", 100.0 * (average - TARGET_V) / TARGET_V)


def mode(waves, netlist):
    # Mode sequences: the limits over the whole run and where the output ends
    time = wave(waves, "time")
    vout = wave(waves, "vout")
    stress_and_bias(waves, netlist, 0.0, float(time[-1]))
    emit("vout_max_v", float(np.max(vout)))
    emit("vout_end_v", float(vout[-1]))


def power_up(waves, netlist):
    # Start-up after a vdd ramp from 0 V: en rises after a wait that the deck sweeps, and the
    # output is judged from en with the start-up bench's window and band
    timing = TIMING["startup"]
    time = wave(waves, "time")
    end = float(time[-1])
    en = waveform.first_rise(time, wave(waves, "en"), phase_level(waves), 0.0, end)
    emit("en_us", en / MICRO)
    start, stop = (en + (edge - timing["en"]) * MICRO for edge in timing["settled"])
    if stop > end:
        raise WaveformError(f"the run ends at {end / MICRO:.3f} us, before the settled "
                            f"window closes at {stop / MICRO:.3f} us")
    settling(waves, en, start, stop)

    # The driver-rail amplifier's PI node, preset while run is low, when en rises
    pi = wave(waves, "xdut.xrail.xregulator.pi")
    emit("pi_at_en_v", float(np.interp(en, time, pi)))
    stress_and_bias(waves, netlist, 0.0, end)


BENCHES = {"startup": startup, "loadstep": loadstep, "ripple": ripple,
           "supply": supply, "untrimmed": untrimmed, "mode": mode, "power_up": power_up}


def run_post(measure):
    # Work in the bench's own folder, and fail with no figure on a measurement error
    folder = os.environ.get("SIGNOFF_DIR", ".")
    os.environ.setdefault("ROOT", os.getcwd())
    try:
        measure(folder)
    except WaveformError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m baolift.measure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    def measure(folder):
        waves = waveform.read_raw(os.path.join(folder, bench + ".raw"))
        BENCHES[bench](waves, os.path.join(folder, "run.sp"))

    return run_post(measure)


if __name__ == "__main__":
    sys.exit(main())
