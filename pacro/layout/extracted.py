"""Figures read from an extracted netlist, held against what the sizing assumed."""

import re

from pacro.layout.draw import LayoutError

MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"(?i)^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)$")
UNITS = {"um2": 1e12, "um": 1e6}


def lines(text):
    """Logical lines, continuations joined, comments dropped."""
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise LayoutError("a continuation line with nothing to continue")
            found[-1] += " " + line[1:].strip()
        else:
            found.append(line)
    return found


def number(text, unit, where):
    """A SPICE value in SI units, as um2 or um: ad=95f is 0.095 um2, pd=0.88u is 0.88 um."""
    match = VALUE.match(text)
    if not match:
        raise LayoutError(f"{where}: {text!r} is not a value")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()] * UNITS[unit]


def on_net(node, net):
    """A node of the net: the net itself or one of its pieces, which an rc extraction names NET__*."""
    return node == net or node.startswith(f"{net}__")


def diffusion(text, net):
    """Diffusion area (um2) and perimeter (um, gate edges included) that the netlist puts on net, summed
    over the drain and source of every MOS device that reaches it."""
    area = perimeter = 0.0
    reached = 0
    for line in lines(text):
        words = line.split()
        if not words[0].upper().startswith("X") or not any(model in words for model in MOS_MODELS):
            continue
        if len(words) < 6:
            raise LayoutError(f"a device line without its four nodes and model: {line}")
        drain, source = words[1], words[3]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        for node, (area_key, perimeter_key) in ((drain, ("ad", "pd")), (source, ("as", "ps"))):
            if not on_net(node, net):
                continue
            if area_key not in values or perimeter_key not in values:
                raise LayoutError(f"{words[0]} reaches {net} with no {area_key} and {perimeter_key}: {line}")
            area += number(values[area_key], "um2", words[0])
            perimeter += number(values[perimeter_key], "um", words[0])
            reached += 1
    if not reached:
        raise LayoutError(f"no device has a drain or source on {net}")
    return area, perimeter


def agreement(found, assumed, tolerance=0.05):
    """Relative differences of extracted area and perimeter from those assumed; refuses a difference
    beyond the tolerance."""
    differences = []
    for name, have, want in (("area", found[0], assumed[0]), ("perimeter", found[1], assumed[1])):
        if want <= 0:
            raise LayoutError(f"the assumed {name} {want} is not positive")
        difference = have / want - 1
        if abs(difference) > tolerance:
            raise LayoutError(f"the extracted drain {name} is {have:.4g} against {want:.4g} assumed, "
                              f"{difference:+.1%}, beyond {tolerance:.0%}")
        differences.append(difference)
    return differences
