"""Diode-footed domino OR gate: clock inverter and footer devices left of the network, the
precharge, keeper and output stage right of it as in the footed gate."""

from .domino import (FloorplanError, Measures, clock_line, input_pads, network, pad_span,
                     precharge_keeper_output, strap_rows, up)
from .frame import SLICE, add_supply_ports, close
from .mos import Diffusion, Gate, column, device_of, fingers, poly_pad, strip
from .pins import assign_tracks, pin
from .shapes import Cell


def diode(kit, sizing, name):
    s = sizing
    rule = kit.rule
    m = Measures.of(kit)
    grid, size, cap, spacing, pad_poly = m.grid, m.size, m.cap, m.spacing, m.pad_poly
    line = rule("M1_a")
    length = s.network_length
    cell = Cell(kit, name)
    n_low, n_high = SLICE["n_band"]

    # levels over the footer
    # The footer's fingers hang from the top of the n-band with one contact each. Under them
    # runs the network's source row, above them two F strap levels, CLKB in poly, and the D
    # line over the input pads.
    contact_row = (n_high - rule("Cnt_c") - size, n_high - rule("Cnt_c"))
    bottom_row = (n_low + rule("Cnt_c"), n_low + rule("Cnt_c") + size)
    if contact_row[0] - cap - bottom_row[1] < spacing:
        raise FloorplanError(f"{name}: no room for a strap under the footer's contacts (M1_b)")
    bar = (n_high + rule("Gat_c"), n_high + rule("Gat_c") + rule("Gat_a"))
    level_1 = (contact_row[1] + 2 * cap + spacing, contact_row[1] + 2 * cap + spacing + size)
    bar_pad_low = level_1[0] - rule("Cnt_d")
    if bar_pad_low > bar[0] or bar_pad_low + pad_poly < bar[1]:
        raise FloorplanError(f"{name}: gate bar pads do not cover the bars")
    level_2 = (level_1[1] + cap + spacing, level_1[1] + cap + spacing + line)
    clock_b_line = (bar_pad_low + pad_poly + rule("Gat_b"),
                    bar_pad_low + pad_poly + rule("Gat_b") + rule("Gat_a"))
    clock_b_pad_low = clock_b_line[0]
    pads_low, pads_high = pad_span(kit, n_low + s.network_width)
    d_line = (max(pads_high, level_2[1]) + spacing, max(pads_high, level_2[1]) + spacing + line)

    # footer strips, inverter first
    left = up(max(rule("Act_b") // 2, rule("pSD_c") - SLICE["psd_beyond"]), grid)
    strips = [[Diffusion("CLKB", "top"), Gate("MCN", "CLK", length, s.clock_n_width), Diffusion("VSS", "top")]]
    if s.footer_fingers % 2 == 0:
        strips.append([Diffusion("F", "top")])
    fingers(strips[-1], "MFOOT", "CLK", length, s.footer_width, s.footer_fingers, ("VSS", "F"), "top")
    fingers(strips[-1], "MMIR", "S", length, s.mirror_width, s.mirror_fingers, ("F", "D"), "top")
    if strips[-1][-1].net == "D":
        strips.append([Diffusion("F", "top")])
    fingers(strips[-1], "MDIODE", "S", length, s.diode_width, s.diode_fingers, ("F", "S"), "top")
    fingers(strips[-1], "MSD", "CLKB", length, s.discharge_width, 1, ("F", "S"), "top")
    placed = []
    x = left
    for items in strips:
        placed.append(strip(cell, "n", x, s.footer_width, items, align="top"))
        x = placed[-1].x1 + rule("Act_b")
    diffusions = [d for p in placed for d in p.diffusions]
    gates = [g for p in placed for g in p.gates]
    neighbours = []
    for p in placed:
        for index, diffusion in enumerate(p.diffusions):
            near = [p.gates[k][0] for k in (index - 1, index) if 0 <= k < len(p.gates)]
            neighbours.append((diffusion, {device_of(g) for g in near}))

    # MCP above MCN
    clock_p = strip(cell, "p", left, s.clock_p_width,
                    [Diffusion("CLKB", "top"), Gate("MCP", "CLK", length), Diffusion("VDD", "top")],
                    align="top")

    # network and its straps
    n_strip = strip(cell, "n", x, s.network_width, network(s.fan_in, s.network_length, "S", "bottom"))
    if n_strip.diffusions[-1][0].net != "S":
        raise FloorplanError(f"{name}: fan-in {s.fan_in} is odd, the network must end in S")
    net_bottom, top_row = strap_rows(kit, n_strip, name, "S")
    if net_bottom != bottom_row:
        raise FloorplanError(f"{name}: the network's source row is off the footer's strap")
    first_d = next(boxes for item, _, _, boxes in n_strip.diffusions if item.net == "D")
    last_s = n_strip.diffusions[-1][3]

    # footer diffusions to nets
    foot_f = [boxes[0] for (item, _, _, boxes), near in neighbours if item.net == "F" and "MFOOT" in near]
    mirror_f = [boxes[0] for (item, _, _, boxes), near in neighbours if item.net == "F" and "MMIR" in near]
    diode_f = [boxes[0] for (item, _, _, boxes), near in neighbours
               if item.net == "F" and near & {"MDIODE", "MSD"}]
    sources = [boxes[0] for item, _, _, boxes in diffusions if item.net == "S"]
    drains = [boxes[0] for item, _, _, boxes in diffusions if item.net == "D"]
    for item, _, _, boxes in diffusions:
        box = boxes[0]
        if item.net == "VSS":
            cell.rect("Metal1.drawing", box[0] - cap, 0, box[2] + cap, box[3], net="VSS")
        elif item.net == "S":
            cell.rect("Metal1.drawing", box[0], bottom_row[0], box[2], box[3] + cap, net="S")
    link = [foot_f[-1], diode_f[0]]
    for box in link + mirror_f:
        cell.rect("Metal1.drawing", box[0], bottom_row[0], box[2], box[3] + cap, net="F")
    cell.rect("Metal1.drawing", link[0][0], bottom_row[0], link[1][2], bottom_row[1], net="F")
    cell.rect("Metal1.drawing", sources[0][0], bottom_row[0], last_s[0][2] + cap, bottom_row[1], net="S")

    # F over foot and diode
    for boxes, level in ((foot_f, level_1), (diode_f, level_2)):
        if len(boxes) < 2:
            continue
        for box in boxes:
            cell.rect("Metal1.drawing", box[0], box[1] - cap, box[2], level[1], net="F")
        cell.rect("Metal1.drawing", boxes[0][0], level[0], boxes[-1][2], level[1], net="F")

    # gate bars
    clocked = [g for g in gates if device_of(g[0]) in ("MCN", "MFOOT")]
    mirrored = [g for g in gates if device_of(g[0]) in ("MMIR", "MDIODE")]
    cell.rect("GatPoly.drawing", clocked[0][1], bar[0], clocked[-1][2], bar[1], net="CLK")

    # diode gate contact
    first_diode = next(g for g in gates if device_of(g[0]) == "MDIODE")
    after = gates[gates.index(first_diode) + 1]
    s_pad_x = (after[1] - rule("Gat_b") - pad_poly // 2) // grid * grid
    s_box = next(b for b in sources if b[0] > first_diode[2])
    _, _, s_pad = poly_pad(cell, "S", s_pad_x, bar_pad_low, metal_width=size, metal_height=size + 2 * cap)
    cell.rect("Metal1.drawing", s_box[0], s_box[3], s_box[2], s_pad.y1, net="S")
    cell.rect("Metal1.drawing", s_pad.x0, level_1[0], s_box[2], level_1[1], net="S")
    if s_pad.x0 - max(b[2] for b in diode_f + foot_f if b[2] < s_pad.x0) < spacing:
        raise FloorplanError(f"{name}: the diode's gate contact is too close to an F column")
    cell.rect("GatPoly.drawing", mirrored[0][1], bar[0], max(mirrored[-1][2], s_pad_x + pad_poly // 2),
              bar[1], net="S")

    # CLKB to the discharge gate
    # CLKB runs in poly because the mirror's D columns and the F straps cross every Metal1
    # track between the inverter and MSD. It only charges MSD's gate, so its resistance is harmless.
    clock_b_box = placed[0].diffusions[0][3][0]
    clock_b_x = (clock_b_box[0] + clock_b_box[2]) // 2
    clock_b_top = clock_p.diffusions[0][3][0]
    clock_b = cell.rect("Metal1.drawing", clock_b_box[0], clock_b_box[1] - cap, clock_b_box[2],
                        clock_b_top[3] + cap, net="CLKB")
    poly_pad(cell, "CLKB", clock_b_x, clock_b_pad_low, metal=False)
    discharge = next(g for g in gates if device_of(g[0]) == "MSD")
    cell.rect("GatPoly.drawing", clock_b_x, clock_b_line[0], discharge[2], clock_b_line[1], net="CLKB")
    cell.rect("GatPoly.drawing", discharge[1], n_high, discharge[2], clock_b_line[1], net="CLKB")

    # clock bar to MCP's gate
    clock_x = clock_b.x1 + spacing + size // 2
    if clock_x + size // 2 + spacing > foot_f[0][0]:
        raise FloorplanError(f"{name}: no room for the clock contact between CLKB and F")
    next_gate = next(g for g in clocked if g[1] > clock_x)
    if next_gate[1] - (clock_x + pad_poly // 2) < rule("Gat_b"):
        raise FloorplanError(f"{name}: the clock contact's pad is too close to {next_gate[0].device}")
    _, _, bar_metal = poly_pad(cell, "CLK", clock_x, bar_pad_low, metal_width=size,
                               metal_height=size + 2 * cap)
    gate_x0 = clock_p.gate("MCP")[0]
    p_pad_x = clock_b_x + pad_poly // 2 + rule("Gat_b") + pad_poly // 2
    p_pad_low = clock_p.y0 - rule("Gat_d") - pad_poly
    stub_low = p_pad_low + pad_poly - rule("Gat_a")
    if stub_low - (clock_b_pad_low + pad_poly) < rule("Gat_b"):
        raise FloorplanError(f"{name}: clock p-device width {s.clock_p_width} nm leaves no room "
                             "for its gate contact above CLKB's")
    _, _, p_pad = poly_pad(cell, "CLK", p_pad_x, p_pad_low)
    cell.rect("GatPoly.drawing", gate_x0, stub_low, p_pad_x, p_pad_low + pad_poly, net="CLK")
    cell.rect("Metal1.drawing", clock_x - size // 2, bar_metal.y0, clock_x + size // 2, p_pad.y1, net="CLK")
    vdd = column(cell, "VDD", clock_p.diffusions[1][3])
    cell.rect("Metal1.drawing", vdd.x0, vdd.y1, vdd.x1, SLICE["vdd_rail"][0], net="VDD")

    # CLK pin
    # The pin runs a track pitch past the first place a Via1 fits, so some Metal2 track
    # always lands on it.
    _, pitch, _ = kit.tracks("Metal2")
    pin_low = (p_pad.y0 + p_pad.y1) // 2 - m.pin_width // 2
    jog = max(vdd.x1 + spacing, p_pad.x0 + pitch + rule("V1_a") + 2 * rule("V1_c1") - line)
    if jog + line + spacing > drains[0][0]:
        raise FloorplanError(f"{name}: the CLK pin runs into the mirror's drains")
    clock_pin = cell.rect("Metal1.drawing", p_pad.x0, pin_low, jog + line, pin_low + m.pin_width, net="CLK")
    if vdd.y0 - clock_pin.y1 < spacing and clock_pin.x0 < vdd.x1 and vdd.x0 < clock_pin.x1:
        raise FloorplanError(f"{name}: clock p-device width {s.clock_p_width} nm brings the CLK pin "
                             "closer than M1_b to the clock p-device's VDD column")

    # input pads
    left_metal = max(sh.x1 for sh in cell.on("Metal1.drawing")
                     if sh.x0 < n_strip.diffusions[0][1] and sh.y1 > pads_low and sh.y0 < pads_high)
    pads = input_pads(cell, n_strip.gates, n_strip.y1, left_metal, name)

    # precharge, keeper and output stage
    # The CLK line over the network runs as high as its contact's pad may stand under the VDD
    # rail, away from the D line: CLK's rise lifts D through their coupling, and the weak keeper
    # takes nanoseconds to pull D back to VDD, so the read would depend on how long CLK had been
    # high before the input rose.
    clock_floor = max(d_line[1] + spacing,
                      (SLICE["vdd_rail"][0] - rule("M1_e") - size) // grid * grid)
    stage = precharge_keeper_output(cell, s, name, top_row, first_d, last_s,
                                    max(p.x1 for p in pads.values()), n_low, clock_floor,
                                    shared=True)

    # D line to the mirror
    for box in drains:
        cell.rect("Metal1.drawing", box[0], box[1] - cap, box[2], d_line[1], net="D")
    cell.rect("Metal1.drawing", drains[0][0], d_line[0], stage.riser + size // 2, d_line[1], net="D")

    # clock line over the network
    cell.rect("Metal1.drawing", jog, pin_low, jog + line, stage.clock_metal.y1, net="CLK")
    clock_line(cell, jog, stage.clock_metal)

    # pins
    for index in range(s.fan_in):
        pin(cell, f"A{index}", pads[f"A{index}"], "INPUT")
    pin(cell, "CLK", clock_pin, "INPUT")
    pin(cell, "X", stage.x_column, "OUTPUT")
    add_supply_ports(cell)

    # frame
    close(cell)
    assign_tracks(cell)
    return cell

