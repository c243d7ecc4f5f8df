"""Tester reading tests"""

import math

import numpy as np
import pytest

from baolift import model, tester, trim
from baolift.model import Comparator, Divider, Part, Pump
from baolift.tester import LSB_V, ModelSocket, ReadingError, quantise, read, sample_times


def staircase(values, start=1e-6):
    # A waveform that holds each value exactly at its sample time
    times = sample_times(start)
    return times, np.asarray(values, dtype=float), start


def ideal_part(offset=0.0, noise=0.0):
    return Part(Pump(7.0, 5.3e3), Comparator(offset, noise),
                Divider(model.ideal_ratios(), 4e-6))


def test_setup_by_hand():
    # 16 bits on 10 V, 64 samples 1.01 us apart
    print(f"LSB {LSB_V * 1e6:.4f} uV, span {tester.duration() * 1e6:.2f} us")
    assert LSB_V == pytest.approx(152.587890625e-6, rel=1e-12)
    assert tester.duration() == pytest.approx(63.63e-6, rel=1e-12)


def test_quantise_by_hand():
    # 5.0 V is exactly 32768 LSB; 5.00008 V is 32768.52 LSB, which rounds up
    assert quantise(5.0) == pytest.approx(5.0, abs=1e-15)
    assert quantise(5.00008) == pytest.approx(5.000152587890625, abs=1e-15)
    assert quantise(5.00007) == pytest.approx(5.0, abs=1e-15)


def test_average_of_alternate_samples():
    times, values, start = staircase([5.0, 5.0 + 2 * LSB_V] * 32)
    value = read(times, values, start)
    print(f"reading {value:.9f} V")
    assert value == pytest.approx(5.0 + LSB_V, abs=1e-12)


def test_each_sample_is_quantised():
    # Samples 0.6 LSB above a level round up and the others stay, so the mean is half an
    # LSB up; quantising the mean instead would have given the level itself
    level = 32768 * LSB_V
    times, values, start = staircase([level + 0.6 * LSB_V, level] * 32)
    value = read(times, values, start)
    print(f"reading {(value - level) / LSB_V:.3f} LSB above the level")
    assert value == pytest.approx(level + 0.5 * LSB_V, abs=1e-12)


def test_ramp_reads_its_middle():
    # 1 mV/us from 4.9 V: the mean sample time is 31.5 intervals after the first one
    time = np.linspace(0.0, 80e-6, 8001)
    vout = 4.9 + 1e3 * time
    value = read(time, vout, 5e-6)
    expected = 4.9 + 1e3 * (5e-6 + 31.5 * tester.INTERVAL_S)
    print(f"reading {value:.6f} V, by hand {expected:.6f} V")
    assert value == pytest.approx(expected, abs=LSB_V / 2)


@pytest.mark.parametrize("bad", [
    lambda t, v: (t[:40], v[:40]),
    lambda t, v: (t, np.where(np.arange(v.size) == 7, np.nan, v)),
    lambda t, v: (t, v[:-1]),
    lambda t, v: (t[::-1], v),
    lambda t, v: (t, v + 6.0),
    lambda t, v: (t, v - 5.1),
])
def test_missing_or_garbled_waveform_fails(bad):
    times, values, start = staircase([5.0] * 64)
    time, vout = bad(times, values)
    with pytest.raises(ReadingError):
        read(time, vout, start)


def test_model_reading_near_threshold():
    # The reading sits above the threshold by about half the packet less half a phase of load
    part = ideal_part()
    socket = ModelSocket(part, np.random.default_rng(1))
    value = socket(16)
    print(f"code 16 reads {value:.5f} V against a threshold of {part.threshold(16):.5f} V")
    assert 0 < value - part.threshold(16) < 0.02
    assert socket.readings == [(16, value)]


@pytest.mark.parametrize("fraction, expected", [(0.3, 15), (0.7, 16)])
def test_search_on_both_sides_of_a_step(fraction, expected):
    # Put 5.0 V a fraction of the way from the reading at code 15 to the one at 16 by
    # moving the offset, which moves every reading by the same part of the output
    nominal = ModelSocket(ideal_part())
    low, high = nominal(15), nominal(16)
    shift = 5.0 - (low + fraction * (high - low))
    offset = shift * model.ideal_ratios()[16]
    part = ideal_part(offset=offset)
    code, readings = trim.search(ModelSocket(part), least_step=tester.LEAST_STEP_V)
    print(f"readings {low:.5f} and {high:.5f} V, offset {offset * 1e3:.3f} mV, code {code}",
          readings)
    assert code == expected


def test_reading_that_does_not_move_fails():
    # Every code taps the same ratio, as with a trim bus that is not connected
    part = Part(Pump(7.0, 5.3e3), Comparator(0.0, 0.0),
                Divider(tuple([model.ideal_ratios()[16]] * model.CODES), 4e-6))
    with pytest.raises(trim.TrimError):
        trim.search(ModelSocket(part), least_step=tester.LEAST_STEP_V)


def test_garbled_part_reading_fails():
    # A part that falls out of the tester's range fails the reading rather than the search
    part = Part(Pump(20.0, 5.3e3), Comparator(0.0, 0.0),
                Divider(tuple([0.1] * model.CODES), 4e-6))
    with pytest.raises(ReadingError):
        ModelSocket(part)(16)
    assert math.isclose(part.threshold(16), 12.0)
