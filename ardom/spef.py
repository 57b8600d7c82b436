"""Coupling capacitance of one net to the others, read from a routed block's SPEF."""

import re

UNITS = {"PF": 1e3, "FF": 1.0, "NF": 1e6}


class SpefError(ValueError):
    pass


def _name(key, names):
    if key.startswith("*"):
        if key not in names:
            raise SpefError(f"{key} is not in the name map")
        return names[key]
    return key.replace("\\", "")


def _net_of(node, names, pins):
    """A node is a net's own (*ID:N or NAME:N) or an instance pin (INSTANCE:PIN), whose net the
    connection sections give."""
    head, _, tail = node.partition(":")
    name = _name(head, names)
    if name in pins.get(tail, {}):
        return pins[tail][name]
    if head.startswith("*") and head not in names:
        raise SpefError(f"node {node} names no net of the name map")
    return name


def _pins(lines, names):
    """Instance pin to net, from every *CONN section: {pin: {instance: net}}."""
    pins, net = {}, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*D_NET" and len(fields) == 3:
            net = _name(fields[1], names)
        elif fields[0] == "*I" and len(fields) >= 2 and net is not None:
            instance, _, pin = fields[1].partition(":")
            pins.setdefault(pin, {})[_name(instance, names)] = net
        elif fields[0] == "*END":
            net = None
    return pins


def coupling(text, net):
    """Returns {other net: fF} for every coupling capacitor in net's *D_NET section, and the net's
    total capacitance in fF."""
    names, scale, found = {}, None, None
    lines = text.splitlines()
    index = 0
    pins = None
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if line.startswith("*C_UNIT"):
            fields = line.split()
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                raise SpefError(f"unread capacitance unit: {line}")
            scale = float(fields[1]) * UNITS[fields[2].upper()]
        elif line == "*NAME_MAP":
            while index < len(lines) and re.match(r"^\*\d+\s", lines[index].strip() + " "):
                key, name = lines[index].split(None, 1)
                names[key] = name.strip().replace("\\", "")
                index += 1
        elif line.startswith("*D_NET"):
            fields = line.split()
            if len(fields) != 3:
                raise SpefError(f"unread net header: {line}")
            name = _name(fields[1], names)
            if name != net:
                continue
            if scale is None:
                raise SpefError("the SPEF gives no capacitance unit before its nets")
            if found is not None:
                raise SpefError(f"{net} has two *D_NET sections")
            pins = _pins(lines, names)
            total = float(fields[2]) * scale
            couplings, in_caps = {}, False
            while index < len(lines):
                entry = lines[index].strip()
                index += 1
                if entry == "*END":
                    break
                if entry.startswith("*"):
                    in_caps = entry == "*CAP"
                    continue
                if not in_caps or not entry:
                    continue
                parts = entry.split()
                try:
                    value = float(parts[-1]) * scale
                except ValueError:
                    raise SpefError(f"unread capacitor: {entry}") from None
                if len(parts) == 4:
                    other = _net_of(parts[2], names, pins)
                    if other == net:
                        other = _net_of(parts[1], names, pins)
                    couplings[other] = couplings.get(other, 0.0) + value
                elif len(parts) != 3:
                    raise SpefError(f"unread capacitor: {entry}")
            else:
                raise SpefError(f"{net}'s section has no *END")
            found = (couplings, total)
    if found is None:
        raise SpefError(f"the SPEF has no net {net}")
    return found
