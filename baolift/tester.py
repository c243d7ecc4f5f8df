"""Production tester reading of vout"""

import math

import numpy as np

from baolift import model

# The tester's voltage reading: 64 samples of a 16-bit converter on a 0 to 10 V range,
# one every 1.01 us. 1.01 us is 101 clk half-periods, a prime count, so the samples walk
# through every phase of a limit cycle instead of locking to one.
SAMPLES = 64
INTERVAL_S = 1.01e-6
FULL_SCALE_V = 10.0
BITS = 16
LSB_V = FULL_SCALE_V / 2 ** BITS

# Conditions of the reading
LOAD_A = 100e-6
SUPPLY_V = 1.8
TEMP_C = 27

# Time allowed after a code change before the first sample
SETTLE_S = 2e-6

# A part whose reading moves less than a quarter of the 31.25 mV code step is refused
LEAST_STEP_V = 0.25 * 0.03125


class ReadingError(Exception):
    pass


def quantise(volts):
    volts = np.asarray(volts, dtype=float)
    if not np.all(np.isfinite(volts)):
        raise ReadingError("a sample is not finite")
    counts = np.round(volts / LSB_V)
    if np.any(counts < 0) or np.any(counts > 2 ** BITS - 1):
        raise ReadingError(f"a sample lies outside the 0 to {FULL_SCALE_V} V range")
    return counts * LSB_V


def sample_times(start):
    return start + INTERVAL_S * np.arange(SAMPLES)


def duration():
    return INTERVAL_S * (SAMPLES - 1)


def read(time, vout, start):
    """Average of the quantised samples of a waveform from start on"""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.ndim != 1 or time.shape != vout.shape or time.size < 2:
        raise ReadingError("time and vout must be arrays of one length, two or more")
    if np.any(np.diff(time) <= 0):
        raise ReadingError("time does not rise")
    times = sample_times(start)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ReadingError(f"the samples from {times[0]:.4g} to {times[-1]:.4g} s fall outside "
                          f"the waveform ({time[0]:.4g} to {time[-1]:.4g} s)")
    samples = np.interp(times, time, vout)
    return float(np.mean(quantise(samples)))


class ModelSocket:
    """A model part on the tester: the code is set, the output settles, then it is read

    The part stays powered between readings, so each reading starts where the last one
    left the output."""

    def __init__(self, part, rng=None, load_a=LOAD_A):
        self.part = part
        self.rng = rng
        self.load_a = load_a
        self.vout = part.threshold(model.CODES // 2)
        self.readings = []

    def __call__(self, code):
        # Sample half a phase after an edge, where the model's linear steps hold the mean
        start = SETTLE_S + model.EDGE_S / 2
        edges = int(math.ceil((start + duration()) / model.EDGE_S)) + 1
        run = model.simulate(self.part, code, self.load_a, edges, self.vout, self.rng)
        self.vout = float(run.vout[-1])
        value = read(run.time, run.vout, start)
        self.readings.append((code, value))
        return value
