"""Keeper bias cell: the leakage replica and VREF's capacitors in the n-band, the mirror diode, its
decoupling and the VREF source in the p-band, with KBIAS and VREF on straps between the bands."""

from .domino import FloorplanError, Measures, up
from .frame import SLICE, add_supply_ports, close
from .mos import Diffusion, column, device_of, fingers, poly_pad, strip
from .pins import assign_tracks, pin
from .shapes import Cell


def _measure(kit, kind, items, x0):
    """A strip drawn into a scratch cell, for its measures."""
    return strip(Cell(kit, "scratch"), kind, x0, None, items)


def _too_close(cell, shape):
    """The first Metal1 shape of another net closer than M1_b to shape, if any."""
    spacing = cell.kit.rule("M1_b")
    for other in cell.on("Metal1.drawing"):
        if other.net == shape.net:
            continue
        if (max(other.x0 - shape.x1, shape.x0 - other.x1) < spacing
                and max(other.y0 - shape.y1, shape.y0 - other.y1) < spacing):
            return other
    return None


def _mirror_gate(cell, sizing, x, bar_low, strap):
    """MPR's gate, and MCK's on the same bar, to KBIAS: a poly contact and a link down to the strap."""
    _, _, pad = poly_pad(cell, "KBIAS", x, bar_low)
    link = cell.rect("Metal1.drawing", pad.x0, strap.y0, pad.x1, pad.y1, net="KBIAS")
    if _too_close(cell, link):
        raise FloorplanError(f"{cell.name}: mirror_length {sizing.mirror_length} nm and decap_length "
                             f"{sizing.decap_length} nm are too short for the KBIAS gate contact to "
                             "keep M1_b from the VDD columns")


def bias(kit, sizing, name):
    s = sizing
    rule = kit.rule
    m = Measures.of(kit)
    grid, size, cap, spacing, pin_width = m.grid, m.size, m.cap, m.spacing, m.pin_width
    cell = Cell(kit, name)
    n_low = SLICE["n_band"][0]
    p_low = SLICE["p_band"][0]
    for key, value, (low, high) in (("network_width", s.replica_width, SLICE["n_band"]),
                                    ("vref_cap_width", s.vref_cap_width, SLICE["n_band"]),
                                    ("mirror_width", s.mirror_width, SLICE["p_band"]),
                                    ("decap_width", s.decap_width, SLICE["p_band"]),
                                    ("source_width", s.source_width, SLICE["p_band"])):
        if value > high - low:
            raise FloorplanError(f"{name}: {key} {value} nm is wider than its band "
                                 f"({low} to {high} nm)")

    # gate contact rows
    # Both rows sit as close to the devices as Cnt_e and Gat_d allow. The lower one fits between
    # the substrate tie and the n-band, and carries the replica's gates to VSS.
    to_activ = max(rule("Cnt_e"), rule("Gat_d") + rule("Cnt_d"))
    tie_top = SLICE["substrate_tie"][1]
    vss_contact = up(tie_top + to_activ, grid)
    vss_bar = (vss_contact - rule("Cnt_d"), vss_contact + size + rule("Cnt_d"))
    if vss_contact + size + to_activ > n_low:
        raise FloorplanError(f"{name}: no room for the replica's VSS gate contact between the "
                             "substrate tie and the n-band (Cnt_e, Gat_d)")
    p_contact_top = p_low - to_activ
    gate_bar = (p_contact_top - size - rule("Cnt_d"), p_contact_top + rule("Cnt_d"))
    left = up(max(rule("Act_b") // 2, rule("pSD_c") - SLICE["psd_beyond"]), grid)

    # mirror and decoupling
    items = [Diffusion("KBIAS")]
    fingers(items, "MPR", "KBIAS", s.mirror_length, s.mirror_width, 1, ("KBIAS", "VDD"))
    fingers(items, "MCK", "KBIAS", s.decap_length, s.decap_width, s.decap_fingers, ("VDD", "VDD"))
    mirror = strip(cell, "p", left, s.mirror_width, items)
    kbias_gates = [g for g in mirror.gates if g[0].net == "KBIAS"]
    vref_from = kbias_gates[-1][2] + rule("Gat_b")

    # replica and VREF capacitors
    # The capacitors share the replica's last VSS diffusion unless their gates would then come
    # under the KBIAS gate bar. Then they move right on a strip of their own.
    replica_items = fingers([Diffusion("VSS")], "MNR", "VSS", s.replica_length, s.replica_width,
                             s.replica_fingers, ("VSS", "KBIAS"))
    capacitor_items = fingers([Diffusion("VSS")], "MCV", "VREF", s.vref_cap_length, s.vref_cap_width,
                               s.vref_cap_fingers, ("VSS", "VSS"))
    shared = replica_items + capacitor_items[1:]
    if (replica_items[-1].net == "VSS"
            and _measure(kit, "n", shared, left).gates[s.replica_fingers][1] >= vref_from):
        n_strips = [strip(cell, "n", left, s.replica_width, shared)]
    else:
        replica = strip(cell, "n", left, s.replica_width, replica_items)
        offset = _measure(kit, "n", capacitor_items, 0).gates[0][1]
        x = up(max(replica.x1 + rule("Act_b"), vref_from - offset), grid)
        n_strips = [replica, strip(cell, "n", x, s.vref_cap_width, capacitor_items)]
    n_right = n_strips[-1].x1
    n_gates = [g for p in n_strips for g in p.gates]
    n_diffusions = [d for p in n_strips for d in p.diffusions]
    n_metal_top = max(b[3] for _, _, _, boxes in n_diffusions for b in boxes) + cap

    # straps
    strap_low = up(n_metal_top + spacing, grid)
    strap = (strap_low, strap_low + pin_width)
    gate_tops = [n.y1 + rule("Gat_c") for n in n_strips]
    if gate_bar[0] - max(gate_tops) < rule("Gat_b"):
        raise FloorplanError(f"{name}: the n-devices' gates come closer than Gat_b to the gate bars "
                             "under the p-band")

    # VREF source, right-aligned with the n-band if the straps allow
    items = fingers([Diffusion("VDD")], "MSRC", "VREF", s.source_length, s.source_width,
                     s.source_fingers, ("VDD", "VREF"))
    probe = _measure(kit, "p", items, 0)
    first_vref = next(boxes[0] for item, _, _, boxes in probe.diffusions if item.net == "VREF")
    kbias_boxes = [b[0] for item, _, _, b in n_diffusions + mirror.diffusions[:1] if item.net == "KBIAS"]
    kbias_right = max(b[2] for b in kbias_boxes)
    source_x = max(n_right - probe.x1, mirror.x1 + rule("Act_b"),
                   kbias_right + spacing - first_vref[0], vref_from - probe.gates[0][1])
    source = strip(cell, "p", up(source_x, grid), s.source_width, items)
    vref_gates = [g for g in n_gates if g[0].net == "VREF"] + source.gates

    # gate bars
    replica_gates = [g for g in n_gates if device_of(g[0]) == "MNR"]
    cell.rect("GatPoly.drawing", replica_gates[0][1], vss_bar[0], replica_gates[-1][2], vss_bar[1], net="VSS")
    cell.rect("GatPoly.drawing", kbias_gates[0][1], gate_bar[0], kbias_gates[-1][2], gate_bar[1], net="KBIAS")
    cell.rect("GatPoly.drawing", min(g[1] for g in vref_gates), gate_bar[0], max(g[2] for g in vref_gates),
              gate_bar[1], net="VREF")
    for n in n_strips:
        for gate, x0, x1 in n.gates:
            if gate.net == "VREF":
                cell.rect("GatPoly.drawing", x0, n.y1 + rule("Gat_c"), x1, gate_bar[0], net="VREF")

    # n-band columns
    for item, _, _, boxes in n_diffusions:
        riser = column(cell, item.net, boxes)
        if item.net == "VSS":
            cell.rect("Metal1.drawing", riser.x0, 0, riser.x1, riser.y0, net="VSS")
        else:
            cell.rect("Metal1.drawing", riser.x0, riser.y1, riser.x1, strap[1], net="KBIAS")

    # replica gates to VSS
    inner = [boxes[0] for index, (item, _, _, boxes) in enumerate(n_strips[0].diffusions)
             if item.net == "VSS" and 0 < index < len(replica_gates)]
    if not inner:
        raise FloorplanError(f"{name}: replica_fingers {s.replica_fingers} leaves no VSS diffusion "
                             "between two replica gates for their contact")
    middle = inner[len(inner) // 2]
    poly_pad(cell, "VSS", (middle[0] + middle[2]) // 2, vss_bar[0], metal=False)

    # p-band columns
    vref_columns = []
    for item, _, _, boxes in mirror.diffusions + source.diffusions:
        riser = column(cell, item.net, boxes)
        if item.net == "VDD":
            cell.rect("Metal1.drawing", riser.x0, riser.y1, riser.x1, SLICE["vdd_rail"][0], net="VDD")
        else:
            cell.rect("Metal1.drawing", riser.x0, strap[0], riser.x1, riser.y0, net=item.net)
            if item.net == "VREF":
                vref_columns.append(riser)

    # KBIAS strap
    kbias = cell.rect("Metal1.drawing", min(b[0] for b in kbias_boxes), strap[0], kbias_right, strap[1],
                      net="KBIAS")

    # mirror gate
    longest = max(kbias_gates, key=lambda g: g[2] - g[1])
    _mirror_gate(cell, s, (longest[1] + longest[2]) // 2 // grid * grid, gate_bar[0], kbias)

    # VREF contact and strap
    # The first drain column covers the contact, and the pad is drawn without metal of its own so
    # that no notch opens between its metal and the strap.
    vref_x = (vref_columns[0].x0 + vref_columns[0].x1) // 2
    poly_pad(cell, "VREF", vref_x, gate_bar[0], metal=False)
    # The strap runs on a track pitch past the first Via1 place, so some Metal2 track lands on
    # it even with one source finger.
    _, pitch, _ = kit.tracks("Metal2")
    reach = vref_columns[0].x0 + pitch + rule("V1_a") + 2 * rule("V1_c1")
    vref = cell.rect("Metal1.drawing", vref_columns[0].x0, strap[0], max(vref_columns[-1].x1, reach),
                     strap[1], net="VREF")
    for shape in [vref] + vref_columns:
        other = _too_close(cell, shape)
        if other:
            raise FloorplanError(f"{name}: VREF's metal comes closer than M1_b to {other.net}'s")

    # pins
    pin(cell, "KBIAS", kbias, "OUTPUT")
    pin(cell, "VREF", vref, "OUTPUT")
    add_supply_ports(cell)

    # frame
    close(cell)
    assign_tracks(cell)
    return cell
