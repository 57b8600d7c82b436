"""Footed domino OR gate: footer and network in one n-strip, the p-devices and output stage to its right."""

from .domino import (FloorplanError, Measures, clock_line, input_pads, network, precharge_keeper_output,
                     strap_rows, track, up)
from .frame import add_supply_ports, close
from .mos import Diffusion, Gate, poly_pad, strip
from .pins import assign_tracks, pin
from .shapes import Cell


def footed(kit, sizing, name):
    s = sizing
    rule = kit.rule
    m = Measures.of(kit)
    grid, cap, spacing, pin_width = m.grid, m.cap, m.spacing, m.pin_width
    cell = Cell(kit, name)

    # footer and network strip, footer fingers drawn leftwards from the network's first F
    footer = []
    for finger in range(s.footer_fingers):
        source = Diffusion("VSS", "bottom") if finger % 2 == 0 else Diffusion("F", "top")
        footer = [source, Gate(f"MFOOT.{finger}", "CLK", s.network_length)] + footer
    items = network(s.fan_in, s.network_length, "F", "ends")
    if items[-1].net != "F":
        raise FloorplanError(f"{name}: fan-in {s.fan_in} is odd, the network must end in F")
    left = up(rule("Act_b") // 2, grid)
    n_strip = strip(cell, "n", left, s.network_width, footer + items)
    top = n_strip.y1
    first_network = s.footer_fingers
    diffusions = n_strip.diffusions

    # strap F and D
    bottom_row, top_row = strap_rows(kit, n_strip, name, "F")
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
    first_d = next(boxes for item, _, _, boxes in diffusions[first_network:] if item.net == "D")

    # footer clock pad and clock riser on the left
    footer_gates = n_strip.gates[:s.footer_fingers]
    clock_x = track(kit, (footer_gates[0][1] + footer_gates[0][2]) // 2)
    bar_low = top + rule("Gat_c")
    cell.rect("GatPoly.drawing", footer_gates[0][1], bar_low, footer_gates[-1][2],
              bar_low + rule("Gat_a"), net="CLK")
    clock_pad = max(bar_low, top + rule("Cnt_e") - rule("Cnt_d"))
    _, clock_contact, footer_clock_metal = poly_pad(cell, "CLK", clock_x, clock_pad)
    if clock_contact.y0 - cap - (top_row[1]) < spacing:
        raise FloorplanError(f"{name}: footer clock contact is too close to the F strap")

    # input pads, even inputs on the lower row
    clock_right = max(footer_clock_metal.x1, clock_x + pin_width // 2)
    pads = input_pads(cell, n_strip.gates[s.footer_fingers:], top, clock_right, name)

    # precharge, keeper and output stage
    stage = precharge_keeper_output(cell, s, name, top_row, first_d, f_last,
                                    max(p.x1 for p in pads.values()), n_strip.y0)

    # clock line over the network
    clock_riser = cell.rect("Metal1.drawing", clock_x - pin_width // 2, clock_contact.y0 - cap,
                            clock_x + pin_width // 2, stage.clock_metal.y1, net="CLK")
    clock_line(cell, clock_riser.x0, stage.clock_metal)

    # pins
    for index in range(s.fan_in):
        pin(cell, f"A{index}", pads[f"A{index}"], "INPUT")
    pin(cell, "CLK", clock_riser, "INPUT")
    pin(cell, "X", stage.x_column, "OUTPUT")
    add_supply_ports(cell)

    # frame
    close(cell)
    assign_tracks(cell)
    return cell
