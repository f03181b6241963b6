#!/usr/bin/env python3
"""Merge the parallel units of an extracted netlist into one instance each, for simulation.

    python3 scripts/merge_parallel.py CELL [SOURCE] [TARGET]

Magic extracts every finger of the reference's diode levels as a device of its own (1400 in
all), which makes a whole-IP run several times slower. Devices of one model and size on the
same nets (drain and source either way round) become one instance with m = mult = N, as the
schematic writes them. Capacitors and everything else pass through unchanged. SOURCE defaults to
build/extracted/CELL.spice (from `signoff extract`), TARGET to build/extracted_merged/CELL.spice.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class MergeError(RuntimeError):
    pass


def parse_instance(line):
    """Name, nets, model and parameters of a subcircuit instance line with name=value parameters."""
    fields = line.split()
    positional = [field for field in fields if "=" not in field]
    parameters = [field for field in fields if "=" in field]
    if len(positional) < 3 or fields[:len(positional)] != positional:
        raise MergeError(f"cannot read '{line}'")
    values = {}
    for item in parameters:
        name, _, value = item.partition("=")
        if not name or not value:
            raise MergeError(f"cannot read '{line}'")
        values[name.lower()] = value
    if "w" not in values or "l" not in values:
        raise MergeError(f"'{line}' has no size")
    if "m" in values or "mult" in values:
        raise MergeError(f"'{line}' is already multiplied")
    return positional[0], positional[1:-1], positional[-1], values


def merge(text):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("the netlist must hold exactly one subcircuit")
    body = lines[starts[0] + 1:ends[0]]
    groups = {}
    order = []
    others = []
    for line in body:
        if line.startswith("+"):
            raise MergeError("continuation lines are not read")
        if not line.strip() or line.startswith("*") or line[0] in "Cc":
            others.append(line)
            continue
        if line[0] not in "Xx":
            raise MergeError(f"cannot read '{line}'")
        name, nets, model, values = parse_instance(line)
        if len(nets) == 4:
            drain, gate, source, body_net = nets
            nets = [min(drain, source), gate, max(drain, source), body_net]
        key = (model, tuple(nets), values.get("w"), values.get("l"))
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, values))
    merged = []
    for key in order:
        model, nets, _, _ = key
        members = groups[key]
        name, values = members[0]
        count = len(members)
        for area in ("ad", "as", "pd", "ps"):
            if area in values:
                total = sum(float(member[1][area]) for member in members)
                values = dict(values, **{area: f"{total / count:.6g}"})
        text_values = " ".join(f"{item}={value}" for item, value in values.items())
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        merged.append(f"{name} {' '.join(nets)} {model} {text_values}{multiplier}")
    header = lines[:starts[0] + 1]
    return "\n".join(header + merged + others + lines[ends[0]:]) + "\n", sum(map(len, groups.values())), len(merged)


def main(argv):
    if len(argv) not in (2, 3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    cell = argv[1]
    source = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "extracted" / f"{cell}.spice"
    target = Path(argv[3]) if len(argv) > 3 else ROOT / "build" / "extracted_merged" / f"{cell}.spice"
    try:
        text = source.read_text()
    except OSError as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    try:
        merged, before, after = merge(text)
    except MergeError as error:
        print(f"merge_parallel: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)
    print(f"{cell}: {before} devices merged into {after}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
