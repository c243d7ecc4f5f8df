"""Production trim search"""

import math


class TrimError(Exception):
    pass


def _reading(read, code):
    value = read(code)
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: reading {value!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"code {code}: reading {value!r} is not finite")
    return value


def search(read, bits=5, target=5.0):
    readings = []
    taken = {}

    # Set bits MSB first, keeping each one that does not overshoot
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        value = _reading(read, trial)
        readings.append((trial, value))
        taken[trial] = value
        if value <= target:
            code = trial

    # Compare the final code with the one above it and keep the nearer
    neighbours = [code, code + 1] if code + 1 < (1 << bits) else [code]
    for candidate in neighbours:
        if candidate not in taken:
            value = _reading(read, candidate)
            readings.append((candidate, value))
            taken[candidate] = value
    best = min(neighbours, key=lambda candidate: (abs(taken[candidate] - target), candidate))
    return best, readings
