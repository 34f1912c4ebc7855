"""Bench sources standing for the logic: static bits and scheduled codes through 1 kOhm."""

EDGE = 100e-12


def bit(code, index):
    return (int(code) >> index) & 1


def static(node, level, ramp=None):
    """A logic output held at a level, through its output resistance.

    With ramp, a high level rises with the supply from zero over that time.
    """
    value = "{vdd}" if level else "0"
    if level and ramp:
        value = f"pwl(0 0 {ramp:g} {{vdd}})"
    return [f"v_{node} {node}_drive 0 {value}", f"r_{node} {node}_drive {node} 1k"]


def static_code(prefix, code, width, ramp=None):
    lines = []
    for index in range(width):
        lines += static(f"{prefix}{index}", bit(code, index), ramp)
    return lines


def scheduled(node, schedule, ramp=None):
    """A logic output following [(time, level), ...] with real edges, all after ramp."""
    points = []
    level = schedule[0][1]
    if level and ramp:
        points.append(f"0 0 {ramp:g} {{vdd}}")
    else:
        points.append(f"0 {'{vdd}' if level else '0'}")
    for time, new in schedule[1:]:
        if new == level:
            continue
        old_value = "{vdd}" if level else "0"
        new_value = "{vdd}" if new else "0"
        points.append(f"{time:.6e} {old_value} {time + EDGE:.6e} {new_value}")
        level = new
    return [f"v_{node} {node}_drive 0 pwl({' '.join(points)})", f"r_{node} {node}_drive {node} 1k"]


def scheduled_code(prefix, schedule, width, ramp=None):
    """Each bit of a code that follows [(time, code), ...]."""
    lines = []
    for index in range(width):
        lines += scheduled(f"{prefix}{index}", [(time, bit(code, index)) for time, code in schedule], ramp)
    return lines
