"""Strips of MOS fingers on the n- and p-device bands, and poly contact pads."""

from dataclasses import dataclass, field

from .frame import SLICE, check_band


@dataclass(frozen=True)
class Gate:
    device: str
    net: str
    length: int
    width: int = None    # the strip's width unless given


@dataclass(frozen=True)
class Diffusion:
    net: str
    contacts: str = "full"   # full, ends, top, bottom or none
    width: int = None        # own Activ height, a pad wider than the fingers beside it
    gap: int = 0             # extra length between the contact and the next gate


@dataclass
class Placed:
    kind: str
    y0: int
    y1: int
    x1: int = 0
    gates: list = field(default_factory=list)        # (Gate, x0, x1)
    diffusions: list = field(default_factory=list)   # (Diffusion, x0, x1, contact boxes)

    def gate(self, device):
        for gate, x0, x1 in self.gates:
            if gate.device == device:
                return x0, x1
        raise KeyError(device)

    def diffusion(self, index):
        return self.diffusions[index]


def fingers(items, device, gate_net, length, width, count, nets, contacts="full"):
    """Append count fingers of one device, its diffusions alternating between the two nets."""
    for finger in range(count):
        after = nets[1] if items[-1].net == nets[0] else nets[0]
        items += [Gate(f"{device}.{finger}", gate_net, length, width), Diffusion(after, contacts)]
    return items


def device_of(gate):
    """The device a finger belongs to: MMIR for MMIR.1."""
    return gate.device.split(".")[0]


def contact_rows(kit, y0, y1, where):
    size = kit.rule("Cnt_a")
    enclosure = kit.rule("Cnt_c")
    if where == "none":
        return []
    if where == "top":
        return [(y1 - enclosure - size, y1 - enclosure)]
    if where == "bottom":
        return [(y0 + enclosure, y0 + enclosure + size)]
    if where == "ends":
        rows = [(y0 + enclosure, y0 + enclosure + size), (y1 - enclosure - size, y1 - enclosure)]
        if rows[1][0] - rows[0][1] < kit.rule("Cnt_b"):
            raise ValueError(f"finger width {y1 - y0} nm is too narrow for contacts at both ends")
        return rows
    pitch = size + kit.rule("Cnt_b")
    count = max(1, (y1 - y0 - 2 * enclosure + kit.rule("Cnt_b")) // pitch)
    span = count * pitch - kit.rule("Cnt_b")
    grid = kit.rule("grid")
    start = y0 + ((y1 - y0 - span) // 2) // grid * grid
    return [(start + k * pitch, start + k * pitch + size) for k in range(count)]


def strip(cell, kind, x0, width, items, align="bottom", base=None):
    """Draw diffusion and gate items left to right from Activ's left edge x0.

    A gate may carry its own width. Where two neighbouring gates differ, the
    wider Activ stops Gat_d short of the narrower gate's poly, and the shared
    diffusion is contacted within the narrower finger. A diffusion with a width
    of its own is a pad for fingers too narrow for a contact: it stops Gat_d
    short of their poly and holds its contacts Cnt_c inside that edge. A gap
    lengthens a diffusion between its contact and the next gate; Activ there is
    the narrower finger's. Fingers sit on the band's edge, or on base when it
    is given.
    """
    kit = cell.kit
    if kind not in ("n", "p"):
        raise ValueError(f"device kind {kind!r} is neither n nor p")
    if len(items) < 3 or len(items) % 2 == 0:
        raise ValueError(f"{cell.name}: a strip runs diffusion, gate, ..., diffusion")
    for index, item in enumerate(items):
        expected = Diffusion if index % 2 == 0 else Gate
        if not isinstance(item, expected):
            raise ValueError(f"{cell.name}: item {index} of a strip must be a {expected.__name__}")
    band = SLICE["n_band" if kind == "n" else "p_band"]
    widths = [item.width or width for item in items[1::2]]
    spans = []

    def span(finger):
        if base is not None:
            return (base, base + finger) if align == "bottom" else (base - finger, base)
        return (band[0], band[0] + finger) if align == "bottom" else (band[1] - finger, band[1])

    for number, finger in enumerate(widths):
        y0 = span(finger)[0]
        check_band(kind, y0, y0 + finger)
        if finger < kit.rule("Act_a"):
            raise ValueError(f"{cell.name}: finger width {finger} nm is under Act_a")
        padded = items[2 * number].width is not None and items[2 * number + 2].width is not None
        if finger < kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c") and not padded:
            raise ValueError(f"{cell.name}: finger width {finger} nm is too narrow for a contact "
                             "enclosed by Cnt_c")
        spans.append((y0, y0 + finger))

    size = kit.rule("Cnt_a")
    to_gate = kit.rule("Cnt_f")
    end = kit.rule("Cnt_c")
    heights = spans + [span(item.width) for item in items[::2] if item.width is not None]
    y0 = min(low for low, _ in heights)
    y1 = max(high for _, high in heights)
    placed = Placed(kind, y0, y1)
    x = x0
    for index, item in enumerate(items):
        if isinstance(item, Gate):
            if item.length < kit.rule("Gat_a"):
                raise ValueError(f"{cell.name}: {item.device} is shorter than Gat_a")
            low, high = spans[index // 2]
            cell.rect("GatPoly.drawing", x, low - kit.rule("Gat_c"), x + item.length,
                      high + kit.rule("Gat_c"), net=item.net)
            placed.gates.append((item, x, x + item.length))
            x += item.length
            continue
        first, last = index == 0, index == len(items) - 1
        neighbours = [spans[k] for k in (index // 2 - 1, index // 2) if 0 <= k < len(spans)]
        low = max(s[0] for s in neighbours)
        high = min(s[1] for s in neighbours)
        before = end if first else to_gate
        after = end if last else to_gate
        if item.width is not None:
            low, high = span(item.width)
            check_band(kind, low, high)
            if any(s[0] < low or s[1] > high for s in neighbours):
                raise ValueError(f"{cell.name}: pad of {item.net} is narrower than a finger beside it")
            narrow = kit.rule("Gat_d") + end
            if not first and spans[index // 2 - 1] != (low, high):
                before = max(before, narrow)
            if not last and spans[index // 2] != (low, high):
                after = max(after, narrow)
        after += item.gap
        if item.contacts == "none":
            if first or last:
                raise ValueError(f"{cell.name}: a strip must end in a contacted diffusion")
            length = kit.rule("Gat_b") + item.gap
            boxes = []
            left = x
        else:
            left = x + before
            length = before + size + after
            boxes = [(left, row_low, left + size, row_high)
                     for row_low, row_high in contact_rows(kit, low, high, item.contacts)]
            for box in boxes:
                cell.rect("Cont.drawing", *box, net=item.net)
        placed.diffusions.append((item, x, x + length, boxes))
        x += length
    placed.x1 = x
    _activ(cell, placed, spans)
    _pads(cell, placed, spans, span)
    return placed


def _pads(cell, placed, spans, span):
    """Activ of the diffusions that carry a width of their own."""
    clearance = cell.kit.rule("Gat_d")
    gates = placed.gates
    for index, (item, x0, x1, boxes) in enumerate(placed.diffusions):
        if item.width is None:
            continue
        low, high = span(item.width)
        left, right = x0, x1
        if index > 0:
            left = gates[index - 1][2] + (clearance if spans[index - 1] != (low, high) else 0)
        if index < len(gates):
            right = gates[index][1] - (clearance if spans[index] != (low, high) else 0)
            if item.gap:
                right = min(right, max(box[2] for box in boxes) + cell.kit.rule("Cnt_c"))
        cell.rect("Activ.drawing", left, low, right, high)


def _activ(cell, placed, spans):
    """One Activ rectangle per run of equal fingers, trimmed where the width steps."""
    clearance = cell.kit.rule("Gat_d")
    gates = placed.gates
    runs = [[0]]
    for k in range(1, len(gates)):
        if spans[k] == spans[k - 1]:
            runs[-1].append(k)
        else:
            runs.append([k])
    for run in runs:
        first, last = run[0], run[-1]
        if first == 0:
            left = placed.diffusions[0][1]
        elif spans[first - 1][1] - spans[first - 1][0] > spans[first][1] - spans[first][0]:
            left = gates[first - 1][2]
        else:
            left = gates[first - 1][2] + clearance
        if last == len(gates) - 1:
            right = placed.x1
        elif spans[last + 1][1] - spans[last + 1][0] > spans[last][1] - spans[last][0]:
            right = gates[last + 1][1]
        else:
            right = gates[last + 1][1] - clearance
            between, _, _, boxes = placed.diffusions[last + 1]
            if between.gap and boxes:
                right = min(right, max(box[2] for box in boxes) + cell.kit.rule("Cnt_c"))
        low, high = spans[first]
        cell.rect("Activ.drawing", left, low, right, high)


def column(cell, net, boxes):
    """Metal1 over a column of contacts, with the end cap above and below."""
    cap = cell.kit.rule("M1_c1")
    x0 = min(box[0] for box in boxes)
    x1 = max(box[2] for box in boxes)
    y0 = min(box[1] for box in boxes) - cap
    y1 = max(box[3] for box in boxes) + cap
    return cell.rect("Metal1.drawing", x0, y0, x1, y1, net=net)


def poly_pad(cell, net, x_center, y0, metal_width=None, metal_height=None, metal=True):
    """A contact on GatPoly with its Metal1 pad; the poly pad's lower edge is y0."""
    kit = cell.kit
    size = kit.rule("Cnt_a")
    around = kit.rule("Cnt_d")
    half = (size + 2 * around) // 2
    poly = cell.rect("GatPoly.drawing", x_center - half, y0, x_center + half, y0 + 2 * half, net=net)
    cy = y0 + around
    contact = cell.rect("Cont.drawing", x_center - size // 2, cy, x_center + size // 2, cy + size, net=net)
    if not metal:
        return poly, contact, None
    cap = kit.rule("M1_c1")
    if metal_width is None:
        metal_width = size + 2 * cap
    if metal_height is None:
        metal_height = size
    grid = kit.rule("grid")
    metal_width = -(-metal_width // (2 * grid)) * 2 * grid
    metal_height = -(-metal_height // (2 * grid)) * 2 * grid
    middle = cy + size // 2
    metal = cell.rect("Metal1.drawing", x_center - metal_width // 2, middle - metal_height // 2,
                      x_center + metal_width // 2, middle + metal_height // 2, net=net)
    return poly, contact, metal
