"""The controller's band search"""

import numpy as np

BANDS = 8
FIRST = 3
COUNT_LIMIT = 127
COUNT_FULL = 128


# Band codes add capacitance, so frequency falls as the code rises. With vctrl
# at the preset, rtl/band_search.sv keeps the lowest code whose /4 count over
# 32 reference cycles is at most 127, that is f <= 16 fref 127/128.


def limit(target):
    """The highest frequency the search accepts for a target of 16 fref."""
    if not np.isfinite(target) or target <= 0:
        raise ValueError(f"band limit: the target must be positive, got {target}")
    return target * COUNT_LIMIT / COUNT_FULL


def search(frequency_of, limit_hz):
    """The search of rtl/band_search.sv.

    frequency_of(band) gives the band's frequency at the preset. Returns the
    bands in the order the search counts them, the band it keeps, and no_band
    (the kept band still runs over the limit).
    """
    low, high, tried = 0, BANDS - 1, False
    band, kept_f = FIRST, None
    visited = []
    for _ in range(BANDS + 1):
        f = float(frequency_of(band))
        if not np.isfinite(f) or f <= 0:
            raise ValueError(f"band search: band {band} gave no frequency")
        visited.append(band)
        if f <= limit_hz:
            high, tried, kept_f = band, True, f
        elif band == BANDS - 1:
            tried, kept_f = True, f
        else:
            low = band + 1
        if low != high:
            band = (low + high) // 2
        elif not tried:
            band = BANDS - 1
        else:
            return visited, high, kept_f > limit_hz
    raise ValueError("band search: no result after nine counts")
