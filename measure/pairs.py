# ------------------------------------------------------------------------------
# pairs.py    Wiring capacitance of differential pairs
# ------------------------------------------------------------------------------
import math
import re

from .errors import MeasureError

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", re.IGNORECASE)


def statements(text):
    """Lines of a netlist with their continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"continuation with nothing to continue: {stripped}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(netlist, name):
    """Statements of one subcircuit, without its .subckt and .ends lines."""
    lines = statements(netlist)
    starts = [n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}(\s|$)", line)]
    if len(starts) != 1:
        raise MeasureError(f"the netlist holds {len(starts)} definitions of {name}, not one")
    for end in range(starts[0] + 1, len(lines)):
        if re.match(r"(?i)\.subckt\b", lines[end]):
            raise MeasureError(f"{name} holds a nested subcircuit")
        if re.match(r"(?i)\.ends\b", lines[end]):
            return lines[starts[0] + 1:end]
    raise MeasureError(f"{name} has no .ends")


def flat(body, netlist):
    """Fail when the subcircuit instantiates another one of the same netlist."""
    defined = {line.split()[1].lower() for line in statements(netlist)
               if re.match(r"(?i)\.subckt\s+\S", line)}
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0] in "xX" and len(words) > 2 and words[-1].lower() in defined:
            raise MeasureError(f"not flat: {words[0]} is an instance of {words[-1]}")


def farads(text):
    found = VALUE.fullmatch(text)
    if not found:
        raise MeasureError(f"not a capacitance: {text}")
    value = float(found.group(1)) * SCALE[found.group(2).lower()]
    if not math.isfinite(value) or value < 0.0:
        raise MeasureError(f"not a capacitance: {text}")
    return value


def wiring(body):
    """Sum of every capacitor on each net (F); one between two nets counts on both."""
    totals = {}
    for line in body:
        words = line.split()
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise MeasureError(f"unreadable capacitor: {line}")
        value = farads(words[3])
        for net in words[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if not totals:
        raise MeasureError("no wiring capacitance, so the netlist is not an extracted one")
    return totals


def imbalance(totals, pairs):
    """(positive net, negative net, its capacitance, the other's, difference) of each pair, in F."""
    rows = []
    for positive, negative in pairs:
        for net in (positive, negative):
            if net not in totals:
                raise MeasureError(f"net {net} has no wiring capacitance in the netlist")
        rows.append((positive, negative, totals[positive], totals[negative], totals[positive] - totals[negative]))
    return rows


def largest(rows):
    """Largest magnitude of the differences."""
    if not rows:
        raise MeasureError("no pair to compare")
    return max(abs(row[4]) for row in rows)
