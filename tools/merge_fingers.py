#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist

Magic writes every gate finger as a device of its own. This joins the fingers
that share gate, bulk, model, width, length and the pair of diffusion nets
into one instance of a single finger with m = the finger count and the mean
junction areas, so each finger keeps its own model, and keeps every other
line, the parasitic capacitors among them, as it is.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = {"rppd": 3, "cap_cmim": 2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def passive_key(fields):
    """Return the model and nets of a kit resistor or capacitor line, or None."""
    for model, count in PASSIVE_MODELS.items():
        if len(fields) > count and fields[count + 1] == model:
            nets = fields[1:count + 1]
            return (model, tuple(sorted(nets[:2])), tuple(nets[2:]))
    return None


def schematic_names(path):
    """Map the nets of each device of the schematic to its name."""
    names = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            if len(fields) > 5 and fields[5] in MOS_MODELS:
                name, drain, gate, source, bulk, model = fields[:6]
                names.setdefault((model, gate, bulk, tuple(sorted((drain, source)))), []).append(name)
            elif passive_key(fields):
                names.setdefault(passive_key(fields), []).append(fields[0])
    return names


def merge(lines, names=None):
    """Return the lines with the fingers of each MOS device joined."""
    output = []
    used = {}
    groups = OrderedDict()
    for line in lines:
        fields = line.split()
        passive = passive_key(fields) if fields and fields[0].upper().startswith("X") else None
        if passive:
            # Take the schematic's name for a resistor or capacitor with the same nets
            # The further units of a drawn array take it with a count, XR1P_2 and on.
            matches = (names or {}).get(passive, [])
            if len(matches) == 1:
                used[matches[0]] = used.get(matches[0], 0) + 1
                count = used[matches[0]]
                output.append(" ".join([matches[0] + (f"_{count}" if count > 1 else "")] + fields[1:]))
            else:
                output.append(line)
            continue
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
            output.append(line)
            continue

        # Read one finger
        name, drain, gate, source, bulk, model = fields[:6]
        parameters = {}
        for field in fields[6:]:
            key, _, value = field.partition("=")
            if not value:
                raise ValueError(f"{name}: '{field}' is not key=value")
            parameters[key.lower()] = value
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                raise ValueError(f"{name}: {key} is missing")
        if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
            raise ValueError(f"{name}: already a multi-finger device")

        # Group it with the fingers of the same device
        key = (model, gate, bulk, parameters["l"], parameters["w"], tuple(sorted((drain, source))))
        if key not in groups:
            if drain == bulk and source != bulk:
                drain, source = source, drain
            groups[key] = {"name": name, "drain": drain, "source": source,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "count": 0}
            output.append(key)
        group = groups[key]
        flipped = fields[1] != group["drain"]
        group["ad"] += number(parameters["as" if flipped else "ad"])
        group["as"] += number(parameters["ad" if flipped else "as"])
        group["pd"] += number(parameters["ps" if flipped else "pd"])
        group["ps"] += number(parameters["pd" if flipped else "ps"])
        group["count"] += 1

    # Write each device where its first finger stood
    merged = []
    for item in output:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, length, width, pair = item
        group = groups[item]
        count = group["count"]

        # Take the schematic's name where exactly one device has these nets
        matches = (names or {}).get((model, gate, bulk, pair), [])
        name = matches[0] if len(matches) == 1 else group["name"]
        merged.append(
            f"{name} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"w={width} l={length} ng=1 m={count} "
            f"ad={group['ad'] / count * 1e12:.6g}p as={group['as'] / count * 1e12:.6g}p "
            f"pd={group['pd'] / count * 1e6:.6g}u ps={group['ps'] / count * 1e6:.6g}u pre_layout=0")
    return merged


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [SCHEMATIC.sp]")
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise ValueError("no .subckt in the netlist")
        names = schematic_names(sys.argv[3]) if len(sys.argv) == 4 else None
        merged = merge(lines, names)
    except (OSError, ValueError) as error:
        raise SystemExit(f"merge_fingers: {sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    after = sum(1 for line in merged if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    print(f"merge_fingers: {sys.argv[1]}: {before} fingers into {after} devices")


if __name__ == "__main__":
    main()
