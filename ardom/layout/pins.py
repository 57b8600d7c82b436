"""Signal pins on Metal1, each reachable from a Metal2 track of its own."""


class PinError(ValueError):
    pass


def pin(cell, net, shape, direction):
    """Mark a Metal1 shape of the net as its pin, with a label at its middle."""
    if shape.layer != "Metal1.drawing" or shape.net != net:
        raise PinError(f"{cell.name}: the pin of {net} must be a Metal1 shape of {net}")
    cell.rect("Metal1.pin", shape.x0, shape.y0, shape.x1, shape.y1, net=net)
    cell.label("Metal1.text", (shape.x0 + shape.x1) // 2, (shape.y0 + shape.y1) // 2, net)
    cell.port(net, direction)


def via_sites(kit, shape):
    """Metal2 track positions where a Via1 fits on the shape, enclosed as the kit asks."""
    direction, pitch, offset = kit.tracks("Metal2")
    if direction != "VERTICAL":
        raise PinError(f"Metal2 runs {direction.lower()}, the pins expect vertical tracks")
    via = kit.rule("V1_a")
    side = kit.rule("V1_c")
    cap = kit.rule("V1_c1")
    sites = []
    for x_cap, y_cap in ((cap, side), (side, cap)):
        if shape.y1 - shape.y0 < via + 2 * y_cap:
            continue
        low = shape.x0 + via // 2 + x_cap
        high = shape.x1 - via // 2 - x_cap
        first = -(-(low - offset) // pitch)
        for k in range(first, (high - offset) // pitch + 1):
            sites.append(offset + k * pitch)
    return sorted(set(sites))


def assign_tracks(cell):
    """Give every signal pin a Metal2 track of its own, or fail naming the pin."""
    kit = cell.kit
    pins = [p for p in cell.ports if p.use == "SIGNAL"]
    choices = {}
    for port in pins:
        shapes = [s for s in cell.on("Metal1.pin", port.name)]
        if not shapes:
            raise PinError(f"{cell.name}: pin {port.name} has no Metal1.pin shape")
        choices[port.name] = sorted({t for s in shapes for t in via_sites(kit, s)})
        if not choices[port.name]:
            raise PinError(f"{cell.name}: no Metal2 track reaches pin {port.name}")
    # earliest last choice first: the best matching of pins to tracks
    taken = {}
    used = set()
    for name in sorted(choices, key=lambda n: (choices[n][-1], choices[n][0], n)):
        free = [t for t in choices[name] if t not in used]
        if not free:
            raise PinError(f"{cell.name}: pin {name} has no Metal2 track of its own")
        taken[name] = free[0]
        used.add(free[0])
    return taken
