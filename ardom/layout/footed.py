"""Footed domino OR gate: footer and network in one n-strip, the p-devices and output stage to its right."""

from .frame import SLICE, add_supply_ports, close
from .mos import Diffusion, Gate, column, poly_pad, strip
from .pins import assign_tracks, pin
from .shapes import Cell


class FloorplanError(ValueError):
    pass


def _up(value, grid):
    return -(-value // grid) * grid


def _track(kit, x, upward=False):
    """The Metal2 track nearest to x, or the first at or right of x."""
    _, pitch, offset = kit.tracks("Metal2")
    if upward:
        return offset + -(-(x - offset) // pitch) * pitch
    return offset + round((x - offset) / pitch) * pitch


def footed(kit, sizing, name):
    s = sizing
    rule = kit.rule
    grid = rule("grid")
    cell = Cell(kit, name)

    size, cap, spacing = rule("Cnt_a"), rule("M1_c1"), rule("M1_b")
    pad_poly = size + 2 * rule("Cnt_d")
    pin_width = _up(max(size, rule("V1_a") + 2 * rule("V1_c")), 2 * grid)
    via_height_cap = _up((rule("V1_a") + 2 * rule("V1_c") - size) // 2, grid)
    vdd_bottom = SLICE["vdd_rail"][0]

    # footer and network strip, footer fingers drawn leftwards from the network's first F
    footer = []
    for finger in range(s.footer_fingers):
        source = Diffusion("VSS", "bottom") if finger % 2 == 0 else Diffusion("F", "top")
        footer = [source, Gate(f"MFOOT.{finger}", "CLK", s.network_length)] + footer
    network = [Diffusion("F", "ends")]
    for index in range(s.fan_in):
        network.append(Gate(f"MN{index}", f"A{index}", s.network_length))
        network.append(Diffusion("D" if index % 2 == 0 else "F", "top" if index % 2 == 0 else "bottom"))
    if network[-1].net != "F":
        raise FloorplanError(f"{name}: fan-in {s.fan_in} is odd, the network must end in F")
    left = _up(rule("Act_b") // 2, grid)
    n_strip = strip(cell, "n", left, s.network_width, footer + network)
    top = n_strip.y1
    first_network = s.footer_fingers
    diffusions = n_strip.diffusions

    # strap F and D
    bottom_row = top_row = None
    for item, _, _, boxes in diffusions:
        for box in boxes:
            if item.contacts in ("bottom", "ends") and box[1] == n_strip.y0 + rule("Cnt_c"):
                bottom_row = (box[1], box[3])
            if item.contacts in ("top", "ends") and box[3] == top - rule("Cnt_c"):
                top_row = (box[1], box[3])
    if top_row[0] - bottom_row[1] < spacing:
        raise FloorplanError(f"{name}: network width {s.network_width} nm leaves no room for "
                             "the D and F straps over the strip (M1_b)")
    f_end = diffusions[first_network][3]
    f_last = diffusions[-1][3]
    cell.rect("Metal1.drawing", f_end[0][0], bottom_row[0], f_end[0][2], top_row[1], net="F")
    cell.rect("Metal1.drawing", f_end[0][0] - cap, top_row[0], f_end[0][2] + cap, top_row[1], net="F")
    cell.rect("Metal1.drawing", f_end[0][0] - cap, bottom_row[0], f_last[0][2] + cap, bottom_row[1], net="F")
    footer_f = [boxes[0] for item, _, _, boxes in diffusions[:first_network] if item.net == "F"]
    if footer_f:
        cell.rect("Metal1.drawing", footer_f[0][0] - cap, top_row[0], f_end[0][2] + cap, top_row[1], net="F")
    for item, _, _, boxes in diffusions[:first_network]:
        if item.net == "VSS":
            box = boxes[0]
            cell.rect("Metal1.drawing", box[0] - cap, 0, box[2] + cap, box[3], net="VSS")
    d_boxes = [boxes[0] for item, _, _, boxes in diffusions[first_network:] if item.net == "D"]

    # input pads, even inputs on the lower row
    network_gates = n_strip.gates[s.footer_fingers:]
    gate_pitch = network_gates[1][1] - network_gates[0][1]
    pad_half = (2 * gate_pitch - spacing) // 2 // grid * grid
    row_a = top + max(rule("Gat_d"), rule("Cnt_e") - rule("Cnt_d"),
                      spacing - rule("Cnt_c") - rule("Cnt_d") + via_height_cap)
    row_a = _up(row_a, grid)
    row_b = row_a + max(pad_poly + rule("Gat_b"), size + 2 * via_height_cap + spacing)

    # footer clock pad and clock riser on the left
    footer_gates = n_strip.gates[:s.footer_fingers]
    clock_x = _track(kit, (footer_gates[0][1] + footer_gates[0][2]) // 2)
    bar_low = top + rule("Gat_c")
    cell.rect("GatPoly.drawing", footer_gates[0][1], bar_low, footer_gates[-1][2],
              bar_low + rule("Gat_a"), net="CLK")
    clock_pad = max(bar_low, top + rule("Cnt_e") - rule("Cnt_d"))
    _, clock_contact, footer_clock_metal = poly_pad(cell, "CLK", clock_x, clock_pad)
    if clock_contact.y0 - cap - (top_row[1]) < spacing:
        raise FloorplanError(f"{name}: footer clock contact is too close to the F strap")

    pads = {}
    clock_right = max(footer_clock_metal.x1, clock_x + pin_width // 2)
    for index, (gate, x0, x1) in enumerate(network_gates):
        middle = (x0 + x1) // 2 // grid * grid
        low = row_a if index % 2 == 0 else row_b
        cell.rect("GatPoly.drawing", x0, top, x1, low + pad_poly // 2, net=gate.net)
        _, contact, _ = poly_pad(cell, gate.net, middle, low, metal=False)
        pad_left = max(middle - pad_half, clock_right + spacing)
        pads[gate.net] = cell.rect("Metal1.drawing", pad_left, contact.y0 - via_height_cap,
                                   middle + pad_half, contact.y1 + via_height_cap, net=gate.net)
        if contact.x0 - cap < pad_left:
            raise FloorplanError(f"{name}: pad of {gate.net} is squeezed by the clock riser")

    # D riser, precharge and keeper
    last_pad = max(p.x1 for p in pads.values())
    riser = _up(max(last_pad + spacing + size // 2, f_last[0][2] + cap + spacing + size // 2), grid)
    precharge = strip(cell, "p", riser - size // 2 - rule("Cnt_c"), s.precharge_width,
                      [Diffusion("D"), Gate("MPRE", "CLK", s.precharge_length), Diffusion("VDD")])
    p_top = precharge.y1
    d_column = column(cell, "D", precharge.diffusions[0][3])
    cell.rect("Metal1.drawing", d_boxes[0][0] - cap, top_row[0], riser + size // 2, top_row[1], net="D")
    cell.rect("Metal1.drawing", riser - size // 2, top_row[0], riser + size // 2, d_column.y0, net="D")
    vdd_columns = [column(cell, "VDD", precharge.diffusions[1][3])]

    keeper = strip(cell, "p", precharge.x1 + rule("Act_b"), s.keeper_width,
                   [Diffusion("VDD"), Gate("MKEEP", "X", s.keeper_length), Diffusion("D")])
    vdd_columns.append(column(cell, "VDD", keeper.diffusions[0][3]))
    keeper_d = column(cell, "D", keeper.diffusions[1][3])

    # precharge clock pad above the device
    gate_x0, gate_x1 = precharge.gate("MPRE")
    pad_metal_half = size // 2 + cap
    clock_pad_x = (vdd_columns[0].x0 - spacing - pad_metal_half) // grid * grid
    clock_pad_low = p_top + max(rule("Gat_d"), rule("Cnt_e") - rule("Cnt_d"),
                                d_column.y1 - p_top + spacing - rule("Cnt_d"))
    clock_pad_low = _up(clock_pad_low, grid)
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
    d_pad_x = _up(keeper_x1 + rule("Gat_b") + pad_poly // 2, grid)
    output_left = max(keeper.x1 + rule("Act_b"),
                      d_pad_x + pad_metal_half + spacing - (rule("Cnt_c") + size // 2 - pin_width // 2))
    x_offset = rule("Cnt_c") + size // 2
    output_left = _track(kit, output_left + x_offset, upward=True) - x_offset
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

    # output column and its pin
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

    # keeper gate to X at the n-band level
    keeper_middle = (keeper_x0 + keeper_x1) // 2 // grid * grid
    x_pad_low = n_strip.y0
    _, _, x_pad = poly_pad(cell, "X", keeper_middle, x_pad_low)
    cell.rect("GatPoly.drawing", keeper_x0, x_pad_low, keeper_x1, keeper.y0, net="X")
    cell.rect("Metal1.drawing", x_pad.x0, x_pad.y0, x_column.x1, x_pad.y1, net="X")
    if x_pad.x0 - (riser + size // 2) < spacing:
        raise FloorplanError(f"{name}: keeper's X contact is too close to the D riser")

    # supplies
    for vdd in vdd_columns:
        cell.rect("Metal1.drawing", vdd.x0, vdd.y1, vdd.x1, vdd_bottom, net="VDD")

    # clock line over the network
    clock_riser = cell.rect("Metal1.drawing", clock_x - pin_width // 2, clock_contact.y0 - cap,
                            clock_x + pin_width // 2, clock_metal.y1, net="CLK")
    cell.rect("Metal1.drawing", clock_riser.x0, clock_metal.y0, clock_metal.x1, clock_metal.y1, net="CLK")

    # pins
    for index in range(s.fan_in):
        pin(cell, f"A{index}", pads[f"A{index}"], "INPUT")
    pin(cell, "CLK", clock_riser, "INPUT")
    pin(cell, "X", x_column, "OUTPUT")
    add_supply_ports(cell)

    # frame
    close(cell)
    assign_tracks(cell)
    return cell
