"""Variants of the analog macro for the loop bench, and cells read from the corner's netlist."""

from pathlib import Path

from reimon import measure

MACRO = Path(__file__).resolve().parent.parent / "analog/pll.sp"

# devices of vco_core that touch only these nets form the regulator's output stage
SUPPLY_NETS = {"gate", "vreg", "vdd", "vss"}


def joined(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """Header words and body lines of one subcircuit."""
    lines = joined(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            for stop in range(start + 1, len(lines)):
                if lines[stop].split()[0].lower() == ".ends":
                    return words, lines[start + 1:stop]
            break
    raise measure.MeasurementError(f"no subcircuit {name} in the netlist")


def nodes(line):
    """Nets of an element line: two for R and C, the words before the model for X and M."""
    words = line.split()
    kind = words[0][0].lower()
    if kind in "rcl":
        return words[1:3]
    if kind in "xm":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1]
    raise measure.MeasurementError(f"unexpected element in the macro's cells: {words[0]}")


def supply_stage(netlist_text):
    """The pass device, vreg decoupling and their wire loads of vco_core, as subcircuit vco_supply."""
    _, body = subckt(netlist_text, "vco_core")
    kept = [line for line in body if set(nodes(line)) <= SUPPLY_NETS]
    if not any("gate" in nodes(line) for line in kept) or len(kept) < 2:
        raise measure.MeasurementError("vco_core has no pass device and decoupling on gate and vreg alone")
    return "\n".join([".subckt vco_supply gate vreg vdd vss", *kept, ".ends vco_supply"])


def capacitor(line):
    """True for a cap_cmim instance."""
    words = line.split()
    return words[0][0].lower() == "x" and [word for word in words if "=" not in word][-1] == "cap_cmim"


def filter_capacitors(netlist_text):
    """Instance names of the loop filter's cap_cmim units on the C1 plate and on vctrl."""
    _, body = subckt(netlist_text, "loopfilter")
    found = [line.split()[0] for line in body if capacitor(line) and nodes(line)[0] in ("plate", "vctrl")]
    if not found:
        raise measure.MeasurementError("no cap_cmim on the loop filter's plate or vctrl")
    return found


def variant(name, ports=None, drop=(), replace=None, add=()):
    """analog/pll.sp as subcircuit name, with instances dropped or replaced by name.

    Every instance named in drop and replace must exist, so a change of the
    macro cannot leave a variant silently stale.
    """
    replace = replace or {}
    header, body = subckt(MACRO.read_text(), "pll")
    wanted = set(drop) | set(replace)
    present = {line.split()[0] for line in body}
    missing = sorted(wanted - present)
    if missing:
        raise measure.MeasurementError("analog/pll.sp has no " + ", ".join(missing))
    lines = []
    for line in body:
        instance = line.split()[0]
        if instance in drop:
            continue
        lines.append(replace.get(instance, line))
    ports = header[2:] if ports is None else ports
    return "\n".join([f".subckt {name} " + " ".join(ports), *lines, *add, f".ends {name}"])


def macro_ports():
    header, _ = subckt(MACRO.read_text(), "pll")
    return header[2:]


def instance_ports(ports):
    """Ports as a bench instance connects them, with vss on ground."""
    return " ".join("0" if port == "vss" else port for port in ports)


def instance_line(name):
    _, body = subckt(MACRO.read_text(), "pll")
    for line in body:
        if line.split()[0] == name:
            return line
    raise measure.MeasurementError(f"analog/pll.sp has no {name}")


def nets(netlist_text, cell, wanted):
    """The wanted nets, each checked to be in the cell."""
    _, body = subckt(netlist_text, cell)
    present = {net for line in body for net in nodes(line)}
    missing = [net for net in wanted if net not in present]
    if missing:
        raise measure.MeasurementError(f"{cell} has no net " + ", ".join(missing))
    return list(wanted)


def inner_nets(netlist_text, instance, cell, skip=("vdd", "vss")):
    """Every net of one instance of the macro as a macro path, its ports by their outer names."""
    header, body = subckt(netlist_text, cell)
    ports = dict(zip(header[2:], nodes(instance_line(instance))))
    found = []
    for net in sorted({net for line in body for net in nodes(line)}):
        name = ports.get(net, f"{instance}.{net}")
        if name not in skip and name not in found:
            found.append(name)
    return found


def grounded_capacitors(netlist_text, cell):
    """(outer net, unit) of each cap_cmim of a cell whose other plate is vss."""
    _, body = subckt(netlist_text, cell)
    found = []
    for line in filter(capacitor, body):
        outer, other = nodes(line)
        if other == "vss":
            found.append((outer, line.split()[0]))
    return found
