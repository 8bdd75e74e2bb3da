"""BIST cases of the monitor bench: limits set about the monitor's readings, and the flags judged

A reading set is what the BIST compares in one run: the /4 count over its
32-cycle window, the duty codes of I, Q, Ib and Qb and the qerr codes of the
I/Q and Ib/Qb pairs (the registers' signed steps). The BIST flags a set when
|count - 128| > lim_freq, or any |duty| > lim_duty, or any |qerr| > lim_qerr
(doc/qclk_ctrl.md, Registers). tb/tb_bist_replay.sv runs qclk_ctrl's BIST on
each line that case_line writes and prints what it read back; judge() holds
each flag against this module's own reading of the rule.
"""

import re

# /4 counts over 32 reference cycles in lock: f_vco = 16 fref, f_vco/4 = 4 fref
EXPECTED_COUNT = 128
LIMIT_MAX = 255
# the window register's value in the replay; a BIST that took it would count 1024 cycles
USER_WINDOW = 0x0A
# each case's limits about the set's distances (f, d, q) = (|count - 128|,
# largest |duty|, largest |qerr|), and whether it should flag
CASES = {
    "inside": ((1, 1, 1), False),
    "freq_outside": ((-1, 1, 1), True),
    "duty_outside": ((1, -1, 1), True),
    "qerr_outside": ((1, 1, -1), True),
    "at": ((0, 0, 0), False),
}
LINE = re.compile(
    r"^bist (\S+) done=(\d) fail=(\d) freq=(\d+) duty=(-?\d+),(-?\d+),(-?\d+),(-?\d+) "
    r"qerr=(-?\d+),(-?\d+) lim=(\d+),(\d+),(\d+) window=0x([0-9a-f]{2}) cycles=(\d+)\s*$")


class BistError(RuntimeError):
    pass


def magnitude(code):
    """|code| of a signed 8-bit register code."""
    if int(code) != code or not -128 <= code <= 127:
        raise BistError(f"{code!r} is not a signed 8-bit code")
    return abs(int(code))


def distances(count, duties, qerrs):
    """(|count - 128|, largest |duty|, largest |qerr|) of a reading set."""
    if len(duties) != 4 or len(qerrs) != 2:
        raise BistError(f"a set holds four duties and two qerrs, not {len(duties)} and {len(qerrs)}")
    if int(count) != count or not 0 <= count <= 65535:
        raise BistError(f"count {count!r} is not a 16-bit count")
    return (abs(int(count) - EXPECTED_COUNT), max(map(magnitude, duties)), max(map(magnitude, qerrs)))


def _check_limits(limits):
    if len(limits) != 3 or any(int(x) != x or not 0 <= x <= LIMIT_MAX for x in limits):
        raise BistError(f"limits {limits!r} are not three register values")


def outside(count, duties, qerrs, limits):
    """Whether the BIST should flag the set against (lim_freq, lim_duty, lim_qerr)."""
    _check_limits(limits)
    return any(d > lim for d, lim in zip(distances(count, duties, qerrs), limits))


def case_limits(kind, count, duties, qerrs):
    """The limits of a case about a set, or None where no register value makes it
    (a reading at 0 has no limit under it, a distance over 254 none over it)."""
    offsets, _ = CASES[kind]
    limits = tuple(d + o for d, o in zip(distances(count, duties, qerrs), offsets))
    if any(not 0 <= x <= LIMIT_MAX for x in limits):
        return None
    return limits


def reading_set(duty_i, duty_q, qerr_iq):
    """(duties, qerrs) of a set of the monitor bench, which reads the I/Q pair
    alone: Ib and Qb take the duties of I and Q, and Ib/Qb the qerr of I/Q."""
    return (duty_i, duty_q, duty_i, duty_q), (qerr_iq, qerr_iq)


def probe_label(label):
    return f"{label}_probe"


def build_cases(sets, counts):
    """The cases of CASES about each set: ({label: (duties, qerrs, limits, flags)},
    case lines, labels of the cases that no limit can make).

    sets is [(label, period_ps, duties, qerrs)], counts {label: the count that
    the set's probe run read}.
    """
    given, lines, undefined = {}, [], []
    for label, period_ps, duties, qerrs in sets:
        if label not in counts:
            raise BistError(f"no count was read for {label}")
        for kind, (_, flags) in CASES.items():
            name = f"{label}_{kind}"
            limits = case_limits(kind, counts[label], duties, qerrs)
            if limits is None:
                undefined.append(name)
                continue
            given[name] = (tuple(duties), tuple(qerrs), limits, flags)
            lines.append(case_line(name, period_ps, duties, qerrs, limits))
    return given, lines, undefined


def case_line(label, period_ps, duties, qerrs, limits):
    """A line of tb/tb_bist_replay.sv's case file."""
    if not re.fullmatch(r"[\w+\-.]+", label):
        raise BistError(f"label {label!r} is not one token")
    if int(period_ps) != period_ps or period_ps <= 0:
        raise BistError(f"the /4 clock's period {period_ps!r} is not a whole number of ps")
    distances(EXPECTED_COUNT, duties, qerrs)
    _check_limits(limits)
    return " ".join([label] + [str(int(x)) for x in (period_ps, *duties, *qerrs, *limits)])


def parse(text):
    """The runs that the replay printed, {label: dict}; fails on a garbled line or a wrong count."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith("bist "):
            continue
        found = LINE.match(line)
        if not found:
            raise BistError(f"garbled replay line: {line}")
        label = found.group(1)
        if label in runs:
            raise BistError(f"the replay ran {label} twice")
        g = [int(x) for x in found.groups()[1:13]]
        runs[label] = {"done": g[0], "fail": g[1], "count": g[2], "duties": tuple(g[3:7]),
                       "qerrs": tuple(g[7:9]), "limits": tuple(g[9:12]),
                       "window": int(found.group(14), 16), "cycles": int(found.group(15))}
    counted = re.findall(r"^bist_replay\.cases = (\d+)\s*$", text, re.M)
    if len(counted) != 1:
        raise BistError("the replay printed no single case count; it may have stopped")
    if int(counted[0]) != len(runs):
        raise BistError(f"the replay counted {counted[0]} cases but printed {len(runs)}")
    return runs


def judge(runs, given):
    """Misflagged runs of a replay.

    given is {label: (duties, qerrs, limits, intended)}, the lines that were
    run, intended the flag that the case's kind asks for (None for none). A
    run whose BIST never finished counts as misflagged. Fails when a label is
    missing or extra, when the BIST read other duties, qerrs or limits than
    those given or moved the window register, or when a case's readings
    cannot give the flag that its kind asks for.
    """
    if set(runs) != set(given):
        raise BistError(f"the replay ran {sorted(set(runs) ^ set(given))} against the lines given")
    wrong = []
    for label, (duties, qerrs, limits, intended) in given.items():
        run = runs[label]
        if run["duties"] != tuple(duties) or run["qerrs"] != tuple(qerrs) or run["limits"] != tuple(limits):
            raise BistError(f"{label}: the BIST read {run['duties']}, {run['qerrs']}, {run['limits']} "
                            f"against {tuple(duties)}, {tuple(qerrs)}, {tuple(limits)} given")
        if run["window"] != USER_WINDOW:
            raise BistError(f"{label}: the window register reads 0x{run['window']:02x} after the BIST")
        should = outside(run["count"], run["duties"], run["qerrs"], run["limits"])
        if intended is not None and should != intended:
            raise BistError(f"{label}: the count {run['count']} makes this case {'flag' if should else 'pass'}")
        if not run["done"] or bool(run["fail"]) != should:
            wrong.append(label)
    return wrong
