"""Parts every domino floorplan shares: the network, its input pads, and the precharge,
keeper and output stage right of the network."""

from dataclasses import dataclass

from .frame import SLICE
from .mos import Diffusion, Gate, column, poly_pad, strip


class FloorplanError(ValueError):
    pass


def up(value, grid):
    return -(-value // grid) * grid


def track(kit, x, upward=False):
    """The Metal2 track nearest to x, or the first at or right of x."""
    _, pitch, offset = kit.tracks("Metal2")
    if upward:
        return offset + -(-(x - offset) // pitch) * pitch
    return offset + round((x - offset) / pitch) * pitch


@dataclass(frozen=True)
class Measures:
    grid: int
    size: int          # contact, and the narrowest Metal1 line
    cap: int
    spacing: int
    pad_poly: int      # a poly contact pad's side
    pin_width: int     # Metal1 wide enough for a Via1
    via_height_cap: int

    @classmethod
    def of(cls, kit):
        rule = kit.rule
        grid = rule("grid")
        size = rule("Cnt_a")
        return cls(grid=grid, size=size, cap=rule("M1_c1"), spacing=rule("M1_b"),
                   pad_poly=size + 2 * rule("Cnt_d"),
                   pin_width=up(max(size, rule("V1_a") + 2 * rule("V1_c")), 2 * grid),
                   via_height_cap=up((rule("V1_a") + 2 * rule("V1_c") - size) // 2, grid))


def network(fan_in, length, source, first_contacts):
    """The network's items, source and D alternating, D contacted at the top and the source at
    the bottom. The first source diffusion is contacted as first_contacts."""
    items = [Diffusion(source, first_contacts)]
    for index in range(fan_in):
        items.append(Gate(f"MN{index}", f"A{index}", length))
        items.append(Diffusion("D" if index % 2 == 0 else source, "top" if index % 2 == 0 else "bottom"))
    return items


def strap_rows(kit, placed, name, net):
    """The bottom and top contact rows of the network, which carry the source and D straps."""
    bottom_row = top_row = None
    for item, _, _, boxes in placed.diffusions:
        for box in boxes:
            if item.contacts in ("bottom", "ends") and box[1] == placed.y0 + kit.rule("Cnt_c"):
                bottom_row = (box[1], box[3])
            if item.contacts in ("top", "ends") and box[3] == placed.y1 - kit.rule("Cnt_c"):
                top_row = (box[1], box[3])
    if top_row[0] - bottom_row[1] < kit.rule("M1_b"):
        raise FloorplanError(f"{name}: network width {placed.y1 - placed.y0} nm leaves no room for "
                             f"the D and {net} straps over the strip (M1_b)")
    return bottom_row, top_row


def pad_rows(kit, top):
    """Lower edges of the two rows of input pads above a network whose Activ ends at top."""
    rule = kit.rule
    m = Measures.of(kit)
    row_a = top + max(rule("Gat_d"), rule("Cnt_e") - rule("Cnt_d"),
                      m.spacing - rule("Cnt_c") - rule("Cnt_d") + m.via_height_cap)
    row_a = up(row_a, m.grid)
    row_b = row_a + max(m.pad_poly + rule("Gat_b"), m.size + 2 * m.via_height_cap + m.spacing)
    return row_a, row_b


def pad_span(kit, top):
    """Lowest and highest y of the input pads' Metal1."""
    m = Measures.of(kit)
    row_a, row_b = pad_rows(kit, top)
    return (row_a + kit.rule("Cnt_d") - m.via_height_cap,
            row_b + kit.rule("Cnt_d") + m.size + m.via_height_cap)


def input_pads(cell, gates, top, left_limit, name):
    """A poly contact and a Metal1 pad above each network gate, even inputs on the lower row.

    Pads keep M1_b from left_limit, the right edge of the metal left of the network."""
    m = Measures.of(cell.kit)
    grid, spacing = m.grid, m.spacing
    gate_pitch = gates[1][1] - gates[0][1]
    pad_half = (2 * gate_pitch - spacing) // 2 // grid * grid
    row_a, row_b = pad_rows(cell.kit, top)
    pads = {}
    for index, (gate, x0, x1) in enumerate(gates):
        middle = (x0 + x1) // 2 // grid * grid
        low = row_a if index % 2 == 0 else row_b
        cell.rect("GatPoly.drawing", x0, top, x1, low + m.pad_poly // 2, net=gate.net)
        _, contact, _ = poly_pad(cell, gate.net, middle, low, metal=False)
        pad_left = max(middle - pad_half, left_limit + spacing)
        pads[gate.net] = cell.rect("Metal1.drawing", pad_left, contact.y0 - m.via_height_cap,
                                   middle + pad_half, contact.y1 + m.via_height_cap, net=gate.net)
        if contact.x0 - m.cap < pad_left:
            raise FloorplanError(f"{name}: pad of {gate.net} is squeezed by the metal on its left")
    return pads


@dataclass
class Stage:
    riser: int            # x of the D riser's middle
    d_column: object      # the precharge drain's contact column
    clock_metal: object   # Metal1 of the precharge clock contact
    x_column: object      # the output, drawn as the X pin


def precharge_keeper_output(cell, sizing, name, top_row, first_d, last_source, last_pad,
                            x_pad_low, clock_floor=0, shared=False):
    """D riser, precharge and keeper, and the output inverter, right of the network.

    first_d and last_source are the contact boxes of the network's first D and last source
    diffusions. The keeper's gate reaches X through a poly contact whose lower edge is
    x_pad_low. The precharge clock contact is kept at or above clock_floor. With shared, the
    precharge device and the keeper are one strip around one VDD diffusion."""
    s = sizing
    kit = cell.kit
    rule = kit.rule
    m = Measures.of(kit)
    grid, size, cap, spacing, pad_poly, pin_width = (m.grid, m.size, m.cap, m.spacing, m.pad_poly,
                                                     m.pin_width)
    vdd_bottom = SLICE["vdd_rail"][0]

    # D riser, precharge and keeper
    riser = up(max(last_pad + spacing + size // 2, last_source[0][2] + cap + spacing + size // 2), grid)
    # A keeper narrower than a contact gets diffusion pads that hold one.
    pad = rule("Cnt_a") + 2 * rule("Cnt_c")
    pad = pad if s.keeper_width < pad else None
    keeper_items = [Diffusion("VDD", width=pad), Gate("MKEEP", "X", s.keeper_length, s.keeper_width),
                    Diffusion("D", width=pad)]
    precharge_items = [Diffusion("D"), Gate("MPRE", "CLK", s.precharge_length, s.precharge_width)]
    x0 = riser - size // 2 - rule("Cnt_c")
    if shared:
        if pad is not None and s.precharge_width < pad:
            raise FloorplanError(f"{name}: precharge width {s.precharge_width} nm is narrower than "
                                 "the keeper's pads")
        precharge = keeper = strip(cell, "p", x0, s.precharge_width, precharge_items + keeper_items)
    else:
        precharge = strip(cell, "p", x0, s.precharge_width, precharge_items + [Diffusion("VDD")])
        keeper = strip(cell, "p", precharge.x1 + rule("Act_b"), s.keeper_width, keeper_items)
    p_top = precharge.y1
    d_column = column(cell, "D", precharge.diffusions[0][3])
    cell.rect("Metal1.drawing", first_d[0][0] - cap, top_row[0], riser + size // 2, top_row[1], net="D")
    cell.rect("Metal1.drawing", riser - size // 2, top_row[0], riser + size // 2, d_column.y0, net="D")
    vdd_columns = [column(cell, "VDD", precharge.diffusions[1][3])]
    if not shared:
        vdd_columns.append(column(cell, "VDD", keeper.diffusions[0][3]))
    keeper_d = column(cell, "D", keeper.diffusions[-1][3])

    # precharge clock pad above the device
    gate_x0, gate_x1 = precharge.gate("MPRE")
    pad_metal_half = size // 2 + cap
    clock_pad_x = (vdd_columns[0].x0 - spacing - pad_metal_half) // grid * grid
    clock_pad_low = p_top + max(rule("Gat_d"), rule("Cnt_e") - rule("Cnt_d"),
                                d_column.y1 - p_top + spacing - rule("Cnt_d"),
                                clock_floor - p_top - rule("Cnt_d"))
    clock_pad_low = up(clock_pad_low, grid)
    cell.rect("GatPoly.drawing", gate_x0, p_top, gate_x1, clock_pad_low + pad_poly // 2, net="CLK")
    _, _, clock_metal = poly_pad(cell, "CLK", clock_pad_x, clock_pad_low)
    if clock_pad_x - pad_poly // 2 > gate_x1 or clock_pad_x + pad_poly // 2 < gate_x0:
        raise FloorplanError(f"{name}: precharge clock pad misses its gate")
    if clock_metal.y1 + rule("M1_e") > vdd_bottom:
        raise FloorplanError(f"{name}: precharge width {s.precharge_width} nm leaves no room "
                             "for its clock contact below the VDD rail")

    # output stage
    gap_top = min(c.y0 for c in vdd_columns + [d_column, keeper_d]) - spacing
    gap_low = gap_top - size
    keeper_x0, keeper_x1 = keeper.gate("MKEEP")
    d_pad_x = up(keeper_x1 + rule("Gat_b") + pad_poly // 2, grid)
    output_left = max(keeper.x1 + rule("Act_b"),
                      d_pad_x + pad_metal_half + spacing - (rule("Cnt_c") + size // 2 - pin_width // 2))
    x_offset = rule("Cnt_c") + size // 2
    output_left = track(kit, output_left + x_offset, upward=True) - x_offset
    items = [Diffusion("X")]
    for finger in range(s.output_p_fingers):
        items += [Gate(f"MOP.{finger}", "D", s.output_length),
                  Diffusion("VDD" if finger % 2 == 0 else "X")]
    pull_up = strip(cell, "p", output_left, s.output_p_width, items)
    pull_down = strip(cell, "n", output_left, s.output_n_width,
                      [Diffusion("X"), Gate("MON", "D", s.output_length), Diffusion("VSS")])
    up_x0, up_x1 = pull_up.gates[0][1], pull_up.gates[0][2]
    if pull_down.gate("MON") != (up_x0, up_x1):
        raise FloorplanError(f"{name}: MON and MOP gates are not aligned")
    cell.rect("GatPoly.drawing", up_x0, pull_down.y1, up_x1, pull_up.y0, net="D")
    for item, _, _, boxes in pull_up.diffusions:
        if item.net == "VDD":
            vdd_columns.append(column(cell, "VDD", boxes))
    for gate, x0, x1 in pull_up.gates[1:]:
        cell.rect("GatPoly.drawing", x0, gap_low - rule("Cnt_d"), x1, pull_up.y0, net="D")

    # output column
    x_boxes = pull_down.diffusions[0][3] + pull_up.diffusions[0][3]
    x_middle = (x_boxes[0][0] + x_boxes[0][2]) // 2
    x_column = cell.rect("Metal1.drawing", x_middle - pin_width // 2, min(b[1] for b in x_boxes) - cap,
                         x_middle + pin_width // 2, max(b[3] for b in x_boxes) + cap, net="X")
    for item, _, _, boxes in pull_up.diffusions[1:]:
        if item.net == "X":
            right = column(cell, "X", boxes)
            cell.rect("Metal1.drawing", x_column.x0, gap_low, right.x1, gap_top, net="X")
            cell.rect("Metal1.drawing", right.x0, gap_low, right.x1, right.y1, net="X")
    column(cell, "VSS", pull_down.diffusions[1][3])
    vss_box = pull_down.diffusions[1][3]
    cell.rect("Metal1.drawing", vss_box[0][0], 0, vss_box[0][2], vss_box[0][1], net="VSS")

    # D line in the gap, to the inverter's gate
    d_pad_low = gap_low - rule("Cnt_d")
    _, _, d_pad = poly_pad(cell, "D", d_pad_x, d_pad_low)
    cell.rect("GatPoly.drawing", d_pad_x, d_pad_low, pull_up.gates[-1][2], d_pad_low + rule("Gat_a"),
              net="D")
    cell.rect("Metal1.drawing", riser - size // 2, gap_low, d_pad.x1, gap_top, net="D")
    cell.rect("Metal1.drawing", keeper_d.x0, gap_low, keeper_d.x1, keeper_d.y0, net="D")

    # keeper gate to X below the gap
    keeper_middle = (keeper_x0 + keeper_x1) // 2 // grid * grid
    _, _, x_pad = poly_pad(cell, "X", keeper_middle, x_pad_low)
    cell.rect("GatPoly.drawing", keeper_x0, x_pad_low, keeper_x1, keeper.y0, net="X")
    cell.rect("Metal1.drawing", x_pad.x0, x_pad.y0, x_column.x1, x_pad.y1, net="X")
    if x_pad.x0 - (riser + size // 2) < spacing:
        raise FloorplanError(f"{name}: keeper's X contact is too close to the D riser")

    # supplies
    for vdd in vdd_columns:
        cell.rect("Metal1.drawing", vdd.x0, vdd.y1, vdd.x1, vdd_bottom, net="VDD")
    return Stage(riser, d_column, clock_metal, x_column)


def clock_line(cell, x0, clock_metal):
    """CLK over the network, from x0 to the precharge clock contact."""
    return cell.rect("Metal1.drawing", x0, clock_metal.y0, clock_metal.x1, clock_metal.y1, net="CLK")
