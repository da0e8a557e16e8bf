"""Parallel transistors of an extracted netlist merged into one device each.

Magic extracts every drawn finger as a transistor of its own, so the drawn
core reaches the simulator with about three times the devices of its
schematic. A device at the summed width and finger count is the same
circuit: the kit's wrapper passes w, l and ng to the model, which works per
finger, junction areas and perimeters add, and the kit's mismatch scales
as 1/sqrt(W L) of the instance. Every other line, the wiring capacitance
included, is kept as it is.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
# a unit drawn the other way round brings its drain area to the group's source
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match[1]) * SCALE[match[2]]


def parse_mos(line):
    """(name, nodes, model, params) of a transistor line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    if not positional or positional[-1] not in MOS_MODELS:
        return None
    if len(positional) != 5:
        raise MergeError(f"transistor with {len(positional) - 1} nodes: {line.strip()}")
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise MergeError(f"transistor without w or l: {line.strip()}")
    return words[0], positional[:4], positional[4], params


def merge_lines(lines):
    """The lines with every group of parallel transistors replaced by its first member, summed."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_mos(line)
        if device is None:
            order.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, params = device
        rest = tuple(sorted((key, value) for key, value in params.items() if key not in SUMMED + ("ng", "m")))
        key = (model, gate, bulk, tuple(sorted((drain, source))), number(params["l"]), rest)
        if int(number(params.get("m", "1"))) != 1:
            raise MergeError(f"{name}: m is not merged")
        if key not in groups:
            groups[key] = {"name": name, "nodes": (drain, gate, source, bulk), "model": model,
                           "params": dict(params), "sums": {k: 0.0 for k in SUMMED}, "ng": 0}
            order.append(("device", key))
        group = groups[key]
        if (drain, source) != (group["nodes"][0], group["nodes"][2]):
            params = {SWAPPED.get(field, field): value for field, value in params.items()}
        for field in SUMMED:
            if field in params:
                group["sums"][field] += number(params[field])
        group["ng"] += int(round(number(params.get("ng", "1"))))
    out = []
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        for field in SUMMED:
            if field in params:
                params[field] = f"{group['sums'][field]:.6g}"
        params["ng"] = str(group["ng"])
        words = [group["name"], *group["nodes"], group["model"], *(f"{k}={v}" for k, v in params.items())]
        out.append(" ".join(words))
    return out


def count_mos(lines):
    return sum(1 for line in lines if parse_mos(line) is not None)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kawmod.merge EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            text = handle.read()
        lines = re.sub(r"\n\+", " ", text).split("\n")
        if not any(re.match(r"\.subckt\s", line, re.I) for line in lines):
            raise MergeError(f"{argv[0]}: no subcircuit")
        merged = merge_lines(lines)
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write(f"* {argv[1]}: written by kawmod.merge from {argv[0]}, parallel transistors merged\n")
        handle.write("\n".join(merged))
    print(f"merge: {count_mos(lines)} transistors in, {count_mos(merged)} out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
