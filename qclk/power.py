"""Power of the whole IP in lock: supply currents by block, the logic's power from OpenSTA,
the logic's levels in lock, and the merged liberty that synthesis maps onto"""

import re

import numpy as np

from .measure import _number

# The top level's supply pins, one a block of the power budget, in its port order.
BLOCKS = (
    ("ring", "vdd_ring", "ring and its tune source"),
    ("buf", "vdd_buf", "four phase buffers"),
    ("div", "vdd_div", "divider on I and the three dummy dividers on Q, Ib and Qb"),
    ("loop", "vdd_loop", "pfd, pump, filter and bias"),
    ("mon", "vdd_mon", "quadrature detector, ladder and comparator"),
    ("ctl", "vdd_ctl", "kit buffers and tie cells of the control bits"),
)

# A static supply (the control bits' buffers hold their levels in lock) draws only
# leakage, a few nW, and its mean current over a window then reads within the
# solver's current tolerance of zero, either side: a supply that takes in more
# than this is a sign or wiring fault.
FLOOR_MW = 1e-3

# the controller's outputs that the tb prints in lock, each with its width
LEVELS = {"bias_en": 1, "ring_en": 1, "preset": 1, "cp_en": 1, "band": 3, "icp": 2, "trim_q": 5,
          "trim_qb": 5, "sel": 3, "pol": 1, "swap": 1, "cmp_clk": 1, "ladder": 6, "lock": 1}


def mean_power_mw(time, current, vdd, start, stop):
    """Mean power in mW that a supply at vdd gives over [start, stop] (s).

    current is ngspice's current of the supply's source, from its plus node
    through the source, so negative while it delivers; the integral is the
    trapezoid rule on the samples, with the window's ends interpolated. A supply
    that takes in more than FLOOR_MW fails.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    vdd, start, stop = (_number(name, value) for name, value in (("vdd", vdd), ("start", start), ("stop", stop)))
    if time.ndim != 1 or time.size < 2 or time.shape != current.shape:
        raise ValueError("time and current must be equal arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if vdd <= 0:
        raise ValueError(f"the supply must be positive, not {vdd:g} V")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s lies outside the run, "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    charge = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    power = -charge / (stop - start) * vdd * 1e3
    if power < -FLOOR_MW:
        raise ValueError(f"the supply takes in {-power:.4g} mW: a block does not feed its supply, "
                         "so the current's sign or node order is wrong")
    return power


def block_powers(wave, vdd, start, stop):
    """{block: mW} of every supply pin, from a wave holding each pin's source current under
    the source's name (v + pin)."""
    found = {}
    for block, pin, _ in BLOCKS:
        name = f"v{pin}"
        if name not in wave:
            raise ValueError(f"the run holds no current of {name}")
        found[block] = mean_power_mw(wave["time"], wave[name], vdd, start, stop)
    return found


# OpenSTA's report_power: a group's internal, switching, leakage and total power in W
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
_VALUE = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
_ROW = re.compile(rf"^\s*({'|'.join(GROUPS)})\s+{_VALUE}\s+{_VALUE}\s+{_VALUE}\s+{_VALUE}(?:\s+\S+%)?\s*$")


def parse_report_power(text):
    """{group: {internal, switching, leakage, total}} in W from OpenSTA's report_power.

    Every group must be printed once, in watts, and each row's parts and the
    groups must add up to their totals within the report's rounding.
    """
    if not re.search(r"Power\s*\(Watts\)", text):
        raise ValueError("the report has no power table in watts")
    found = {}
    for line in text.splitlines():
        match = _ROW.match(line)
        if not match:
            continue
        group = match[1]
        if group in found:
            raise ValueError(f"the report prints the group {group} twice")
        internal, switching, leakage, total = (float(match[k]) for k in range(2, 6))
        found[group] = {"internal": internal, "switching": switching, "leakage": leakage, "total": total}
    missing = [group for group in GROUPS if group not in found]
    if missing:
        raise ValueError(f"the report has no row for {', '.join(missing)}")
    for group, row in found.items():
        if min(row.values()) < 0:
            raise ValueError(f"the report gives {group} a negative power")
        parts = row["internal"] + row["switching"] + row["leakage"]
        if abs(parts - row["total"]) > 0.01 * row["total"] + 1e-12:
            raise ValueError(f"{group}: internal, switching and leakage add up to {parts:.4g} W, "
                             f"not its total {row['total']:.4g} W")
    groups = sum(found[group]["total"] for group in GROUPS[:-1])
    if abs(groups - found["Total"]["total"]) > 0.01 * found["Total"]["total"] + 1e-12:
        raise ValueError(f"the groups add up to {groups:.4g} W, not the total {found['Total']['total']:.4g} W")
    return found


_ANNOTATED = re.compile(r"^\s*([a-z_]+)\s+(\d+)\s*$")


def parse_annotation(text):
    """(annotated, total) pins of OpenSTA's report_activity_annotation: after the line
    'Annotated N pin activities.' a row 'SOURCE COUNT' for each source of activity, and
    'unannotated COUNT' last. Every row must be there and add up."""
    lines = text.splitlines()
    heads = [k for k, line in enumerate(lines) if re.match(r"^Annotated \d+ pin activities\.\s*$", line)]
    if len(heads) != 1:
        raise ValueError(f"the report has {len(heads)} activity annotation summaries, not one")
    read = int(re.findall(r"\d+", lines[heads[0]])[0])
    sources = {}
    for line in lines[heads[0] + 1:]:
        match = _ANNOTATED.match(line)
        if not match:
            break
        sources[match[1]] = int(match[2])
        if match[1] == "unannotated":
            break
    if "unannotated" not in sources or len(sources) < 2:
        raise ValueError("the activity annotation summary lacks its sources or its unannotated row")
    annotated = sum(count for source, count in sources.items() if source != "unannotated")
    if sources.get("vcd", 0) != read:
        raise ValueError(f"the VCD annotated {read} pins, the summary gives it {sources.get('vcd', 0)}")
    return annotated, annotated + sources["unannotated"]


def parse_levels(text):
    """The controller's outputs in lock from the tb's 'power_activity: levels NAME=VALUE ...' line."""
    lines = [line for line in text.splitlines() if line.startswith("power_activity: levels ")]
    if len(lines) != 1:
        raise ValueError(f"the activity run printed {len(lines)} lines of levels, not one")
    levels = {}
    for field in lines[0].split()[2:]:
        name, _, value = field.partition("=")
        if name not in LEVELS or not re.fullmatch(r"\d+", value):
            raise ValueError(f"cannot read the level {field!r}")
        if name in levels:
            raise ValueError(f"the level {name} is printed twice")
        levels[name] = int(value)
        if levels[name] >= 1 << LEVELS[name]:
            raise ValueError(f"{name} = {value} does not fit its {LEVELS[name]} bits")
    missing = [name for name in LEVELS if name not in levels]
    if missing:
        raise ValueError(f"the levels lack {', '.join(missing)}")
    if not levels["lock"]:
        raise ValueError("the controller was not in lock when it printed its levels")
    return levels


def pin_levels(levels, band, vdd):
    """Volts on each control pin of the top level: the controller's levels in lock, with the
    band that the transistors' own band search chose."""
    band = int(band)
    if not 0 <= band < 8:
        raise ValueError(f"band {band} is not one of 0 to 7")
    vdd = _number("vdd", vdd)
    bits = {"en_bias": levels["bias_en"], "en_ring": levels["ring_en"], "en_cp": levels["cp_en"],
            "preset": levels["preset"], "cmp_clk": levels["cmp_clk"], "pol": levels["pol"], "swap": levels["swap"]}
    for name, value, width in (("b", band, 3), ("icp", levels["icp"], 2), ("tq", levels["trim_q"], 5),
                               ("tqb", levels["trim_qb"], 5), ("sel", levels["sel"], 3), ("c", levels["ladder"], 6)):
        for bit in range(width):
            bits[f"{name}{bit}"] = value >> bit & 1
    return {pin: vdd * value for pin, value in bits.items()}


def _groups(body):
    """Top-level groups of a liberty library's body: (kind, name, text) in order, with the
    simple attributes between them as (None, None, text)."""
    found, depth, begin, k = [], 0, 0, 0
    comment = re.compile(r"/\*.*?\*/", re.S)
    while k < len(body):
        if body.startswith("/*", k):
            end = comment.match(body, k)
            if not end:
                raise ValueError("a liberty comment is not closed")
            k = end.end()
            continue
        if body[k] == '"':
            end = body.find('"', k + 1)
            if end < 0:
                raise ValueError("a liberty string is not closed")
            k = end + 1
            continue
        if body[k] == "{":
            if depth == 0:
                head = body[begin:k]
                match = re.search(r"(\w+)\s*\(([^)]*)\)\s*$", head)
                if not match:
                    raise ValueError(f"cannot read the group head {head.strip()[-60:]!r}")
                start = begin + match.start()
                if body[begin:start].strip():
                    found.append((None, None, body[begin:start]))
                group_start = start
            depth += 1
        elif body[k] == "}":
            depth -= 1
            if depth < 0:
                raise ValueError("a liberty brace closes nothing")
            if depth == 0:
                head = re.search(r"(\w+)\s*\(([^)]*)\)", body[group_start:]).groups()
                found.append((head[0], head[1].strip().strip('"'), body[group_start:k + 1]))
                begin = k + 1
        k += 1
    if depth:
        raise ValueError("a liberty group is not closed")
    if body[begin:].strip():
        found.append((None, None, body[begin:]))
    return found


def merge_liberty(texts, name="merged"):
    """One liberty library holding every cell of texts: the first library's attributes, each
    template of any of them once, and each cell once (the first copy).

    Synthesis maps onto one library so that ABC sees the inverters and buffers
    with the logic gates; templates of the same name must be equal.
    """
    if not texts:
        raise ValueError("no liberty to merge")
    head_text, groups, templates, cells = None, [], {}, {}
    for number, text in enumerate(texts):
        match = re.search(r"library\s*\(([^)]*)\)\s*{", text)
        if not match:
            raise ValueError(f"liberty {number + 1} has no library group")
        last = text.rstrip().rfind("}")
        if last < match.end():
            raise ValueError(f"liberty {number + 1} does not close its library")
        body = text[match.end():last]
        for kind, label, part in _groups(body):
            if kind == "cell":
                cells.setdefault(label, part)
            elif kind is not None and kind.endswith("template"):
                key = (kind, label)
                if key in templates and _squash(templates[key]) != _squash(part):
                    raise ValueError(f"{kind} {label} differs between the libraries")
                if key not in templates:
                    templates[key] = part
                    groups.append(part)
            elif number == 0:
                groups.append(part)
        if number == 0:
            head_text = f"library ({name}) {{"
    if not cells:
        raise ValueError("the libraries hold no cell")
    return "\n".join([head_text] + [part.strip("\n") for part in groups] +
                     ["  " + part.strip() for part in cells.values()] + ["}", ""])


def _squash(text):
    return re.sub(r"\s+", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
