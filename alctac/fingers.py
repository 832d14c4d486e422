# ------------------------------------------------------------------------------
# fingers.py  Extracted netlist with parallel fingers merged
# ------------------------------------------------------------------------------
"""Magic writes every finger of a drawn transistor as a device of its own, so
an extracted OTA holds ten times the devices of its schematic, and the
whole-circuit benches pay for each one in expansion and evaluation. Fingers
that share their model, gate, bulk, length and the pair of drain and source
nets are written back as one device with the summed width and junction
geometry and nf fingers, as in the schematic. Every capacitance and every
other element is kept as extracted.

    python3 -m alctac.fingers build/extracted/ota.spice build/extracted/ota.merged.spice
"""

import pathlib
import sys

from .figures import ReadingError

SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_device(line):
    """(name, [d, g, s, b], model, {parameter: value}) of a transistor line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or "fet" not in words[5]:
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ReadingError(f"not a parameter: {word!r} in {line!r}")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise ReadingError(f"not a number: {word!r} in {line!r}") from None
    if "w" not in parameters or "l" not in parameters:
        raise ReadingError(f"a transistor without w and l: {line!r}")
    multiplier = parameters.pop("m", 1.0)
    if multiplier != 1.0:
        raise ReadingError(f"a multiplier on an extracted device: {line!r}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """The netlist text with parallel fingers merged, and the counts (before, after)."""
    output, groups = [], {}
    for line in logical_lines(text):
        device = parse_device(line)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        key = (model, gate, bulk, frozenset((drain, source)), parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model, "l": parameters["l"],
                           "nf": 0, **{field: 0.0 for field in SUMMED}}
            output.append(key)
        group = groups[key]
        flipped = (drain, source) != (group["nets"][0], group["nets"][2]) and drain != source
        for field in SUMMED:
            group[field] += parameters.get(SWAPPED.get(field, field) if flipped else field, 0.0)
        group["nf"] += int(parameters.get("nf", 1))
    lines = []
    for item in output:
        if isinstance(item, tuple):
            group = groups[item]
            nets = " ".join(group["nets"])
            sizes = " ".join(f"{field}={group[field]:.6g}" for field in SUMMED)
            lines.append(f"{group['name']} {nets} {group['model']} {sizes} l={group['l']:.6g} nf={group['nf']}")
        else:
            lines.append(item)
    before = sum(group["nf"] for group in groups.values())
    return "\n".join(lines) + "\n", (before, len(groups))


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m alctac.fingers EXTRACTED MERGED", file=sys.stderr)
        return 2
    source = pathlib.Path(argv[1])
    try:
        text = source.read_text()
    except OSError as error:
        raise ReadingError(f"cannot read {source}: {error}") from None
    if ".subckt" not in text.lower():
        raise ReadingError(f"{source} holds no subcircuit")
    merged, (before, after) = merge(text)
    pathlib.Path(argv[2]).write_text(merged)
    print(f"{source.name}: {before} transistor fingers written as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
