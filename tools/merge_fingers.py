#!/usr/bin/env python3
"""Merge the parallel MOS fingers of an extracted netlist for simulation.

Usage: merge_fingers.py IN.spice OUT.spice [--names SCHEMATIC.spice]

With --names, each merged device takes the name of the schematic instance that it matches
(model, nets and size), so that benches can probe it as they probe the schematic.
"""

import re
import sys

MOS_MODEL = re.compile(r"sg13_\w*[np]mos$", re.IGNORECASE)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
JUNCTION = ("ad", "pd", "as", "ps")


class NetlistError(Exception):
    pass


def parse_value(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def format_value(value, unit):
    text = f"{value / SCALE[unit]:.9g}"
    if "e" in text:
        text = f"{value / SCALE[unit]:.9f}".rstrip("0").rstrip(".")
    return text + unit


def logical_lines(lines):
    """Group each line with the '+' lines that continue it."""
    groups = []
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("+") and groups:
            groups[-1][1].append(line)
        else:
            groups.append((number, [line]))
    return groups


def parse_mos(number, physical):
    """Return a finger as a dict, or None when the line is no sg13 MOS instance."""
    text = " ".join(line.strip().lstrip("+") if index else line.strip()
                    for index, line in enumerate(physical))
    tokens = [token for token in text.split() if token.lower() != "params:"]
    if not tokens or tokens[0][0] not in "xX":
        return None
    where = f"line {number}"
    if len(tokens) < 2:
        raise NetlistError(f"{where}: instance without nodes or subcircuit: {text!r}")

    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if any("=" not in token for token in tokens[first_parameter:]):
        raise NetlistError(f"{where}: positional token among the parameters: {text!r}")
    if first_parameter < 2:
        raise NetlistError(f"{where}: instance without a subcircuit name: {text!r}")
    model = tokens[first_parameter - 1]
    if not MOS_MODEL.match(model):
        return None

    nodes = tokens[1:first_parameter - 1]
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {model} needs four nodes (d g s b), found {len(nodes)}: {text!r}")
    parameters = {}
    for token in tokens[first_parameter:]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: malformed parameter {token!r}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: {model} without {key}: {text!r}")

    values = {key: parse_value(parameters[key], where)
              for key in ("w", "l", "ng") + JUNCTION if key in parameters}
    drain, gate, source, bulk = nodes
    return {
        "number": number, "name": tokens[0], "model": model, "nodes": nodes,
        "parameters": parameters, "values": values,
        # Lengths are keyed to the picometre so that 0.13u and 130n group together.
        "key": (model.lower(), gate.lower(), bulk.lower(),
                tuple(sorted((drain.lower(), source.lower()))), round(values["l"] * 1e12)),
    }


def merge(fingers):
    first = fingers[0]
    drain_net = first["nodes"][0].lower()
    where = f"{first['name']} (line {first['number']})"

    for key in JUNCTION:
        present = [key in finger["parameters"] for finger in fingers]
        if any(present) and not all(present):
            raise NetlistError(f"{where}: {key} is given on some parallel fingers only")
    others = set().union(*(finger["parameters"] for finger in fingers)) - {"w", "l", "ng"} - set(JUNCTION)
    for key in sorted(others):
        seen = {finger["parameters"].get(key) for finger in fingers}
        if len(seen) > 1:
            raise NetlistError(f"{where}: parallel fingers differ in {key}: {sorted(map(str, seen))}")

    # Each finger's as/ps sit on its source pin's net and ad/pd on its drain pin's,
    # so a finger drawn the other way round adds to the opposite sums.
    totals = {key: 0.0 for key in ("w", "ng") + JUNCTION}
    for finger in fingers:
        values = finger["values"]
        totals["w"] += values["w"]
        totals["ng"] += values.get("ng", 1)
        flipped = finger["nodes"][0].lower() != drain_net
        for key in JUNCTION:
            if key in values:
                target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if flipped else key
                totals[target] += values[key]

    units = {"w": "u", "pd": "u", "ps": "u", "ad": "p", "as": "p"}
    parameters = dict(first["parameters"])
    for key, unit in units.items():
        if key in parameters:
            parameters[key] = format_value(totals[key], unit)
    ng = str(round(totals["ng"]))
    if "ng" in parameters:
        parameters["ng"] = ng
    else:
        ordered = {}
        for key, value in parameters.items():
            ordered[key] = value
            if key == "l":
                ordered["ng"] = ng
        parameters = ordered

    fields = [first["name"], *first["nodes"], first["model"]]
    fields += [f"{key}={value}" for key, value in parameters.items()]
    return " ".join(fields) + "\n"


def merge_netlist(text):
    """Return the merged netlist and the instance counts before and after."""
    lines = text.splitlines(keepends=True)
    if not any(line.lstrip().lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")

    # Group fingers per subcircuit so that equal net names in two cells stay apart.
    groups = logical_lines(lines)
    parsed = []
    scope = 0
    merged_groups = {}
    for number, physical in groups:
        head = physical[0].lstrip().lower()
        if head.startswith(".subckt") or head.startswith(".ends"):
            scope += 1
        finger = parse_mos(number, physical)
        if finger is not None:
            merged_groups.setdefault((scope, finger["key"]), []).append(finger)
        parsed.append((physical, finger))

    leaders = {fingers[0]["number"]: fingers for fingers in merged_groups.values()}
    output = []
    before = after = 0
    for physical, finger in parsed:
        head = physical[0].lstrip()
        is_instance = bool(head) and head[0].isalpha()
        before += is_instance
        if finger is None:
            output.extend(physical)
            after += is_instance
        elif finger["number"] in leaders:
            output.append(merge(leaders[finger["number"]]))
            after += 1
    mos_before = sum(len(fingers) for fingers in merged_groups.values())
    return "".join(output), (before, after, mos_before, len(merged_groups))


def device_key(tokens, where):
    """Model, nets and size of a kit device instance, or None for anything else."""
    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_parameter < 3:
        return None
    model = tokens[first_parameter - 1].lower()
    nodes = [node.lower() for node in tokens[1:first_parameter - 1]]
    parameters = dict(token.lower().partition("=")[::2] for token in tokens[first_parameter:])
    if MOS_MODEL.match(model):
        if len(nodes) != 4:
            return None
        drain, gate, source, bulk = nodes
        nets = (gate, bulk, tuple(sorted((drain, source))))
    elif model in ("cap_cmim",):
        nets = tuple(nodes[:2])
    elif model in ("rhigh", "rppd", "rsil"):
        nets = (tuple(sorted(nodes[:2])),) + tuple(nodes[2:])
    else:
        return None
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{where}: {model} without w or l")
    size = (parse_value(parameters["w"], where), parse_value(parameters["l"], where))
    return (model, nets), size


def schematic_names(text):
    """Instances of kit devices in a schematic netlist, by model and nets."""
    names = {}
    for number, physical in logical_lines(text.splitlines(keepends=True)):
        line = " ".join(part.strip().lstrip("+") for part in physical)
        tokens = line.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        found = device_key(tokens, f"schematic line {number}")
        if found:
            key, size = found
            names.setdefault(key, []).append([tokens[0], size, False, tokens[1].lower()])
    return names


def rename(text, names):
    """Give each extracted device the name of the one schematic instance it matches."""
    lines = text.splitlines(keepends=True)
    output = []
    renamed = 0
    for number, physical in logical_lines(lines):
        line = " ".join(part.strip().lstrip("+") for part in physical)
        tokens = line.split()
        found = device_key(tokens, f"line {number}") if tokens and tokens[0][0] in "xX" else None
        if found:
            key, (width, length) = found
            for candidate in names.get(key, []):
                name, (schematic_width, schematic_length), used, drain = candidate
                if used or abs(width - schematic_width) > 0.01 * schematic_width \
                        or abs(length - schematic_length) > 0.01 * schematic_length:
                    continue
                candidate[2] = True
                tokens[0] = name
                # a MOS drawn the other way round takes the schematic's drain and source
                if MOS_MODEL.match(key[0]) and tokens[1].lower() != drain:
                    tokens[1], tokens[3] = tokens[3], tokens[1]
                    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                    tokens = [f"{swap[t.partition('=')[0].lower()]}={t.partition('=')[2]}"
                              if t.partition("=")[0].lower() in swap and "=" in t else t for t in tokens]
                physical = [" ".join(tokens) + "\n"]
                renamed += 1
                break
        output.extend(physical)
    return "".join(output), renamed


def main(arguments):
    names_from = None
    if len(arguments) == 4 and arguments[2] == "--names":
        names_from = arguments[3]
        arguments = arguments[:2]
    if len(arguments) != 2:
        print("usage: merge_fingers.py IN.spice OUT.spice [--names SCHEMATIC.spice]", file=sys.stderr)
        return 2
    source, target = arguments
    try:
        with open(source) as file:
            text = file.read()
        merged, (before, after, mos_before, mos_after) = merge_netlist(text)
        if names_from:
            with open(names_from) as file:
                names = schematic_names(file.read())
            if not names:
                raise NetlistError(f"{names_from}: no kit device to take names from")
            merged, renamed = rename(merged, names)
            print(f"merge_fingers: {renamed} devices named after {names_from}")
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    with open(target, "w") as file:
        file.write(merged)
    print(f"merge_fingers: {source}: {before} instances before, {after} after "
          f"(MOS {mos_before} -> {mos_after})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
