"""Checked numbers"""

import math


def finite(value, what, error=ValueError):
    """value as a finite float, or error naming what it was"""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise error(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise error(f"{what} {value!r} is not finite")
    return number
