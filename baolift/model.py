"""Error and noise model of the regulation loop"""

from dataclasses import dataclass

import numpy as np

from baolift import sizing, values, waveform
from baolift.waveform import WaveformError

CLOCK_HZ = 50e6
STAGES = 4
CODES = 32
LOAD_CAP_F = 100e-12
VREF_V = 1.2
TARGET_V = 5.0

# The comparator decides at every clk edge, and an "up" pumps one phase
EDGE_S = 1 / (2 * CLOCK_HZ)

# Phase level for waveform.cycle_average, which finds the pumped phases as crossings
PHASE_LEVEL = 0.5


class ModelError(Exception):
    pass


def _finite(name, value):
    return values.finite(value, name, ModelError)


@dataclass(frozen=True)
class Pump:
    """Thevenin source: each pumped phase delivers (voc - vout) / R for one phase"""

    voc_v: float
    resistance_ohm: float

    def __post_init__(self):
        _finite("open-circuit voltage", self.voc_v)
        if not _finite("Thevenin resistance", self.resistance_ohm) > 0:
            raise ModelError(f"Thevenin resistance {self.resistance_ohm} is not positive")

    def charge(self, vout):
        return (self.voc_v - vout) / self.resistance_ohm * EDGE_S

    @classmethod
    def analysis(cls, vdd, vdrv, c, c_top):
        lam = c / (c + c_top)
        return cls(sizing.open_circuit_output(vdd, vdrv, STAGES, lam),
                   sizing.thevenin_resistance(STAGES, CLOCK_HZ, c, c_top))

    @classmethod
    def fit(cls, volts, amps):
        # Straight line through the held outputs: I = (voc - V) / R
        volts = np.array([_finite("held output", v) for v in volts])
        amps = np.array([_finite("pump current", i) for i in amps])
        if len(volts) != len(amps) or len(set(volts)) < 2:
            raise ModelError("the fit needs currents at two or more held outputs")
        slope, intercept = np.polyfit(volts, amps, 1)
        if slope >= 0:
            raise ModelError(f"pump current rises with the output ({slope:.3g} A/V)")
        return cls(float(-intercept / slope), float(-1 / slope))


@dataclass(frozen=True)
class Comparator:
    """Says "up" while the tap is below vref + offset + noise"""

    offset_v: float
    noise_v: float

    def __post_init__(self):
        _finite("comparator offset", self.offset_v)
        if not _finite("comparator noise", self.noise_v) >= 0:
            raise ModelError(f"comparator noise {self.noise_v} is negative")


@dataclass(frozen=True)
class Divider:
    """Tap ratio at each code, and the conductance that the string and bleed draw from vout"""

    ratios: tuple
    conductance_s: float

    def __post_init__(self):
        if len(self.ratios) != CODES:
            raise ModelError(f"{len(self.ratios)} tap ratios, {CODES} expected")
        for code, ratio in enumerate(self.ratios):
            if not 0 < _finite(f"ratio at code {code}", ratio) < 1:
                raise ModelError(f"ratio {ratio} at code {code} is outside 0 to 1")
        if not _finite("divider conductance", self.conductance_s) >= 0:
            raise ModelError(f"divider conductance {self.conductance_s} is negative")

    def steps_pct(self):
        # Output step from each code to the next, which is 0.625% when the tree is right
        ratios = np.array(self.ratios)
        return 100 * (ratios[:-1] / ratios[1:] - 1)


@dataclass(frozen=True)
class Part:
    pump: Pump
    comparator: Comparator
    divider: Divider
    vref_v: float = VREF_V
    load_cap_f: float = LOAD_CAP_F

    def threshold(self, code):
        return (self.vref_v + self.comparator.offset_v) / self.divider.ratios[code]


@dataclass(frozen=True)
class Run:
    time: np.ndarray
    vout: np.ndarray
    phase: np.ndarray

    def average(self, start, stop):
        """Output averaged over the whole limit cycles inside start to stop"""
        try:
            return waveform.cycle_average(self.time, self.vout, self.phase, PHASE_LEVEL,
                                          start, stop)
        except WaveformError as error:
            raise ModelError(str(error)) from None

    def ripple(self, start, stop):
        return waveform.ripple(self.time, self.vout, start, stop)

    def window(self, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        return self.vout[inside]


def simulate(part, code, load_a, edges, vout_start, rng=None):
    """Step the loop one clk edge at a time, with a noise sample at each decision"""
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    ratio = part.divider.ratios[code]
    threshold = part.vref_v + part.comparator.offset_v
    if rng is not None and part.comparator.noise_v > 0:
        noise = rng.normal(0.0, part.comparator.noise_v, edges)
    else:
        noise = np.zeros(edges)

    voc = part.pump.voc_v
    conductance_per_phase = EDGE_S / part.pump.resistance_ohm
    load_per_phase = load_a * EDGE_S
    divider_per_phase = part.divider.conductance_s * EDGE_S
    cap = part.load_cap_f

    vout = np.empty(edges + 1)
    phase = np.empty(edges + 1)
    v = float(vout_start)
    level = 0.0
    for k in range(edges):
        vout[k] = v
        phase[k] = level

        # Decide on the tap, then pump one phase if "up", while the load drains vout
        charge = -load_per_phase - divider_per_phase * v
        if ratio * v < threshold + noise[k]:
            charge += (voc - v) * conductance_per_phase
            level = 1.0 - level
        v += charge / cap
    vout[edges] = v
    phase[edges] = level
    time = np.arange(edges + 1) * EDGE_S
    return Run(time, vout, phase)


# Regulated output: settle, then average over whole limit cycles in a long window
SETTLE_S = 2e-6
WINDOW_S = 20e-6


def regulated_output(part, code, load_a, rng=None, settle=SETTLE_S, window=WINDOW_S):
    edges = int(round((settle + window) / EDGE_S))
    run = simulate(part, code, load_a, edges, part.threshold(code), rng)
    return run.average(settle, settle + window)


def ideal_ratios():
    # Output from 4.5 V at code 0 in steps of 0.625% of 5.0 V
    return tuple(VREF_V / (4.5 + 0.03125 * code) for code in range(CODES))


def error_pct(value, reference):
    return 100.0 * (value - reference) / reference
