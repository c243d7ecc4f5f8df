"""Production trim search"""

from baolift import values


class TrimError(Exception):
    pass


def _reading(read, code):
    return values.finite(read(code), f"code {code}: reading", TrimError)


def search(read, bits=5, target=5.0, least_step=None):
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

    # Refuse a part whose reading does not follow the code, such as an open trim pin
    if least_step is not None:
        codes = [code for code, _ in readings]
        values = [value for _, value in readings]
        slope = _slope(codes, values)
        if slope < least_step:
            raise TrimError(f"the reading moves {slope * 1e3:.3f} mV a code, less than "
                            f"{least_step * 1e3:.3f} mV")
    return best, readings


def _slope(codes, values):
    # Least-squares slope of the readings against their codes
    mean_code = sum(codes) / len(codes)
    mean_value = sum(values) / len(values)
    spread = sum((code - mean_code) ** 2 for code in codes)
    if spread == 0:
        return 0.0
    return sum((code - mean_code) * (value - mean_value)
               for code, value in zip(codes, values)) / spread
