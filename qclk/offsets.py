"""One device's threshold offset"""

import math
import re

from qclk import mismatch

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def _span(lines, name):
    """First and last line index of subcircuit name."""
    for start, line in enumerate(lines):
        found = SUBCKT.match(line)
        if found and found.group(1).lower() == name.lower():
            for end in range(start + 1, len(lines)):
                if ENDS.match(lines[end]):
                    return start, end
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"no subcircuit {name}")


def devices(netlist, subckt):
    """Transistor names of a subcircuit, in netlist order."""
    lines = netlist.splitlines()
    start, end = _span(lines, subckt)
    names = [line.split()[0] for line in lines[start + 1:end] if mismatch.DEVICE.match(line)]
    if not names:
        raise ValueError(f"subcircuit {subckt} holds no transistor")
    return names


def probe(netlist, subckt, device, offset, copy):
    """The netlist with a copy of subckt, named copy, whose device carries delvtrand=offset.

    The original subcircuit is left as it is, so one instance can be switched to the copy.
    """
    if not (isinstance(offset, (int, float)) and math.isfinite(offset)):
        raise ValueError(f"the offset must be a finite number, got {offset!r}")
    lines = netlist.splitlines()
    start, end = _span(lines, subckt)
    body = lines[start:end + 1]
    hits = [k for k, line in enumerate(body) if mismatch.DEVICE.match(line) and line.split()[0].lower() == device.lower()]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} transistors named {device} in {subckt}")
    line = body[hits[0]]
    if mismatch.DRAWN.search(line) or (hits[0] + 1 < len(body) and body[hits[0] + 1].startswith("+")):
        raise ValueError(f"{device} already draws an offset or continues on another line")
    body[hits[0]] = line.rstrip() + f" delvtrand={offset:.6g}"
    body[0] = re.sub(r"^(\.subckt\s+)\S+", lambda m: m.group(1) + copy, body[0], flags=re.I)
    return "\n".join(lines + body) + "\n"
