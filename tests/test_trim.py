"""Trim search tests"""

import math

import pytest

from baolift.trim import TrimError, search

STEP = 0.03125


def linear_part(offset):
    calls = []

    def read(code):
        calls.append(code)
        return 4.5 + STEP * code + offset

    return read, calls


def check_count(readings, calls):
    assert [code for code, _ in readings] == calls
    assert 5 <= len(readings) <= 6


def test_nearer_code_is_upper():
    # Put 5.0 V 4 mV below code 16, so the search stops at 15 and 16 is nearer
    read, calls = linear_part(0.004)
    code, readings = search(read)
    print("readings", readings)
    assert [trial for trial, _ in readings[:5]] == [16, 8, 12, 14, 15]
    assert code == 16
    check_count(readings, calls)


def test_nearer_code_is_lower():
    # Put 5.0 V 4 mV above code 16, so the search stops at 16 and 16 beats 17
    read, calls = linear_part(-0.004)
    code, readings = search(read)
    print("readings", readings)
    assert [trial for trial, _ in readings[:5]] == [16, 24, 20, 18, 17]
    assert code == 16
    check_count(readings, calls)


def test_quarter_steps():
    # Put 5.0 V a quarter step above code 15, then a quarter step below code 16
    lower, _ = search(linear_part(STEP * 0.75)[0])
    upper, _ = search(linear_part(STEP * 0.25)[0])
    print("codes", lower, upper)
    assert lower == 15
    assert upper == 16


def test_target_below_code_zero():
    # Code 0 is never read by the search itself, so it costs one more reading
    read, calls = linear_part(0.6)
    code, readings = search(read)
    print("readings", readings)
    assert code == 0
    assert len(readings) == 6
    check_count(readings, calls)


def test_target_above_code_31():
    read, calls = linear_part(-0.6)
    code, readings = search(read)
    print("readings", readings)
    assert code == 31
    assert len(readings) == 5
    check_count(readings, calls)


def test_non_monotonic_part():
    # Code 13 reads below code 12, and the nearer of 13 and 14 is 14
    table = {16: 5.05, 8: 4.90, 12: 4.98, 14: 5.02, 13: 4.95}
    calls = []

    def read(code):
        calls.append(code)
        return table[code]

    code, readings = search(read)
    print("readings", readings)
    assert calls == [16, 8, 12, 14, 13]
    assert code == 14
    check_count(readings, calls)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "5.0 V"])
def test_bad_reading_fails(bad):
    def read(code):
        return bad if code == 16 else 4.5 + STEP * code

    with pytest.raises(TrimError):
        search(read)


def test_bad_final_reading_fails():
    def read(code):
        return math.nan if code == 0 else 6.0

    with pytest.raises(TrimError):
        search(read)


def test_flat_part_fails():
    # Every code reads the same, as with an open trim bus
    with pytest.raises(TrimError):
        search(lambda code: 5.01, least_step=STEP / 4)


def test_weak_trim_fails():
    # A fifth of the code step is below the quarter that the tester requires
    with pytest.raises(TrimError):
        search(lambda code: 4.9 + STEP / 5 * code, least_step=STEP / 4)


def test_linear_part_passes_step_check():
    read, calls = linear_part(0.004)
    code, readings = search(read, least_step=STEP / 4)
    assert code == 16
    check_count(readings, calls)


def test_crossed_bits_land_within_a_step_and_a_half():
    # With bits 1 and 2 crossed, code 13 taps 11 and so on. The part still rises with the
    # code, and the last comparison of neighbours keeps the search within 1.5 steps.
    def read(code):
        crossed = code & ~0b110 | (code & 0b10) << 1 | (code & 0b100) >> 1
        return 4.5 + STEP * crossed + 0.11

    code, readings = search(read, least_step=STEP / 4)
    print("readings", readings)
    assert code == 13
    assert read(code) - 5.0 == pytest.approx(-1.48 * STEP, abs=0.01 * STEP)


def test_inverted_bit_lands_far_off():
    # With bit 2 inverted, code 16 taps 20 and reads 4 steps high, and code 15 taps 11,
    # 4.7 steps low. The search climbs to 15 and keeps 16, 135 mV high.
    def read(code):
        return 4.5 + STEP * (code ^ 0b100) + 0.01

    code, readings = search(read, least_step=STEP / 4)
    print("readings", readings)
    assert [trial for trial, _ in readings] == [16, 8, 12, 14, 15]
    assert code == 16
    assert read(code) - 5.0 == pytest.approx(0.135, abs=1e-9)
