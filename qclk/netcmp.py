"""Netlist comparison of one subcircuit"""

import argparse
import re
import sys
from pathlib import Path

# terminals of each primitive: SPICE letter -> count of nodes
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "n": 4}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _tokens(line):
    # keep {expressions} whole
    return re.findall(r"\{[^}]*\}|'[^']*'|\S+", line)


def parse(text, name=None):
    """Return (subckt name, ports, {device: (kind, nodes, model, params)})."""
    inside, ports, devices, subckt = False, None, {}, None
    for line in _logical_lines(text):
        tokens = _tokens(line)
        head = tokens[0].lower()
        if head == ".subckt":
            if name is None or tokens[1] == name:
                inside, subckt, ports = True, tokens[1], [t for t in tokens[2:] if "=" not in t]
            continue
        if head == ".ends":
            if inside:
                break
            continue
        if not inside or head.startswith("."):
            continue
        device = tokens[0].lower()
        params = {}
        rest = []
        for token in tokens[1:]:
            if "=" in token and not token.startswith("{"):
                key, value = token.split("=", 1)
                params[key.lower()] = value.replace(" ", "")
            else:
                rest.append(token)
        kind = device[0]
        if kind == "x":
            nodes, model = rest[:-1], rest[-1]
        elif kind in TERMINALS:
            count = TERMINALS[kind]
            nodes, tail = rest[:count], rest[count:]
            model = " ".join(tail).replace(" ", "")
        else:
            raise ValueError(f"unknown device {tokens[0]}")
        devices[device] = (kind, nodes, model, params)
    if ports is None:
        raise ValueError(f"no .subckt {name or ''} in the netlist")
    return subckt, ports, devices


def _device_problems(device, one, other):
    """Differences of kind, model, parameters and terminal count between two entries of parse()."""
    (kind, nodes, model, params), (kind2, nodes2, model2, params2) = one, other
    problems = []
    if (kind, model.lower()) != (kind2, model2.lower()):
        problems.append(f"{device}: {kind} {model} against {kind2} {model2}")
    if params != params2:
        problems.append(f"{device}: parameters {params} against {params2}")
    if len(nodes) != len(nodes2):
        problems.append(f"{device}: {len(nodes)} terminals against {len(nodes2)}")
    return problems


def compare(old_text, new_text, renames=()):
    """List the differences between two netlists of one subcircuit."""
    name_old, ports_old, old = parse(old_text)
    name_new, ports_new, new = parse(new_text, name_old)
    rename = {a.lower(): b.lower() for a, b in renames}
    problems = []
    if ports_old != ports_new:
        problems.append(f"ports differ: {' '.join(ports_old)} against {' '.join(ports_new)}")
    forward = {port: port for port in ports_old}
    backward = {port: port for port in ports_new}
    matched = set()
    for device, (kind, nodes, model, params) in sorted(old.items()):
        other = rename.get(device, device)
        if other not in new:
            problems.append(f"{device}: missing from the new netlist")
            continue
        matched.add(other)
        nodes2 = new[other][1]
        problems += _device_problems(device, old[device], new[other])
        if len(nodes) != len(nodes2):
            continue
        for a, b in zip(nodes, nodes2):
            # set both maps before judging, so that a clash on either side can be reported
            mapped_to, mapped_from = forward.setdefault(a, b), backward.setdefault(b, a)
            if mapped_to != b or mapped_from != a:
                problems.append(f"{device}: net {a} maps to {mapped_to} and {b} maps to {mapped_from}")
    for device in sorted(set(new) - matched):
        problems.append(f"{device}: only in the new netlist")
    renamed = {a: b for a, b in forward.items() if a != b}
    return problems, len(old), len(forward), renamed


def inline(devices, instance, text):
    """devices with the x instance replaced by its subcircuit's devices (from text), each
    named instance.device, its ports on the instance's nets and its inner nets named instance.net."""
    kind, nodes, model, _ = devices[instance]
    if kind != "x":
        raise ValueError(f"{instance} is not a subcircuit instance")
    _, ports, inner = parse(text, model)
    if len(ports) != len(nodes):
        raise ValueError(f"{instance}: {len(nodes)} nets against {model}'s {len(ports)} ports")
    outer = dict(zip(ports, nodes))
    found = {name: value for name, value in devices.items() if name != instance}
    for name, (kind2, nodes2, model2, params2) in inner.items():
        found[f"{instance}.{name}"] = (kind2, [outer.get(net, f"{instance}.{net}") for net in nodes2], model2, params2)
    return found


def compare_parts(whole, part, renames=(), left_out=(), stand_ins=(), merged=()):
    """Differences between the devices of a whole netlist and of a part built from it.

    Every device of whole that is not in left_out must be in part (after renames) with its
    kind, model and parameters, and its nets must map to part's nets one for one, except
    that each net of merged in part may stand for several nets of whole. Every device of
    part must be matched or be in stand_ins, and every device of left_out must be absent
    from part.
    """
    rename = {a.lower(): b.lower() for a, b in renames}
    left_out, stand_ins, merged = set(left_out), set(stand_ins), set(merged)
    problems = []
    forward, backward, matched = {}, {}, set()
    for device, (kind, nodes, model, params) in sorted(whole.items()):
        other = rename.get(device, device)
        if device in left_out:
            if other in part:
                problems.append(f"{device}: left out of the part by the list, but the part holds it")
            continue
        if other not in part:
            problems.append(f"{device}: missing from the part")
            continue
        matched.add(other)
        nodes2 = part[other][1]
        problems += _device_problems(device, whole[device], part[other])
        if len(nodes) != len(nodes2):
            continue
        for a, b in zip(nodes, nodes2):
            mapped_to = forward.setdefault(a, b)
            sources = backward.setdefault(b, set())
            sources.add(a)
            if mapped_to != b:
                problems.append(f"{device}: net {a} maps to {mapped_to} and to {b}")
            elif len(sources) > 1 and b not in merged:
                problems.append(f"{device}: net {b} of the part stands for {', '.join(sorted(sources))}")
    for device in sorted(set(part) - matched):
        if device not in stand_ins:
            problems.append(f"{device}: only in the part")
    for device in sorted(stand_ins - set(part)):
        problems.append(f"{device}: listed as a stand-in, but the part has no such device")
    return problems, forward


def main(argv=None):
    parser = argparse.ArgumentParser(description=(
        "Compare two netlists of one subcircuit, device for device and net for net. Devices are matched by "
        "name (case-insensitive, after any --rename) and must have the same kind, model or subcircuit, and "
        "parameters. Nets are matched through the devices' terminals: ports keep their names and order, and "
        "every internal net of the old netlist maps to exactly one net of the new one and back. The exit "
        "code is 0 only when there is no difference."))
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--rename", action="append", default=[], metavar="OLD=NEW",
                        help="a device renamed on purpose")
    args = parser.parse_args(argv)
    renames = [pair.split("=", 1) for pair in args.rename]
    problems, devices, nets, renamed = compare(Path(args.old).read_text(), Path(args.new).read_text(), renames)
    for line in problems:
        print(line)
    names = ", ".join(f"{a}->{b}" for a, b in sorted(renamed.items())) or "none"
    verdict = "match" if not problems else f"{len(problems)} differences"
    print(f"netcmp: {devices} devices, {nets} nets, internal nets renamed: {names}; {verdict}")
    return 0 if not problems else 1


if __name__ == "__main__":
    sys.exit(main())
