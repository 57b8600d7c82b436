"""The row frame every ARDOM cell is drawn in: rails, ties, wells, implants and outline."""

from .shapes import Cell

# slice numbers in nm, measured from the kit's row cells so that ours abut theirs
SLICE = {
    "row": 3780,
    "site": 480,
    "vss_rail": (-220, 220),
    "vdd_rail": (3560, 4000),
    "substrate_tie": (-150, 150),
    "substrate_tie_psd": (-180, 180),
    "well_tie": (3630, 3930),
    "nwell": (1750, 4170),
    "nwell_beyond": 240,
    "psd": (1760, 3600),
    "psd_beyond": 70,
    "n_band": (590, 1330),
    "p_band": (2075, 3195),
    "tie_offset": 240,
}


class FrameError(ValueError):
    pass


def check_slice(kit):
    site_name, site_width, site_height = kit.site
    if (site_width, site_height) != (SLICE["site"], SLICE["row"]):
        raise FrameError(f"kit site {site_name} is {site_width} by {site_height} nm, "
                         f"the frame is drawn for {SLICE['site']} by {SLICE['row']} nm")
    contact = kit.rule("Cnt_a")
    enclosure = kit.rule("Cnt_c")
    for name in ("substrate_tie", "well_tie"):
        low, high = SLICE[name]
        if high - low < contact + 2 * enclosure:
            raise FrameError(f"{name} is too narrow for a contact (Cnt_a, Cnt_c)")
    for name, rail in (("vss_rail", "substrate_tie"), ("vdd_rail", "well_tie")):
        if not (SLICE[name][0] <= (SLICE[rail][0] + SLICE[rail][1]) // 2 - contact // 2
                and (SLICE[rail][0] + SLICE[rail][1]) // 2 + contact // 2 <= SLICE[name][1]):
            raise FrameError(f"{name} does not cover the contacts of {rail}")
    if SLICE["n_band"][1] > SLICE["nwell"][0] - kit.rule("NW_c"):
        raise FrameError("n-device band is closer to NWell than NW_c")
    if SLICE["p_band"][0] < SLICE["nwell"][0] + kit.rule("NW_e"):
        raise FrameError("p-device band is less than NW_e inside NWell")
    if SLICE["tie_offset"] % kit.rule("grid"):
        raise FrameError("tie contacts are off the grid")


def check_width(width):
    if not isinstance(width, int) or width <= 0:
        raise FrameError(f"cell width {width!r} nm is not a positive whole number")
    if width % SLICE["site"]:
        raise FrameError(f"cell width {width} nm is not a multiple of the {SLICE['site']} nm site")


def check_band(kind, y0, y1):
    """Activ of a transistor finger must lie inside its band."""
    low, high = SLICE["n_band" if kind == "n" else "p_band"]
    if y0 < low or y1 > high:
        raise FrameError(f"{kind}-device Activ y {y0}..{y1} nm leaves the band {low}..{high} nm")


def draw_frame(cell, width):
    kit = cell.kit
    check_slice(kit)
    check_width(width)
    cell.width = width
    cell.height = SLICE["row"]
    contact = kit.rule("Cnt_a")
    beyond_well = SLICE["nwell_beyond"]
    beyond_psd = SLICE["psd_beyond"]

    # rails
    cell.rect("Metal1.drawing", 0, SLICE["vss_rail"][0], width, SLICE["vss_rail"][1], net="VSS")
    cell.rect("Metal1.drawing", 0, SLICE["vdd_rail"][0], width, SLICE["vdd_rail"][1], net="VDD")
    cell.rect("Metal1.pin", 0, SLICE["vss_rail"][0], width, SLICE["vss_rail"][1], net="VSS")
    cell.rect("Metal1.pin", 0, SLICE["vdd_rail"][0], width, SLICE["vdd_rail"][1], net="VDD")
    cell.label("Metal1.text", width // 2, 0, "VSS")
    cell.label("Metal1.text", width // 2, SLICE["row"], "VDD")

    # substrate and well ties
    cell.rect("Activ.drawing", 0, SLICE["substrate_tie"][0], width, SLICE["substrate_tie"][1])
    cell.rect("pSD.drawing", -beyond_psd, SLICE["substrate_tie_psd"][0],
              width + beyond_psd, SLICE["substrate_tie_psd"][1])
    cell.rect("Activ.drawing", 0, SLICE["well_tie"][0], width, SLICE["well_tie"][1])
    for net, (low, high) in (("VSS", SLICE["substrate_tie"]), ("VDD", SLICE["well_tie"])):
        middle = (low + high) // 2
        for x in range(SLICE["tie_offset"], width, SLICE["site"]):
            cell.rect("Cont.drawing", x - contact // 2, middle - contact // 2,
                      x + contact // 2, middle + contact // 2, net=net)

    # well and implant
    cell.rect("NWell.drawing", -beyond_well, SLICE["nwell"][0], width + beyond_well, SLICE["nwell"][1])
    cell.rect("pSD.drawing", -beyond_psd, SLICE["psd"][0], width + beyond_psd, SLICE["psd"][1])

    # outline
    cell.rect("prBoundary.boundary", 0, 0, width, SLICE["row"])
    return cell


def frame(kit, name, width):
    return draw_frame(Cell(kit, name), width)


def close(cell):
    """Set the width to the fewest sites that keep every drawn shape half a spacing off the sides."""
    kit = cell.kit
    grid = kit.rule("grid")
    clearance = {"Activ.drawing": kit.rule("Act_b"), "GatPoly.drawing": kit.rule("Gat_b"),
                 "Metal1.drawing": kit.rule("M1_b"), "Cont.drawing": kit.rule("Cnt_b")}
    right = 0
    for shape in cell.shapes:
        if shape.layer in clearance:
            half = -(-clearance[shape.layer] // (2 * grid)) * grid
            if shape.x0 < half:
                raise FrameError(f"{cell.name}: {shape.layer} at x {shape.x0} nm is closer "
                                 f"than {half} nm to the left side")
            right = max(right, shape.x1 + half)
    site = SLICE["site"]
    return draw_frame(cell, -(-right // site) * site)


def add_supply_ports(cell):
    cell.port("VDD", "INOUT", "POWER")
    cell.port("VSS", "INOUT", "GROUND")
