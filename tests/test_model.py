"""Error and noise model tests"""

import math
import os

import numpy as np
import pytest

from baolift import model, modelbench
from baolift.model import Comparator, Divider, ModelError, Part, Pump
from baolift.trimbench import BenchError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def flat_divider(ratio=0.24, conductance=0.0):
    return Divider(tuple([ratio] * model.CODES), conductance)


def quiet_part(pump, offset=0.0, noise=0.0, divider=None, vref=1.2):
    return Part(pump, Comparator(offset, noise), divider or flat_divider(), vref_v=vref)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Thevenin source

def test_packet_is_one_phase():
    # 2 V over 5 kOhm for one 10 ns phase is 4 pC, 40 mV on 100 pF
    pump = Pump(7.0, 5e3)
    print(f"packet {pump.charge(5.0) * 1e12:.4f} pC")
    assert pump.charge(5.0) == pytest.approx(4e-12, rel=1e-12)
    assert pump.charge(7.0) == 0


def test_fit_recovers_source():
    volts = [4.7, 5.0, 5.3]
    amps = [(6.9 - v) / 5.4e3 for v in volts]
    pump = Pump.fit(volts, amps)
    print(pump)
    assert pump.voc_v == pytest.approx(6.9, abs=1e-9)
    assert pump.resistance_ohm == pytest.approx(5.4e3, rel=1e-9)


@pytest.mark.parametrize("volts, amps", [
    ([5.0, 5.0, 5.0], [3e-4, 3e-4, 3e-4]),
    ([4.7, 5.0, 5.3], [3e-4, 3.5e-4, 4e-4]),
    ([4.7, 5.0], [3e-4, math.nan]),
    ([4.7, 5.0, 5.3], [3e-4, 2e-4]),
])
def test_fit_refuses_bad_runs(volts, amps):
    with pytest.raises(ModelError):
        Pump.fit(volts, amps)


def test_analysis_at_tt():
    # 7.291 pF and 273.6 fF: lambda 0.96383, so 1.8 + 4 x 0.96383 x 1.355 V and
    # 4 / (2 x 50 MHz x 7.5646 pF)
    pump = Pump.analysis(1.8, 1.355, 7.291e-12, 273.6e-15)
    print(pump)
    assert pump.voc_v == pytest.approx(7.0240, abs=1e-3)
    assert pump.resistance_ohm == pytest.approx(5287.8, rel=1e-3)


# Loop

def test_limit_cycle_by_hand():
    # Threshold 1.2 / 0.24 = 5.0 V. A 6.998 V, 5 kOhm source gives 40 mV at 4.998 V, and
    # 100 uA takes 10 mV a phase, so the output repeats 4.998, 5.028, 5.018, 5.008 V.
    part = quiet_part(Pump(6.998, 5e3))
    run = model.simulate(part, 16, 100e-6, 400, 4.998)
    print("first edges", np.round(run.vout[:9], 6))
    assert np.allclose(run.vout[:8], [4.998, 5.028, 5.018, 5.008] * 2, atol=1e-9)
    average = run.average(1e-6, 4e-6)
    ripple = run.ripple(1e-6, 4e-6)
    print(f"average {average:.6f} V, ripple {ripple * 1e3:.3f} mV")
    assert average == pytest.approx(5.013, abs=1e-6)
    assert ripple == pytest.approx(0.030, abs=1e-6)


def test_regulated_output_settles_to_hand_cycle():
    # The bottom of the cycle closes on 4.998 V by 2% a cycle from the start at 5.0 V
    part = quiet_part(Pump(6.998, 5e3))
    value = model.regulated_output(part, 16, 100e-6, settle=10e-6)
    print(f"regulated {value:.6f} V")
    assert value == pytest.approx(5.013, abs=2e-4)


def test_offset_raises_output():
    # A positive offset lifts the tap threshold, so the output by offset / ratio. The limit
    # cycle holds its bottom within one phase of load (10 mV) below the threshold, so the
    # shift is judged to that.
    base = model.regulated_output(quiet_part(Pump(7.0, 5e3)), 16, 100e-6)
    raised = model.regulated_output(quiet_part(Pump(7.0, 5e3), offset=24e-3), 16, 100e-6)
    print(f"{base:.6f} V, then {raised:.6f} V")
    assert raised - base == pytest.approx(0.100, abs=0.01)


def test_code_moves_threshold():
    ratios = tuple(model.ideal_ratios())
    part = quiet_part(Pump(7.0, 5e3), divider=Divider(ratios, 0.0))
    low = model.regulated_output(part, 15, 100e-6)
    high = model.regulated_output(part, 16, 100e-6)
    print(f"code 15 {low:.5f} V, code 16 {high:.5f} V")
    assert part.threshold(16) - part.threshold(15) == pytest.approx(0.03125, abs=1e-12)
    assert high - low == pytest.approx(0.03125, abs=0.005)


def test_loads_drain_output():
    # No decision is ever "up" with vref at 0, so only the loads act: 100 uA takes
    # 10 mV a phase, and 1 uS at 5 V takes 0.01% of the output a phase
    sink = model.simulate(quiet_part(Pump(7.0, 5e3), vref=0.0), 16, 100e-6, 10, 5.0)
    divider = model.simulate(quiet_part(Pump(7.0, 5e3), vref=0.0,
                                        divider=flat_divider(conductance=1e-6)), 16, 0.0, 10, 5.0)
    print("sink", sink.vout[:3], "divider", divider.vout[:3])
    assert np.allclose(sink.vout, 5.0 - 0.01 * np.arange(11), atol=1e-12)
    assert np.allclose(divider.vout, 5.0 * 0.9999 ** np.arange(11), rtol=1e-12)


def test_noise_sets_decision_odds():
    # The tap sits one sigma below the threshold with no packet and no load, so a decision
    # is "up" with the odds of a normal draw above minus one sigma, 84.1%
    sigma = 1e-3
    part = Part(Pump(5.0, 5e3), Comparator(0.0, sigma), flat_divider(), vref_v=1.2 + sigma)
    run = model.simulate(part, 16, 0.0, 100000, 5.0, np.random.default_rng(7))
    ups = np.count_nonzero(np.diff(run.phase)) / 100000
    print(f"up fraction {ups:.4f}")
    assert ups == pytest.approx(0.8413, abs=0.005)


def test_noise_is_seeded():
    part = quiet_part(Pump(7.0, 5e3), noise=2e-4)
    first = model.simulate(part, 16, 1e-4, 2000, 5.0, np.random.default_rng(3))
    again = model.simulate(part, 16, 1e-4, 2000, 5.0, np.random.default_rng(3))
    other = model.simulate(part, 16, 1e-4, 2000, 5.0, np.random.default_rng(4))
    assert np.array_equal(first.vout, again.vout)
    assert not np.array_equal(first.vout, other.vout)


def test_average_needs_whole_cycles():
    # The output never leaves the threshold's side, so no phase is pumped in the window
    run = model.simulate(quiet_part(Pump(7.0, 5e3), vref=0.0), 16, 0.0, 100, 5.0)
    with pytest.raises(ModelError):
        run.average(0.2e-6, 0.8e-6)


@pytest.mark.parametrize("make", [
    lambda: Divider(tuple([0.24] * 31), 0.0),
    lambda: Divider(tuple([0.24] * 31 + [math.nan]), 0.0),
    lambda: Divider(tuple([0.24] * 31 + [1.2]), 0.0),
    lambda: Divider(tuple([0.24] * 32), -1e-6),
    lambda: Comparator(math.inf, 0.0),
    lambda: Comparator(0.0, -1e-4),
    lambda: Pump(7.0, 0.0),
    lambda: Pump("seven", 5e3),
])
def test_bad_parameters_fail(make):
    with pytest.raises(ModelError):
        make()


# Block figures as the bench reads them

def test_divider_log():
    divider = modelbench.parse_divider(case("model_divider.log"))
    print("steps", divider.steps_pct()[:3])
    assert divider.ratios[16] == pytest.approx(0.239995)
    assert divider.conductance_s == pytest.approx(3.94495e-6)
    assert np.all(divider.steps_pct() > 0.5)


@pytest.mark.parametrize("name", ["model_divider_missing.log", "model_divider_garbled.log",
                                  "model_divider_false.log"])
def test_bad_divider_log_fails(name):
    with pytest.raises(BenchError):
        modelbench.parse_divider(case(name))


def test_noise_log():
    # 1.6626 mV at the output with the probes' 26.1 uV each replaced by the loads' body
    # noise, 26.1 uV times the square root of 5.7 MOhm over 63.05 kOhm, over a gain of 7.773
    noise = modelbench.parse_noise(case("model_noise.log"))
    body = 26.14e-6 * math.sqrt(5.7e6 / (0.451647 / 7.16435e-6))
    expected = math.sqrt(1.66264e-3 ** 2 + 2 * body ** 2 - 2 * 26.14e-6 ** 2) / 7.77269
    print(f"noise {noise * 1e6:.2f} uV, by hand {expected * 1e6:.2f} uV")
    assert noise == pytest.approx(expected, rel=1e-3)
    assert noise == pytest.approx(218.5e-6, rel=0.01)


@pytest.mark.parametrize("name", ["model_noise_missing.log", "model_noise_garbled.log"])
def test_bad_noise_log_fails(name):
    with pytest.raises(BenchError):
        modelbench.parse_noise(case(name))


def test_figure_must_be_single():
    assert modelbench.figure("offset_mv = 0.25\n", "offset_mv", "offset") == 0.25
    for text in ("", "offset_mv = 0.25\noffset_mv = 0.5\n", "offset_mv = nan\n",
                 "offset_mv = ?\n"):
        with pytest.raises(BenchError):
            modelbench.figure(text, "offset_mv", "offset")


def test_netlist_check():
    path = os.path.join(CASES, "model_cells.spice")
    modelbench.check_netlist(path, ["leaf", "parent"])
    for cell in ("empty", "absent"):
        with pytest.raises(BenchError):
            modelbench.check_netlist(path, [cell])
