"""Low-swing OR gate: p-devices on a raised row between an X line and a CLK line in poly."""

from .domino import FloorplanError, Measures, input_pads, pad_rows, track, up
from .frame import SLICE, add_supply_ports, close
from .mos import Diffusion, Gate, column, contact_rows, poly_pad, strip
from .pins import assign_tracks, pin
from .shapes import Cell


def _chain(kit, specs, width):
    """Strip items from (net, contacts) diffusions and Gate items, giving a diffusion a pad of
    its own where a finger beside it is too narrow for a contact."""
    contact = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    items = []
    for index, spec in enumerate(specs):
        if isinstance(spec, Gate):
            items.append(spec)
            continue
        net, contacts, gap = (spec + (0,))[:3]
        beside = [specs[k].width or width for k in (index - 1, index + 1) if 0 <= k < len(specs)]
        pad = max(beside + [contact]) if min(beside) < contact else None
        items.append(Diffusion(net, contacts, pad, gap))
    return items


def _vss(cell, boxes):
    cap = cell.kit.rule("M1_c1")
    box = boxes[0]
    return cell.rect("Metal1.drawing", box[0] - cap, 0, box[2] + cap, box[3], net="VSS")


def _vdd(cell, boxes):
    vdd = column(cell, "VDD", boxes)
    cell.rect("Metal1.drawing", vdd.x0, vdd.y1, vdd.x1, SLICE["vdd_rail"][0], net="VDD")
    return vdd


def _vdd_column_right(placed):
    return max(box[2] for item, _, _, boxes in placed.diffusions if item.net == "VDD" for box in boxes)


def _diffusion(placed, net, nth=0):
    return [boxes for item, _, _, boxes in placed.diffusions if item.net == net][nth]


def lowswing(kit, sizing, name):
    s = sizing
    rule = kit.rule
    m = Measures.of(kit)
    grid, size, cap, spacing, pad_poly = m.grid, m.size, m.cap, m.spacing, m.pad_poly
    half = pad_poly // 2
    poly = rule("Gat_a")
    length = s.network_length
    contact = size + 2 * rule("Cnt_c")
    n_low, n_high = SLICE["n_band"]
    vdd_bottom = SLICE["vdd_rail"][0]
    cell = Cell(kit, name)

    # levels
    # X runs in poly just above the input pads and CLK in poly just under the well tie. The
    # p-devices sit between the two lines, which pass the network, the D riser and every VDD
    # column without a metal crossing.
    top = n_low + s.network_width
    _, row_b = pad_rows(kit, top)
    x_line = (row_b + pad_poly + rule("Gat_b"), row_b + pad_poly + rule("Gat_b") + poly)
    p_base = x_line[1] + rule("Gat_b") + rule("Gat_c")
    kbias_stub = (p_base + s.keeper_width + rule("Gat_d"), p_base + s.keeper_width + rule("Gat_d") + poly)
    lifted = max(s.keeper_width, s.keeper_switch_width, s.e_hold_width, contact)
    clock_low = max(kbias_stub[1], p_base + lifted + rule("Gat_c")) + rule("Gat_b")
    clock_line = (clock_low, clock_low + poly)
    if clock_line[1] > SLICE["well_tie"][0] - rule("Gat_d"):
        raise FloorplanError(f"{name}: keeper width {s.keeper_width} nm leaves no room for the CLK "
                             "line under the well tie (Gat_b, Gat_d)")
    for label, width in (("precharge", s.precharge_width), ("clock p-device", s.clock_p_width),
                         ("E precharge", s.e_precharge_width)):
        if not width:
            continue
        if p_base + width + rule("Gat_d") > clock_line[0]:
            raise FloorplanError(f"{name}: {label} width {width} nm runs into the CLK line (Gat_d)")

    # clock inverter at the left edge
    left = up(max(rule("Act_b") // 2, rule("pSD_c") - SLICE["psd_beyond"]), grid)
    clock_n = strip(cell, "n", left, s.clock_n_width,
                    [Diffusion("CLKB"), Gate("MCN", "CLK", length), Diffusion("VSS")])
    clock_p = strip(cell, "p", left, s.clock_p_width,
                    [Diffusion("CLKB"), Gate("MCP", "CLK", length), Diffusion("VDD")], base=p_base)
    mcn = clock_n.gate("MCN")
    _vss(cell, _diffusion(clock_n, "VSS"))
    _vdd(cell, _diffusion(clock_p, "VDD"))
    cell.rect("GatPoly.drawing", mcn[0], clock_n.y1 + rule("Gat_c"), mcn[1], clock_p.y0 - rule("Gat_c"),
              net="CLK")
    clock_b = column(cell, "CLKB", _diffusion(clock_n, "CLKB") + _diffusion(clock_p, "CLKB"))

    # n-strip plan
    # MD2 and MD1 share a gate bar; MD1 drains into the network's first F and MF's drain is its
    # last. The footer's source is pushed right when MF is too short to hold the D and F risers
    # and its own E contact.
    clock_b_x = up(mcn[1] + rule("Gat_b") + half, grid)
    x_left = up(max(clock_b_x + half + cap + spacing - rule("Cnt_c"), clock_n.x1 + rule("Act_b")), grid)
    specs = [("X", "full"), Gate("MD2", "CLKB", length, s.output_discharge_width),
             ("VSS", "bottom"), Gate("MD1", "CLKB", length, s.discharge_width), ("F", "bottom")]
    for index in range(s.fan_in):
        specs.append(Gate(f"MN{index}", f"A{index}", s.network_length))
        specs.append(("D", "top") if index % 2 == 0 else ("F", "bottom"))
    if specs[-1][0] != "F":
        raise FloorplanError(f"{name}: fan-in {s.fan_in} is odd, the network must end in F")
    footer_drain = len(specs) - 1
    specs.append(Gate("MF", "E", s.footer_length, s.footer_width))
    specs.append(("VSS", "bottom"))
    for finger in range(s.pulldown_fingers):
        specs.append(Gate(f"ME.{finger}", "F", length, s.pulldown_width))
        specs.append(("E", "top") if finger % 2 == 0 else ("VSS", "bottom"))
    # ME2 shares ME's last drain when ME ends in E, and has a strip of its own otherwise. Its
    # drain comes first either way, so that its X strap leaves to the right, away from the E riser.
    clear_specs = [Gate("ME2", "X", s.e_clear_length, s.e_clear_width), ("VSS", "full")]
    shared_clear = s.e_clear_width > 0 and specs[-1][0] == "E"
    if shared_clear:
        specs += clear_specs

    def n_strip(target, gap):
        plan = list(specs)
        plan[footer_drain] = plan[footer_drain] + (gap,)
        return strip(target, "n", x_left, s.network_width, _chain(kit, plan, s.network_width))

    dry = n_strip(Cell(kit, name), 0)
    network = [g for g in dry.gates if g[0].device.startswith("MN")]
    gate_pitch = network[1][1] - network[0][1]
    pad_half = (2 * gate_pitch - spacing) // 2 // grid * grid
    last_pad = max((x0 + x1) // 2 // grid * grid + pad_half for _, x0, x1 in network)
    last_f = _diffusion(dry, "F", -1)[0]

    # risers over the footer
    # The D riser, then the F riser, then MF's own E contact, left to right. A short MF is moved
    # right, over a longer neck of its drain, until its gate holds the E contact.
    riser = up(max(last_pad + spacing + size // 2, last_f[2] + cap + spacing + size // 2), grid)
    f_x = riser + size + spacing
    e_x = up(f_x + pad_poly + rule("Gat_b"), grid)
    e_reach = max(half, size // 2 + rule("Cnt_e") - rule("Gat_d"))
    if s.footer_length < e_reach + half:
        raise FloorplanError(f"{name}: footer length {s.footer_length} nm is too short for its E contact "
                             "(Cnt_d, Cnt_e)")
    mf = dry.gate("MF")
    gap = max(0, e_x + e_reach - mf[1])
    n_main = n_strip(cell, gap)
    mf = n_main.gate("MF")
    pulldown = [g for g in n_main.gates if g[0].device.startswith("ME.")]
    clear = None
    if shared_clear:
        clear = n_main
    elif s.e_clear_width:
        clear = strip(cell, "n", n_main.x1 + rule("Act_b"), s.e_clear_width,
                      _chain(kit, [("E", "full")] + clear_specs, s.e_clear_width))

    # p-row: keeper and precharge on the D riser
    keeper_specs = [("VDD", "full"), Gate("MK1", "KBIAS", s.keeper_length, s.keeper_width), ("K", "none"),
                    Gate("MK2", "X", length, s.keeper_switch_width), ("D", "full"),
                    Gate("MPRE", "CLK", s.precharge_length, s.precharge_width), ("VDD", "full")]
    keeper_items = _chain(kit, keeper_specs, s.keeper_width)
    dry_keeper = strip(Cell(kit, name), "p", 0, s.keeper_width, keeper_items, base=p_base)
    keeper_x = riser - size // 2 - _diffusion(dry_keeper, "D")[0][0]
    keeper = strip(cell, "p", keeper_x, s.keeper_width, keeper_items, base=p_base)

    # D contact for MOP, just past ME
    # D passes under the E column of MEH and MEP in poly, at the height of the F bar, because
    # the X line takes the only other lane under the p-row. The contact therefore sits Gat_b
    # past ME's last gate, and the E column is kept M1_b right of its metal.
    d_x = up(pulldown[-1][2] + rule("Gat_b") + half, grid)
    d_right = d_x + size // 2 + cap

    # MEH and MEP, E between them, or MEH alone where E is precharged by MEN instead
    hold_specs = [("VREF", "full"), Gate("MEH", "X", s.e_hold_length, s.e_hold_width), ("E", "bottom")]
    hold_width = s.e_hold_width
    if s.e_precharge_width:
        hold_specs += [Gate("MEP", "CLK", length, s.e_precharge_width), ("VREF", "full")]
        hold_width = s.e_precharge_width
    hold_items = _chain(kit, hold_specs, hold_width)
    dry_hold = strip(Cell(kit, name), "p", 0, hold_width, hold_items, base=p_base)
    hold_x = max(keeper.x1 + rule("Act_b"), d_right + spacing - _diffusion(dry_hold, "E")[0][0])
    hold = strip(cell, "p", hold_x, hold_width, hold_items, base=p_base)

    # output inverter at the right edge
    # MOP stands Gat_d above the D lane, which runs Gat_b above MON's E contact, and high enough
    # that its VDD contacts clear the X crossing underneath.
    e_bus = (n_high + rule("Cnt_e"), n_high + rule("Cnt_e") + size)
    x_cross = (e_bus[1] + spacing, e_bus[1] + spacing + size)
    e_out_low = e_bus[0] - rule("Cnt_d")
    d_lane = (e_out_low + pad_poly + rule("Gat_b"), e_out_low + pad_poly + rule("Gat_b") + poly)
    d_pad_low = x_line[0] - rule("Gat_b") - pad_poly
    if not d_pad_low <= d_lane[0] < d_lane[1] <= d_pad_low + pad_poly:
        raise FloorplanError(f"{name}: MOP's D lane misses its contact between MON's E contact and the "
                             "X line (Gat_b)")
    first_row = contact_rows(kit, 0, s.output_p_width, "full")[0][0]
    pull_base = up(max(d_lane[1] + rule("Gat_d"), x_cross[1] + spacing + cap - first_row), grid)
    if pull_base + s.output_p_width > SLICE["p_band"][1]:
        raise FloorplanError(f"{name}: MOP width {s.output_p_width} nm leaves the p-band over the D lane "
                             "and the X crossing (Gat_d, M1_b)")
    out_x = max(hold.x1, n_main.x1, clear.x1 if clear is not None else 0) + rule("Act_b")
    pull_specs = [("X", "full")]
    for finger in range(s.output_p_fingers):
        pull_specs += [Gate(f"MOP.{finger}", "D", s.output_length, s.output_p_width),
                       ("VDD", "full") if finger % 2 == 0 else ("X", "full")]
    # The X pin runs from the E column of the hold strip to MOP's first X column, and must span
    # a Metal2 track with a Via1 on it, which a short hold strip (no MEP) may not leave.
    _, pitch, _ = kit.tracks("Metal2")
    dry_up = strip(Cell(kit, name), "p", 0, s.output_p_width, _chain(kit, pull_specs, s.output_p_width),
                   base=pull_base)
    first_x = _diffusion(dry_up, "X")[0][2]
    hold_right = _diffusion(hold, "E")[0][2]
    out_x = max(out_x, up(hold_right + spacing + pitch + rule("V1_a") + 2 * rule("V1_c1") - first_x, grid))
    pull_up = strip(cell, "p", out_x, s.output_p_width, _chain(kit, pull_specs, s.output_p_width),
                    base=pull_base)
    # With MEN, MON's drain comes first, so that its source side leaves room for MEN's E contact.
    out_specs = [("VSS", "full"), Gate("MON", "E", s.output_n_length, s.output_n_width), ("X", "full")]
    n_out_x = out_x
    if s.e_precharge_n_width:
        out_specs.reverse()
        # MON's E pad then sits left of its X column, and keeps Gat_b from ME2's X pad.
        if clear is not None:
            clear_gate = clear.gate("ME2")
            clear_drain = [boxes[0] for item, _, _, boxes in clear.diffusions if item.net == "E"][-1]
            clear_pad = up(max(clear_drain[2] + cap + spacing + size // 2 + cap,
                               (clear_gate[0] + clear_gate[1]) // 2), grid) + half
            dry_out = strip(Cell(kit, name), "n", 0, s.output_n_width, _chain(kit, out_specs, s.output_n_width))
            pad_offset = _diffusion(dry_out, "X")[0][0] - spacing - (size + 2 * cap) // 2 - half
            n_out_x = up(max(out_x, clear_pad + rule("Gat_b") - pad_offset), grid)
    pull_down = strip(cell, "n", n_out_x, s.output_n_width, _chain(kit, out_specs, s.output_n_width))
    mon = pull_down.gate("MON")

    # MEN at the right edge: E precharged from VDD through an n-device on D. Its VDD column rises
    # M1_b right of MOP's last X column, past the end of the X crossing.
    charge = None
    if s.e_precharge_n_width:
        charge_items = _chain(kit, [("E", "full"), Gate("MEN", "D", s.e_precharge_n_length, s.e_precharge_n_width),
                                    ("VDD", "full")], s.e_precharge_n_width)
        dry_charge = strip(Cell(kit, name), "n", 0, s.e_precharge_n_width, charge_items)
        up_right = max(box[2] for item, _, _, boxes in pull_up.diffusions if item.net == "X" for box in boxes)
        charge_x = up(max(pull_down.x1 + rule("Act_b"),
                          up_right + 2 * cap + spacing - _diffusion(dry_charge, "VDD")[0][0]), grid)
        charge = strip(cell, "n", charge_x, s.e_precharge_n_width, charge_items)

    # straps over the network
    bottom_row = (n_low + rule("Cnt_c"), n_low + rule("Cnt_c") + size)
    top_row = (top - rule("Cnt_c") - size, top - rule("Cnt_c"))
    if top_row[0] - bottom_row[1] < spacing:
        raise FloorplanError(f"{name}: network width {s.network_width} nm leaves no room for the D and F "
                             "straps over the strip (M1_b)")
    first_d = _diffusion(n_main, "D")[0]
    first_f = _diffusion(n_main, "F")[0]
    cell.rect("Metal1.drawing", first_d[0] - cap, top_row[0], riser + size // 2, top_row[1], net="D")
    cell.rect("Metal1.drawing", first_f[0] - cap, bottom_row[0], f_x + size // 2, bottom_row[1], net="F")
    n_placed = n_main.diffusions + pull_down.diffusions
    if clear is not None and not shared_clear:
        n_placed += clear.diffusions
    if charge is not None:
        _vdd(cell, _diffusion(charge, "VDD"))
    for item, _, _, boxes in n_placed:
        if item.net == "VSS":
            _vss(cell, boxes)
    for item, _, _, boxes in keeper.diffusions + pull_up.diffusions:
        if item.net == "VDD":
            _vdd(cell, boxes)

    # D riser
    d_top = _diffusion(keeper, "D")[-1]
    cell.rect("Metal1.drawing", riser - size // 2, top_row[0], riser + size // 2, d_top[3] + cap, net="D")

    # F riser, F pad and the bar over ME's gates
    # The pad sits Gat_b above MF's gate and the bar Gat_b above MF's E pad, so that the bar
    # crosses the footer in poly.
    mf_top = n_low + s.footer_width + rule("Gat_c")
    e_low = max(top_row[0], n_low + s.footer_width + rule("Cnt_e"))
    e_pad_low = e_low - rule("Cnt_d")
    f_pad_low = mf_top + rule("Gat_b")
    bar_low = max(n_high + rule("Gat_d"), e_pad_low + pad_poly + rule("Gat_b"))
    _, _, f_metal = poly_pad(cell, "F", f_x, f_pad_low, metal_width=size, metal_height=size + 2 * cap)
    cell.rect("Metal1.drawing", f_x - size // 2, bottom_row[0], f_x + size // 2, f_metal.y1, net="F")
    cell.rect("GatPoly.drawing", f_x - half, f_pad_low, f_x + half, bar_low + poly, net="F")
    cell.rect("GatPoly.drawing", f_x - half, bar_low, pulldown[-1][2], bar_low + poly, net="F")
    for _, x0, x1 in pulldown:
        cell.rect("GatPoly.drawing", x0, n_low + s.pulldown_width, x1, bar_low + poly, net="F")

    # E on MF's gate, along ME's drains and on to the output
    _, _, e_metal = poly_pad(cell, "E", e_x, e_pad_low)
    cell.rect("GatPoly.drawing", e_x - half, mf_top - rule("Gat_c"), e_x + half, e_pad_low, net="E")
    if not (mf[0] <= e_x - half and e_x + e_reach <= mf[1]):
        raise FloorplanError(f"{name}: MF's gate does not hold its E contact")
    e_drains = [boxes[0] for item, _, _, boxes in n_placed if item.net == "E"]
    cell.rect("Metal1.drawing", e_metal.x0, e_metal.y0, e_drains[0][2], e_metal.y1, net="E")
    # Footers of middling width put this line less than M1_b above the first drain's capped
    # contact (about 0.3 to 0.45 um) or below the E bus (about 0.45 to 0.6 um). The notch is
    # filled in both cases.
    if 0 < e_metal.y0 - e_drains[0][3] < spacing:
        cell.rect("Metal1.drawing", e_drains[0][0] - cap, e_drains[0][3], e_drains[0][2] + cap, e_metal.y1, net="E")
    if 0 < e_bus[0] - e_metal.y1 < spacing:
        cell.rect("Metal1.drawing", e_metal.x0, e_metal.y1, e_drains[0][2] + cap, e_bus[0], net="E")
    bus_left = f_x + size // 2 + spacing

    # every ME drain up to the E line
    # An ME narrower than the network leaves no M1_b between its top and bottom contact rows, so
    # each drain rises on its own instead of sharing a strap over the VSS contacts.
    for drain in e_drains:
        cell.rect("Metal1.drawing", drain[0] - cap, drain[1], drain[2] + cap, drain[3], net="E")
        cell.rect("Metal1.drawing", drain[0], drain[1], drain[2], e_bus[1], net="E")

    # E pad on MON's gate, clear of its drain column
    x_drain = _diffusion(pull_down, "X")[0]
    e_out_x = (x_drain[0] - spacing - (size + 2 * cap) // 2) // grid * grid
    _, _, e_out = poly_pad(cell, "E", e_out_x, e_out_low)
    cell.rect("GatPoly.drawing", e_out_x - half, e_out_low, mon[1], e_out_low + pad_poly, net="E")
    cell.rect("GatPoly.drawing", mon[0], n_low + s.output_n_width, mon[1], e_out_low, net="E")
    if e_out_x - half - (d_x + half) < rule("Gat_b"):
        raise FloorplanError(f"{name}: MON's E contact is too close to MOP's D contact (Gat_b)")
    cell.rect("Metal1.drawing", bus_left, e_bus[0], e_out.x1, e_bus[1], net="E")

    # ME2's gate to MON's X column
    # The poly contact sits right of ME2's E riser and under the E line, and a strap at its
    # height passes over the VSS contacts to MON's drain column.
    if clear is not None:
        clear_gate = clear.gate("ME2")
        clear_drain = [boxes[0] for item, _, _, boxes in clear.diffusions if item.net == "E"][-1]
        clear_top = n_low + max(s.e_clear_width, contact)
        vss_top = max(boxes[0][3] for item, _, _, boxes in clear.diffusions + pull_down.diffusions
                      if item.net == "VSS" and boxes[0][0] > clear_gate[0])
        clear_x = up(max(clear_drain[2] + cap + spacing + size // 2 + cap, (clear_gate[0] + clear_gate[1]) // 2),
                     grid)
        clear_low = up(max(clear_top + rule("Cnt_e"), vss_top + spacing), grid) - rule("Cnt_d")
        _, _, clear_metal = poly_pad(cell, "X", clear_x, clear_low)
        cell.rect("GatPoly.drawing", clear_gate[0], n_low + s.e_clear_width, clear_gate[1], clear_low + pad_poly,
                  net="X")
        if clear_metal.y1 + spacing > e_bus[0]:
            raise FloorplanError(f"{name}: E clear width {s.e_clear_width} nm leaves no room for ME2's X "
                                 "contact under the E line (Cnt_e, M1_b)")
        cell.rect("Metal1.drawing", clear_metal.x0, clear_metal.y0, x_drain[2], clear_metal.y1, net="X")

    # the drain of MEH (and MEP), its contact capped sideways so that the VREF bar clears it
    hold_e = _diffusion(hold, "E")[0]
    cell.rect("Metal1.drawing", hold_e[0] - cap, hold_e[1], hold_e[2] + cap, hold_e[3], net="E")
    e_column = cell.rect("Metal1.drawing", hold_e[0], e_bus[0], hold_e[2], hold_e[3], net="E")
    if not (bus_left <= e_column.x0 and e_column.x1 <= e_out.x1):
        raise FloorplanError(f"{name}: the drain of MEH is off the E line")

    # D line over the F pad and the E line, down to MOP's contact, and the lane along MOP's gate
    # ends. A narrow footer lowers the F pad, and the E line then sets the D line's height. The E
    # line may be wide where it merges with the line from MF, so the D line keeps M1_e from it.
    d_low = max(f_metal.y1 + spacing, e_bus[1] + rule("M1_e"))
    if d_low + size + spacing > p_base + rule("Cnt_c") - cap:
        raise FloorplanError(f"{name}: footer width {s.footer_width} nm leaves no room for the D line "
                             "under the p-row (M1_b)")
    _, _, d_pad = poly_pad(cell, "D", d_x, d_pad_low)
    cell.rect("Metal1.drawing", riser - size // 2, d_low, d_right, d_low + size, net="D")
    cell.rect("Metal1.drawing", d_pad.x0, d_pad.y0, d_pad.x1, d_low + size, net="D")
    lane_end = pull_up.gates[-1][2] if charge is None else charge.gate("MEN")[1]
    cell.rect("GatPoly.drawing", d_x - half, d_lane[0], lane_end, d_lane[1], net="D")

    # MEN's gate up to the D lane, and its E contact on a poly branch from MON's gate
    # The branch passes over MON's source, and its pad stands Gat_b left of MEN's gate and M1_b
    # above the top of MON's source column.
    if charge is not None:
        men = charge.gate("MEN")
        cell.rect("GatPoly.drawing", men[0], charge.y1, men[1], d_lane[1], net="D")
        source_top = max(box[3] for box in _diffusion(pull_down, "VSS")) + cap
        branch_low = up(max(max(charge.y1, pull_down.y1) + rule("Gat_d"),
                            source_top + spacing + cap - rule("Cnt_d")), grid)
        branch_x = (men[0] - rule("Gat_b") - half) // grid * grid
        if branch_low + pad_poly + rule("Gat_b") > d_lane[0]:
            raise FloorplanError(f"{name}: no room for MEN's E contact under the D lane (Gat_b)")
        _, _, branch_metal = poly_pad(cell, "E", branch_x, branch_low)
        cell.rect("GatPoly.drawing", mon[0], branch_low, branch_x, branch_low + poly, net="E")
        cell.rect("GatPoly.drawing", mon[0], n_low + s.output_n_width, mon[1], max(e_out_low, branch_low + poly),
                  net="E")
        charge_e = column(cell, "E", _diffusion(charge, "E"))
        cell.rect("Metal1.drawing", charge_e.x0, charge_e.y0, charge_e.x1, branch_metal.y1, net="E")
        cell.rect("Metal1.drawing", branch_metal.x0, branch_metal.y0, charge_e.x1, branch_metal.y1, net="E")

    # output column and crossing
    out_x_drain = column(cell, "X", _diffusion(pull_down, "X"))
    cell.rect("Metal1.drawing", out_x_drain.x0, out_x_drain.y0, out_x_drain.x1, x_cross[1], net="X")
    up_drains = [column(cell, "X", boxes) for item, _, _, boxes in pull_up.diffusions if item.net == "X"]
    for drain in up_drains:
        cell.rect("Metal1.drawing", drain.x0, x_cross[0], drain.x1, drain.y1, net="X")
    cell.rect("Metal1.drawing", up_drains[0].x0, x_cross[0], max(out_x_drain.x1, up_drains[-1].x1), x_cross[1],
              net="X")

    # X line: MOP's drain to MEH, MK2 and MD2's drain
    x_pad_x = (pull_up.diffusions[0][1] - rule("Cnt_e") - size // 2) // grid * grid
    _, _, x_pad = poly_pad(cell, "X", x_pad_x, x_line[0], metal_height=m.pin_width)
    x_bar = cell.rect("Metal1.drawing", e_column.x1 + spacing, x_pad.y0, up_drains[0].x1, x_pad.y1, net="X")
    md2_drain = _diffusion(n_main, "X")
    left_x = (md2_drain[0][0] + md2_drain[0][2]) // 2
    _, _, left_pad = poly_pad(cell, "X", left_x, x_line[0])
    cell.rect("GatPoly.drawing", left_x - half, x_line[0], x_pad_x, x_line[1], net="X")
    md2_column = column(cell, "X", md2_drain)
    cell.rect("Metal1.drawing", md2_column.x0, md2_column.y1, md2_column.x1, left_pad.y1, net="X")
    for placed, device in ((keeper, "MK2"), (hold, "MEH")):
        x0, x1 = placed.gate(device)
        cell.rect("GatPoly.drawing", x0, x_line[0], x1, placed.y0, net="X")

    # CLKB: MD2 and MD1 on one bar, tied to the inverter's drain
    bar_b = n_low + max(s.output_discharge_width, s.discharge_width) + rule("Gat_d")
    cell.rect("GatPoly.drawing", clock_b_x - half, bar_b, n_main.gate("MD1")[1], bar_b + poly, net="CLKB")
    _, _, clock_b_pad = poly_pad(cell, "CLKB", clock_b_x, bar_b)
    cell.rect("Metal1.drawing", clock_b.x0, clock_b_pad.y0, clock_b_pad.x1, clock_b_pad.y1, net="CLKB")
    if clock_b_pad.x1 + spacing > md2_column.x0:
        raise FloorplanError(f"{name}: CLKB contact runs into MD2's drain column")

    # CLK line over the p-row
    clocked = [(clock_p, clock_p.gate("MCP")), (keeper, keeper.gate("MPRE"))]
    if s.e_precharge_width:
        clocked.append((hold, hold.gate("MEP")))
    cell.rect("GatPoly.drawing", mcn[0], clock_line[0], clocked[-1][1][1], clock_line[1], net="CLK")
    for placed, (x0, x1) in clocked:
        cell.rect("GatPoly.drawing", x0, placed.y1, x1, clock_line[1], net="CLK")

    # CLK and KBIAS pins at the left end
    # Every Metal2 track over the network belongs to an input, so both pins sit left of it, CLK
    # hanging from the CLK line and KBIAS at the end of a poly line from MK1's gate.
    _, pitch, _ = kit.tracks("Metal2")
    pin_side = up(rule("V1_a") + 2 * rule("V1_c1"), 2 * grid)
    pin_height = up(max(m.pin_width, -(-rule("M1_d") // pin_side)), 2 * grid)
    clock_x = track(kit, _vdd_column_right(clock_p) + spacing + pin_side // 2, upward=True)
    kbias_x = clock_x + pitch
    clock_pad_low = vdd_bottom - spacing - m.via_height_cap - size - rule("Cnt_d")
    poly_pad(cell, "CLK", clock_x, clock_pad_low, metal=False)
    clock_pin = cell.rect("Metal1.drawing", clock_x - pin_side // 2, vdd_bottom - spacing - pin_height,
                          clock_x + pin_side // 2, vdd_bottom - spacing, net="CLK")
    cell.rect("GatPoly.drawing", clock_x - half, clock_pad_low + pad_poly, clock_x + half, clock_line[1], net="CLK")
    mk1 = keeper.gate("MK1")
    cell.rect("GatPoly.drawing", kbias_x, kbias_stub[0], mk1[1], kbias_stub[1], net="KBIAS")
    cell.rect("GatPoly.drawing", mk1[0], keeper.y1, mk1[1], kbias_stub[1], net="KBIAS")
    _, kbias_contact, _ = poly_pad(cell, "KBIAS", kbias_x, kbias_stub[1] - pad_poly, metal=False)
    kbias_middle = (kbias_contact.y0 + kbias_contact.y1) // 2
    kbias = cell.rect("Metal1.drawing", kbias_x - pin_side // 2, kbias_middle - pin_height // 2,
                      kbias_x + pin_side // 2, kbias_middle + pin_height // 2, net="KBIAS")
    if kbias_x + half + rule("Gat_b") > network[0][1]:
        raise FloorplanError(f"{name}: no room left of the network for the KBIAS pin")

    # VREF bar over MEH (and MEP)
    # The bar runs along the VDD rail for more than M1_e_cr, so it keeps M1_e from it. Its pin
    # is a taller piece no longer than M1_e_cr, which only has to keep M1_b.
    vref = [column(cell, "VREF", boxes) for item, _, _, boxes in hold.diffusions if item.net == "VREF"]
    vref_low = hold_e[3] + spacing
    vref_bar = cell.rect("Metal1.drawing", vref[0].x0, vref_low, vref[-1].x1, vref_low + size, net="VREF")
    for v in vref:
        cell.rect("Metal1.drawing", v.x0, v.y0, v.x1, vref_bar.y1, net="VREF")
    vref_pin = cell.rect("Metal1.drawing", vref[0].x0, vref_low, vref[0].x0 + rule("M1_e_cr"),
                         vref_low + m.pin_width, net="VREF")
    if vref_bar.y1 + rule("M1_e") > vdd_bottom or vref_pin.y1 + spacing > vdd_bottom:
        raise FloorplanError(f"{name}: no room for the VREF bar under the VDD rail (M1_e)")

    # input pads, clear of MD2's drain column
    pads = input_pads(cell, network, top, md2_column.x1, name)

    # pins
    for index in range(s.fan_in):
        pin(cell, f"A{index}", pads[f"A{index}"], "INPUT")
    pin(cell, "CLK", clock_pin, "INPUT")
    pin(cell, "X", x_bar, "OUTPUT")
    pin(cell, "KBIAS", kbias, "INPUT")
    pin(cell, "VREF", vref_pin, "INPUT")
    add_supply_ports(cell)

    # frame
    close(cell)
    assign_tracks(cell)
    return cell
