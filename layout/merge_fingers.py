"""Merge the parallel fingers of Magic's extracted netlist: python3 layout/merge_fingers.py IN OUT [SCHEMATIC] [--ng]

Fingers with the same model, gate, bulk, source and drain nets, length and finger width become one
device line. Junction areas and perimeters are summed on the net that they sit on, whichever way
round each finger was written, and every other line is copied as it stands. With a schematic, each
merged device takes the name of the schematic's device on the same nets, so a bench can probe it.

By default a merged device keeps Magic's single fingers as m copies (ng=1), which simulates exactly
as Magic's netlist. With --ng it becomes one device of ng fingers, which the kit's model gives only
one finger's outer fringe capacitance (cfrw is divided by ng), so it runs faster than Magic's netlist.
"""
import re
import sys
from collections import defaultdict

MOS = re.compile(r"(?i)sg13_(lv|hv)_(nmos|pmos)$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    match = re.fullmatch(r"(?i)([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * UNITS.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """Name, drain, gate, source, bulk, model and parameters of a kit MOS line, or None."""
    words = line.split()
    if len(words) > 5 and words[0][0] in "xX" and MOS.match(words[5]):
        return (*words[:6], dict(word.split("=", 1) for word in words[6:]))
    return None


def schematic_names(text):
    """Name, drain and source of each schematic device by model, gate, bulk, channel nets and length."""
    names = {}
    for name, drain, gate, source, bulk, model, params in filter(None, map(transistor, logical_lines(text))):
        key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), value(params["l"]))
        if key in names:
            raise ValueError(f"{name} and {names[key][0]} share their nets and length")
        names[key] = (name, drain, source)
    return names


def renamed(key, names):
    model, gate, bulk, channel, length, _ = key
    found = names.get((model, gate, bulk, channel, value(length)))
    if found is None:
        raise ValueError(f"no schematic device {model} with gate {gate} between {channel[0]} and {channel[1]}")
    return found


def merge(text, fingered=False, names=None):
    output, groups = [], defaultdict(list)
    for line in logical_lines(text):
        device = transistor(line)
        if device:
            name, drain, gate, source, bulk, model, params = device
            if value(params.get("m", "1")) != 1 or value(params.get("ng", "1")) != 1:
                raise ValueError(f"{name} is not a single finger")
            key = (model.lower(), gate, bulk, tuple(sorted((drain, source))), params["l"], value(params["w"]))
            if key not in groups:
                output.append(key)
            groups[key].append((name, drain, source, params))
        elif line.strip().lower().startswith(".ends"):
            output = [merged(item, groups[item], fingered, renamed(item, names) if names else None)
                      if isinstance(item, tuple) else item for item in output]
            groups.clear()
            output.append(line)
        else:
            output.append(line)
    return "\n".join(output) + "\n"


def merged(key, fingers, fingered, schematic=None):
    model, gate, bulk, (first, second), length, width = key
    name = fingers[0][0]
    if schematic:
        name, first, second = schematic
    junction = {net: [0.0, 0.0] for net in (first, second)}
    for _, drain, source, params in fingers:
        for net, side in ((drain, "d"), (source, "s")):
            junction[net][0] += value(params.get(f"a{side}", "0"))
            junction[net][1] += value(params.get(f"p{side}", "0"))
    if first == second:
        junction[first] = [part / 2 for part in junction[first]]
    count = len(fingers)
    scale, size = (1, f"w={width * count:.6g} l={length} ng={count}") if fingered else (count, f"w={width:.6g} l={length} ng=1 m={count}")
    (area_d, perimeter_d), (area_s, perimeter_s) = ([part / scale for part in junction[net]] for net in (first, second))
    rest = "".join(f" {k}={v}" for k, v in fingers[0][3].items() if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps"))
    return (f"{name} {first} {gate} {second} {bulk} {model} {size} "
            f"ad={area_d:.6g} pd={perimeter_d:.6g} as={area_s:.6g} ps={perimeter_s:.6g}{rest}")


def main():
    arguments = [word for word in sys.argv[1:] if word != "--ng"]
    with open(arguments[0]) as handle:
        text = handle.read()
    names = None
    if len(arguments) > 2:
        with open(arguments[2]) as handle:
            names = schematic_names(handle.read())
    text = merge(text, fingered="--ng" in sys.argv, names=names)
    text = text.replace("extracted by Magic", "extracted by Magic, fingers merged by layout/merge_fingers.py", 1)
    with open(arguments[1], "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
