#!/usr/bin/env python3
"""Parallel devices of an extracted netlist as one instance with m, every capacitor kept.

Magic lists each finger of a drawn device as a device of its own, so the drawn ring has about four
times the MOSFET instances of its schematic and the lane pays for every one of them at every time
point. Fingers with the same model, nets and sizes are one device: the merged instance carries their
summed multiplicity and, per unit, the mean of their junction areas and perimeters, so the total
junction of every net is unchanged.
"""

import argparse
import sys
from pathlib import Path

# per-unit junction figures that are summed over the merged fingers, in drain and source pairs
JUNCTIONS = (("ad", "as"), ("pd", "ps"))
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(ValueError):
    pass


def number(text):
    text = text.strip().lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if text.endswith(suffix):
            head = text[: -len(suffix)]
            try:
                return float(head) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(text)
    except ValueError as error:
        raise MergeError(f"not a number: {text!r}") from error


def split_instance(line):
    """Name, nets, model and ordered parameters of an X line."""
    words = line.split()
    names = [word for word in words if "=" not in word]
    params = [word for word in words if "=" in word]
    if words[: len(names)] != names:
        raise MergeError(f"parameters before the model in: {line}")
    if len(names) < 3:
        raise MergeError(f"no nets or model in: {line}")
    values = {}
    for param in params:
        key, _, value = param.partition("=")
        if not key or not value:
            raise MergeError(f"garbled parameter {param!r} in: {line}")
        values[key.lower()] = value
    return names[0], names[1:-1], names[-1], values


def group_key(nets, model, values):
    """Devices that are electrically one: same model, same sizes, the same nets with drain and source
    taken in either order for a MOSFET."""
    sizes = tuple(sorted((key, value) for key, value in values.items()
                         if key not in ("m",) + tuple(name for pair in JUNCTIONS for name in pair)))
    if model.lower() in MOS_MODELS:
        if len(nets) != 4:
            raise MergeError(f"a {model} needs drain, gate, source and bulk, got {nets}")
        drain, gate, source, bulk = nets
        return model, (min(drain, source), gate, max(drain, source), bulk), sizes
    return model, tuple(nets), sizes


def format_value(value):
    return f"{value:.9g}"


def merge_group(members):
    """One instance line for a group of (name, nets, model, values) that group_key calls equal."""
    name, nets, model, values = members[0]
    total = 0.0
    sums = {key: 0.0 for pair in JUNCTIONS for key in pair}
    mos = model.lower() in MOS_MODELS
    for _, member_nets, _, member_values in members:
        count = number(member_values.get("m", "1"))
        total += count
        swapped = mos and member_nets[0] != nets[0]
        for drain_key, source_key in JUNCTIONS:
            drain_value = member_values.get(drain_key)
            source_value = member_values.get(source_key)
            if swapped:
                drain_value, source_value = source_value, drain_value
            for key, value in ((drain_key, drain_value), (source_key, source_value)):
                if value is not None:
                    sums[key] += number(value) * count
    merged = dict(values)
    for key, value in sums.items():
        if key in values:
            merged[key] = format_value(value / total)
    if len(members) > 1 or "m" in values:
        merged["m"] = format_value(total)
    params = " ".join(f"{key}={value}" for key, value in merged.items())
    return f"{name} {' '.join(nets)} {model} {params}".rstrip()


def merge(text):
    """The netlist with the parallel X instances of every subcircuit merged; other lines unchanged."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)

    out = []
    groups = {}
    order = []
    inside = False
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
            out.append(line)
            continue
        if word == ".ends":
            out += [merge_group(groups[key]) for key in order]
            groups, order, inside = {}, [], False
            out.append(line)
            continue
        if inside and word.startswith("x"):
            name, nets, model, values = split_instance(line)
            key = group_key(nets, model, values)
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, nets, model, values))
            continue
        out.append(line)
    if inside:
        raise MergeError("the netlist ends inside a .subckt")
    return "\n".join(out) + "\n"


def count_instances(text):
    return sum(1 for line in text.splitlines() if line[:1] in ("X", "x"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    source = Path(args.netlist)
    if not source.is_file():
        raise SystemExit(f"merge_parallel: {source}: no such file")
    text = source.read_text()
    try:
        merged = merge(text)
    except MergeError as error:
        raise SystemExit(f"merge_parallel: {source}: {error}")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(merged)
    print(f"{args.out}: {count_instances(text)} instances merged into {count_instances(merged)}")


if __name__ == "__main__":
    sys.exit(main())
