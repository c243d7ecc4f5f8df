"""Block bench figures"""

import os
import sys

from baolift import waveform
from baolift.measure import run_post
from baolift.waveform import WaveformError

# Every block bench names its block under test xdut
BLOCK = "xdut"


def block_devices(netlist, block=BLOCK):
    devices, _ = waveform.netlist_devices(netlist)
    inside = [device for device in devices if device.name.startswith(block + ".")]
    if not inside:
        raise WaveformError(f"{netlist}: no 1.8 V device inside {block}")
    return inside


def stress(folder, bench):
    print(f"reading {bench}.raw and run.sp in {folder}", flush=True)
    waves = waveform.read_raw(os.path.join(folder, bench + ".raw"))
    devices = block_devices(os.path.join(folder, "run.sp"))
    print(f"{len(devices)} devices in {BLOCK}", flush=True)

    # Take the whole run, start included
    volts, device, pair = waveform.device_stress(waves, devices)
    print(f"largest stress on {device} between {pair[0]} and {pair[1]}", flush=True)
    print(f"stress_max_v = {volts:.6g}", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m baolift.blockmeasure BENCH", file=sys.stderr)
        return 2
    return run_post(lambda folder: stress(folder, argv[0]))


if __name__ == "__main__":
    sys.exit(main())
