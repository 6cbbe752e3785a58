"""Merges the MOS fingers of an extracted netlist into one device each:
python3 -m aegsampler.fingers EXTRACTED.spice OUT.spice

Magic extracts every finger of a multi-finger MOS as a device of its own, and each is one PSP
instance in ngspice: the mirror bank's 286 fingers took a short transient of the whole circuit from
13 s to 31 s of CPU. Fingers that share model, length, gate, bulk and the pair of source and
drain nets become one device with their widths, junction areas and perimeters summed and ng set to
their count, as the schematic writes them. Every other line, the parasitic capacitors included, is
kept as it is."""

import re
import sys
from pathlib import Path


class NetlistError(Exception):
    """An extracted netlist that cannot be read."""


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def parse_mos(line):
    """(name, nets d g s b, model, parameters) of a MOS instance line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].lower().startswith("x") or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, separator, value = field.partition("=")
        if not separator:
            raise NetlistError(f"unparsed field {field!r} in: {line.strip()}")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """The netlist's lines with the fingers of each MOS merged."""
    groups = {}
    out = []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        mos = parse_mos(line)
        if mos is None:
            out.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, bulk), model, parameters = mos
        key = (model, parameters["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "parameters": parameters, "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            out.append(key)
        group = groups[key]
        flipped = drain != group["nets"][0]
        for field in SUMMED:
            taken = SWAPPED.get(field, field) if flipped else field
            group["sums"][field] += number(parameters.get(taken, "0"))
        group["count"] += int(number(parameters.get("ng", "1")))
    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        kept = {key: value for key, value in group["parameters"].items() if key not in SUMMED + ("ng",)}
        fields = [group["name"], *group["nets"], group["model"],
                  *(f"{field}={group['sums'][field]:.6g}" for field in SUMMED),
                  f"ng={group['count']}", *(f"{key}={value}" for key, value in kept.items())]
        merged.append(" ".join(fields))
    return merged


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m aegsampler.fingers EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{source}: no subcircuit")
        merged = merge(lines)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    target.write_text("\n".join(merged) + "\n")
    before = sum(parse_mos(line) is not None for line in lines)
    after = sum(parse_mos(line) is not None for line in merged)
    print(f"{target}: {before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
