"""The controller's quadrature trim search"""

import numpy as np

BITS = 5
CODES = 2 ** BITS
RESET = 16
TOP = CODES - 1


# A larger code delays Q (or Qb), which widens the rising-edge spacing from I
# (or Ib). The error is the spacing less 90 degrees, above zero when Q is late.


def search(error_of):
    """The search of rtl/quad_trim.sv for one pair.

    error_of(code) gives the error measured with the pair at that code. Each
    of five decisions clears the trial bit when the error is above zero, then
    sets the next lower bit; the result is the closer of the last kept and
    last cleared codes. Returns (trials, errors, final, fail), fail when the
    result sits at either end of the range.
    """
    trial, mask = RESET, RESET
    have_low = have_high = False
    error_low = error_high = 0.0
    trials, errors = [], []
    for _ in range(BITS):
        error = float(error_of(trial))
        if not np.isfinite(error):
            raise ValueError(f"trim: the error at code {trial} is not finite")
        trials.append(trial)
        errors.append(error)
        following = trial
        if error > 0:
            following = trial - mask
            error_high, have_high = error, True
        else:
            error_low, have_low = error, True
        if mask > 1:
            mask //= 2
            trial = following + mask
        else:
            trial = following
    final = trial
    if not have_low:
        final = 0
    elif have_high and trial != TOP and abs(error_high) < abs(error_low):
        final = trial + 1
    return trials, errors, final, final in (0, TOP)


def replay(decisions):
    """Check a list of (trial, error) readings against the search; return (final, fail).

    Raises ValueError when a trial code differs from the one the search would
    drive after the readings before it.
    """
    readings = list(decisions)
    if len(readings) != BITS:
        raise ValueError(f"trim: {len(readings)} decisions, the search takes {BITS}")
    errors = {}
    order = []

    def error_of(code):
        index = len(order)
        trial, error = readings[index]
        if int(trial) != code:
            raise ValueError(f"trim: decision {index + 1} drove code {int(trial)}, the search drives {code}")
        order.append(code)
        errors[code] = error
        return error

    _, _, final, fail = search(error_of)
    return final, fail
