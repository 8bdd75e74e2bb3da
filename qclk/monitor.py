"""Monitor bench measurements"""

import re
from pathlib import Path

import numpy as np

from qclk import measure

# qerr register: rising-edge error from 90 deg, signed, 0.5 deg a step
QERR_DEG = 0.5
# duty register: duty - 50%, signed, 1/360 a step
DUTY_STEP = 1 / 360
# a logic level read from a bridge must lie outside this share of vdd
UNDEFINED = (0.2, 0.8)


class MonitorError(RuntimeError):
    pass


def read_raw(path):
    """Vectors of a binary ngspice raw file of one real analysis, by name."""
    path = Path(path)
    if not path.exists():
        raise MonitorError(f"{path} was not written")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MonitorError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", "replace")
    if re.search(r"^Flags:.*complex", header, re.M | re.I):
        raise MonitorError(f"{path} holds complex data")
    try:
        count = int(re.search(r"^No\. Variables:\s*(\d+)", header, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", header, re.M).group(1))
    except AttributeError:
        raise MonitorError(f"{path} has no variable or point count") from None
    names, short = [], set()
    for line in header.split("\nVariables:", 1)[-1].splitlines():
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            continue
        names.append(fields[1])
        # a vector of another length (dims=) keeps a column of no meaning
        if any(field.startswith("dims=") for field in fields[3:]):
            short.add(fields[1])
    if len(names) != count:
        raise MonitorError(f"{path} lists {len(names)} variables, its header says {count}")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise MonitorError(f"{path} holds {data.size} values, expected {count} x {points}")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MonitorError(f"{path} holds values that are not finite")
    return {name.lower(): data[:, k].copy() for k, name in enumerate(names) if name not in short}


def bus_events(text):
    """Rows of a d_source file of the register bus: time, wdata, addr, we, rst_n."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 15:
            raise MonitorError(f"bus line {number} has {len(fields)} fields, expected 15")
        try:
            time = float(fields[0])
            bits = [{"0s": 0, "1s": 1}[field] for field in fields[1:]]
        except (ValueError, KeyError):
            raise MonitorError(f"bus line {number} is not a time and 14 strong levels: {line}") from None
        wdata = int("".join(map(str, bits[0:8])), 2)
        addr = int("".join(map(str, bits[8:12])), 2)
        rows.append((time, wdata, addr, bits[12], bits[13]))
    if not rows:
        raise MonitorError("the bus file holds no event")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise MonitorError("the bus file's times do not increase")
    return rows


def reads(rows, stop):
    """Register reads of the bus: (start, end, name), named from the window register's last write.

    A read is a stretch with reg_we low; qerr (0x9) reads pair I/Q or Ib/Qb by
    bit 6 of window (0x7), duty (0x8) reads the output that bits 5:4 select.
    """
    names = {0x2: "status", 0x5: "freq_lo"}
    window = None
    found = []
    for (time, wdata, addr, we, rst), (end, *_) in zip(rows, rows[1:] + [(stop,)]):
        if not rst:
            window = None
            continue
        if we:
            if addr == 0x7:
                window = wdata
            continue
        if addr in names:
            found.append((time, end, names[addr]))
        elif addr in (0x8, 0x9):
            if window is None:
                raise MonitorError(f"read of 0x{addr:x} at {time:.4g} s before any write of window")
            if addr == 0x9:
                found.append((time, end, "qerr_ibqb" if window >> 6 & 1 else "qerr_iq"))
            else:
                found.append((time, end, "duty_" + ("i", "q", "ib", "qb")[window >> 4 & 3]))
    return found


def level(time, volts, at, vdd):
    """Logic level of a bridge output at a time; fails when it is undefined."""
    value = float(np.interp(at, time, volts))
    if UNDEFINED[0] * vdd < value < UNDEFINED[1] * vdd:
        raise MonitorError(f"a bit reads {value:.3f} V at {at:.6g} s, neither low nor high")
    return int(value >= vdd / 2)


def byte(time, bits, at, vdd):
    """The value of eight bits (least significant first) at a time."""
    if len(bits) != 8:
        raise MonitorError(f"a byte needs 8 bits, got {len(bits)}")
    return sum(level(time, bit, at, vdd) << k for k, bit in enumerate(bits))


def signed(value):
    if not 0 <= value <= 255 or int(value) != value:
        raise MonitorError(f"{value!r} is not a byte")
    return int(value) - 256 if value >= 128 else int(value)


def register_list(time, bits, found, vdd, margin=0.8e-9):
    """(name, byte) of each read in its order, sampled margin before the read ends."""
    values = []
    for start, end, name in found:
        if end - margin <= start or end > time[-1] + 1e-15:
            raise MonitorError(f"the read of {name} from {start:.6g} to {end:.6g} s lies outside the run")
        values.append((name, byte(time, bits, end - margin, vdd)))
    return values


def registers(time, bits, found, vdd, margin=0.8e-9):
    """The byte of each read by name, the last read of a name winning."""
    return dict(register_list(time, bits, found, vdd, margin))


def rising_error_deg(time, a, b, vdd, start, stop):
    """Mean rising-edge spacing of b after a between start and stop, in degrees, less 90.

    Each rising edge of a inside the span is paired with the next rising edge
    of b; the period is the mean spacing of a's rising edges there.
    """
    ta = measure.edges(time, a, vdd / 2)
    tb = measure.edges(time, b, vdd / 2)
    ta = ta[(ta >= start) & (ta <= stop)]
    if ta.size < 3:
        raise MonitorError(f"{ta.size} rising edges of the first output in the span, at least 3 are needed")
    period = float(np.mean(np.diff(ta)))
    if np.any(np.abs(np.diff(ta) - period) > 0.1 * period):
        raise MonitorError("the first output's rising edges are not periodic in the span")
    later = np.searchsorted(tb, ta, side="right")
    if later[-1] >= tb.size:
        raise MonitorError("the second output has no rising edge after the last one of the first")
    spacing = tb[later] - ta
    return float(np.mean(spacing) / period * 360 - 90)


def mean_period(time, wave, level, start, stop):
    """Mean spacing of a wave's rising crossings of level between start and stop."""
    found = measure.edges(time, wave, level)
    found = found[(found >= start) & (found <= stop)]
    if found.size < 3:
        raise MonitorError(f"{found.size} rising edges from {start:.4g} to {stop:.4g} s, at least 3 are needed")
    spacing = np.diff(found)
    period = float(np.mean(spacing))
    if np.any(np.abs(spacing - period) > 0.1 * period):
        raise MonitorError("the rising edges are not periodic in the span")
    return period


def worst(errors):
    """Key and value of the largest magnitude in a dict of errors; the first one found wins a tie."""
    if not errors:
        raise MonitorError("no error to judge")
    key = None
    for candidate, value in errors.items():
        value = float(value)
        if not np.isfinite(value):
            raise MonitorError(f"the error of {candidate} is not finite")
        if key is None or abs(value) > abs(errors[key]):
            key = candidate
    return key, float(errors[key])


def period_means(time, wave, start, stop, period):
    """Means of a wave over each whole period from start to stop."""
    time = measure._increasing("time", time, 2)
    wave = measure._samples("wave", wave, 2)
    if wave.size != time.size:
        raise MonitorError(f"time holds {time.size} samples but the wave {wave.size}")
    if start < time[0] or stop > time[-1] + 1e-15:
        raise MonitorError(f"the span {start:.4g} to {stop:.4g} s lies outside the run")
    means = []
    begin = start
    while begin + period <= stop * (1 + 1e-12):
        grid = np.linspace(begin, begin + period, 201)
        means.append(float(np.trapezoid(np.interp(grid, time, wave), grid) / period))
        begin += period
    if len(means) < 2:
        raise MonitorError(f"fewer than two whole periods from {start:.4g} to {stop:.4g} s")
    return np.array(means)


def held_levels(time, x, f1, windows, period):
    """Settled filter level of each window, from one run through all of them.

    The mean of the detector's XOR output over a period falls linearly with the
    filter's level (its driver droops into R1): mean(x) = a_k + b f1, with one
    slope b for the run and one offset a_k a window. The level settles where
    mean(x) = f1, at a_k / (1 - b). windows is {key: (start, stop)}; returns
    ({key: level}, b).
    """
    if len(windows) < 2:
        raise MonitorError("the fit needs at least two windows")
    keys = list(windows)
    rows, values = [], []
    for k, key in enumerate(keys):
        start, stop = windows[key]
        xs = period_means(time, x, start, stop, period)
        fs = period_means(time, f1, start, stop, period)
        for x_mean, f_mean in zip(xs, fs):
            row = np.zeros(len(keys) + 1)
            row[k] = 1
            row[-1] = f_mean
            rows.append(row)
            values.append(x_mean)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)
    slope = float(solution[-1])
    if not 0 <= slope < 0.9:
        raise MonitorError(f"the XOR output's droop slope {slope:.3f} is outside 0 to 0.9")
    return {key: float(solution[k] / (1 - slope)) for k, key in enumerate(keys)}, slope


def skew_codes(measured, targets, top=31):
    """Trim codes nearest each target error, from a line through {code: measured error}.

    Fails when the line does not rise with the code (a larger code delays Q).
    """
    if len(measured) < 2:
        raise MonitorError("the skew line needs at least two codes")
    codes = np.array(sorted(measured), dtype=float)
    errors = np.array([measured[int(c)] for c in codes], dtype=float)
    slope, offset = np.polyfit(codes, errors, 1)
    if not slope > 0:
        raise MonitorError(f"the measured error falls with the trim code ({slope:.3f} deg a code)")
    return {target: int(np.clip(round((target - offset) / slope), 0, top)) for target in targets}


def skew_bus(start_time, tref, quick_cycles, keep_cycles, count):
    """Register bus of I/Q readings at count skews, one after another.

    The first is a qerr-alone reading (the duties of I and Q and the XOR),
    after which the bus reads qerr, both duties and status; each further one
    keeps those duties (window bit 7) and reads the XOR alone, then qerr and
    status. Each change lands half a reference period ahead of the edge that
    takes it (edges at 1 ns + k tref). Returns the d_source text, the run's end
    and the times at which the skews after the first are set, each two cycles
    before its reading starts.
    """
    if count < 1:
        raise MonitorError("the bus needs at least one skew")

    def at(k):
        return 1e-9 + k * tref - tref / 2

    def row(time, wdata, addr, we, rst=1):
        bits = [wdata >> n & 1 for n in range(7, -1, -1)] + [addr >> n & 1 for n in range(3, -1, -1)]
        return f"{time:.6e} " + " ".join(f"{b}s" for b in bits + [we, rst])

    lines = ["* monitor bench: register bus of qclk_ctrl, I/Q readings at several skews",
             row(0, 0, 0, 0, 0), row(at(2), 0, 0, 0)]
    k = int(round((start_time - 1e-9) / tref))
    lines += [row(at(k), 0x00, 0x7, 1), row(at(k + 1), 0x40, 0x0, 1), row(at(k + 2), 0, 0x2, 0)]
    k += 2 + quick_cycles
    lines += [row(at(k), 0, 0x9, 0), row(at(k + 1), 0x00, 0x7, 1), row(at(k + 2), 0, 0x8, 0),
              row(at(k + 3), 0x10, 0x7, 1), row(at(k + 4), 0, 0x8, 0), row(at(k + 5), 0, 0x2, 0)]
    k += 5
    switches = []
    for _ in range(count - 1):
        switches.append(at(k + 1))
        k += 3
        lines += [row(at(k), 0x80, 0x7, 1), row(at(k + 1), 0x40, 0x0, 1), row(at(k + 2), 0, 0x2, 0)]
        k += 2 + keep_cycles
        lines += [row(at(k), 0, 0x9, 0), row(at(k + 1), 0, 0x2, 0)]
        k += 1
    return "\n".join(lines) + "\n", 1e-9 + (k + 2) * tref, switches


def judge_skews(wave, bus_text, stop, vdd, measured_deg):
    """qerr of I/Q at each skew of a skew_bus run, against the measured errors in the same order.

    Returns a list of dicts (status, qerr in degrees and as its register code,
    measured, error) and the duties of I and Q that the first reading took and
    the others kept, as fractions and as register codes.
    """
    time = measure._increasing("time", wave["time"], 2)
    bits = [wave[f"v(r{k})"] for k in range(8)]
    values = register_list(time, bits, reads(bus_events(bus_text), stop), vdd)
    qerrs = [value for name, value in values if name == "qerr_iq"]
    duties = dict((name, value) for name, value in values if name.startswith("duty_"))
    if len(qerrs) != len(measured_deg):
        raise MonitorError(f"the bus reads qerr {len(qerrs)} times for {len(measured_deg)} skews")
    if "duty_i" not in duties or "duty_q" not in duties:
        raise MonitorError("the bus reads no duty of I or Q")
    # each reading's status is the first one read after its qerr
    done = []
    for k, (name, _) in enumerate(values):
        if name == "qerr_iq":
            after = [value for later, value in values[k + 1:] if later == "status"]
            if not after:
                raise MonitorError("the bus reads no status after a qerr")
            done.append(after[0])
    results = []
    for value, status, measured in zip(qerrs, done, measured_deg):
        if not status >> 4 & 1:
            raise MonitorError(f"status reads 0x{status:02x}: the monitor has not finished")
        read = signed(value) * QERR_DEG
        results.append({"status": status, "qerr_iq_deg": read, "qerr_iq_code": signed(value),
                        "measured_iq_deg": measured, "error_iq_deg": read - measured})
    return results, {"duty_i": 0.5 + signed(duties["duty_i"]) * DUTY_STEP,
                     "duty_q": 0.5 + signed(duties["duty_q"]) * DUTY_STEP,
                     "duty_i_code": signed(duties["duty_i"]), "duty_q_code": signed(duties["duty_q"])}


# the monitor bits that a controller run saves, and chop_search's settling
# wait: a search's first comparator clock comes SEL_SETTLE edges after its start
SCHEDULE_BITS = ["v(cmp_clk)", "v(sel0)", "v(sel1)", "v(sel2)", "v(pol)", "v(mon_swap)",
                 "v(ladder0)", "v(ladder1)", "v(ladder2)", "v(ladder3)", "v(ladder4)", "v(ladder5)"]
SEL_SETTLE = 4


def bit_edges(time, wave, vdd, first, tref):
    """(k, rising) of each vdd/2 crossing of a bit, k the nearest reference
    edge at first + k tref before it."""
    time = measure._increasing("time", time, 2)
    wave = measure._samples("wave", wave, 2)
    if wave.size != time.size:
        raise MonitorError(f"time holds {time.size} samples but the wave {wave.size}")
    high = wave > vdd / 2
    found = []
    for j in np.nonzero(high[1:] != high[:-1])[0]:
        found.append((int(round((time[j] - first) / tref)), bool(high[j + 1])))
    return found


def schedule(wave, vdd, first, tref):
    """Reference edges at which a controller run moves the monitor's bits:
    (grid, sample), sorted edge indices. grid: every edge at which a bit of
    SCHEDULE_BITS moves, and the start of each search (SEL_SETTLE edges before
    a comparator clock that follows a quiet edge), where the ladder is reset;
    sample: the edges at which the comparator clock falls, where chop_search
    reads cmp_out. chop_search's timing does not depend on its decisions, so a
    die's edges are those of any other die run on the same bus."""
    missing = [name for name in SCHEDULE_BITS if name not in wave]
    if missing:
        raise MonitorError(f"the run saved no {', '.join(missing)}")
    grid, clock = set(), []
    for name in SCHEDULE_BITS:
        found = bit_edges(wave["time"], wave[name], vdd, first, tref)
        grid.update(k for k, _ in found)
        if name == "v(cmp_clk)":
            clock = found
    if not clock:
        raise MonitorError("the comparator clock never moved")
    moved = {k for k, _ in clock}
    grid.update(k - SEL_SETTLE for k, rising in clock if rising and k - 1 not in moved)
    return sorted(k for k in grid if k >= 0), sorted(k for k, rising in clock if not rising)


def outside_schedule(wave, vdd, first, tref, given):
    """The edges of a run's own schedule that given (grid, sample) leaves out:
    (grid edges, sample edges); both empty where the run kept to it."""
    grid, sample = schedule(wave, vdd, first, tref)
    return sorted(set(grid) - set(given[0])), sorted(set(sample) - set(given[1]))
