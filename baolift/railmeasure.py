"""Device stress in the rail regulator benches"""

import os
import sys

from baolift import waveform
from baolift.waveform import WaveformError

BENCHES = ("rail_clock",)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    # Diagnostics carry no equals sign, so they are never read as figures
    print(text.replace("=", ":"), flush=True)


def stress(raw_path, netlist_path):
    waves = waveform.read_raw(raw_path)
    devices, _ = waveform.netlist_devices(netlist_path)
    if not devices:
        raise WaveformError(f"{netlist_path}: no 1.8 V device found")
    note(f"checking {len(devices)} devices over {len(waves['time'])} time points")
    volts, device, pair = waveform.device_stress(waves, devices)
    emit("stress_max_v", volts)
    note(f"largest stress on {device} between {pair[0]} and {pair[1]}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m baolift.railmeasure {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    os.environ.setdefault("ROOT", os.getcwd())
    try:
        stress(os.path.join(folder, bench + ".raw"), os.path.join(folder, "run.sp"))
    except WaveformError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
